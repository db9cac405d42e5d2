"""ngspice runs of every bench: the deck in its folder, its log, and the CPU seconds it took."""

import functools
import os
import re
import signal
import subprocess
import time
from pathlib import Path

# Lines of the log that fail a run. d_cosim fails quietly: a missing .vvp, a refused plusarg or
# a stalled port leaves the logic at zero and ngspice still exits 0, so its messages are here.
LOG_ERRORS = (
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"mismatched", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"Error|error:"),
)


# d_cosim can leave ngspice waiting for ever on a co-simulator that never started (a missing
# .vvp), so a run whose log shows one of these is ended at once rather than waited for.
HANGING = (
    re.compile(r"unable to open input file", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
)
POLL_SECONDS = 0.2


class SpiceError(RuntimeError):
    pass


@functools.cache
def jemalloc():
    """The path of libjemalloc.so.2 where the loader knows it, else None.

    ngspice writes the same log to the digit with jemalloc preloaded, in about 17 % less CPU
    time (r4 at tt), so every run preloads it where it is installed.
    """
    try:
        listing = subprocess.run(["ldconfig", "-p"], capture_output=True, text=True).stdout
    except OSError:
        return None
    for line in listing.splitlines():
        if line.split()[:1] == ["libjemalloc.so.2"] and "=>" in line:
            path = line.split("=>")[-1].strip()
            if Path(path).is_file():
                return path
    return None


def environment():
    """ngspice's environment: this process's, with jemalloc preloaded where it is installed."""
    path = jemalloc()
    return None if path is None else {**os.environ, "LD_PRELOAD": path}


def ngspice_with_cpu(folder, deck_name, handle):
    """ngspice on one deck: exit code and the CPU seconds of that process alone.

    Benches run decks side by side on threads, so the time is read from the process's own
    rusage, never from the difference of the children's totals.
    """
    try:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=environment())
    except OSError as error:
        raise SpiceError(f"ngspice could not be started: {error}") from None
    log = Path(handle.name) if isinstance(getattr(handle, "name", None), str) else None
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if log is not None and hanging(log):
            process.send_signal(signal.SIGKILL)
            _, status, usage = os.wait4(process.pid, 0)
            break
        time.sleep(POLL_SECONDS)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def hanging(log):
    """Whether the log so far shows a co-simulator that will never answer."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return False
    return any(pattern.search(text) for pattern in HANGING)


def log_error(text, extra=()):
    """The first line of a log that reports a failure, or None."""
    patterns = LOG_ERRORS + tuple(re.compile(re.escape(pattern), re.IGNORECASE) for pattern in extra)
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in patterns):
            return line.strip()
    return None


def run(folder, deck, text=None, outputs=(), extra_errors=()):
    """Run deck (a file name in folder, written from text when given); its log and CPU seconds.

    Each of outputs is removed before the run and must exist after it. extra_errors are
    further fragments of a log line, matched without case, that fail the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (folder / deck).write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        returncode, seconds = ngspice_with_cpu(folder, deck, handle)
    text = log.read_text(errors="replace")

    # the log's own line says more than the exit code of a run that was ended
    line = log_error(text, extra_errors)
    if line is not None:
        raise SpiceError(f"ngspice reported '{line}' on {deck}; see {log}")
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} on {deck}; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"ngspice wrote no {output} from {deck}; see {log}")
    return text, seconds
