"""The one ngspice runner of the benches, on tiny real decks and stand-ins for ngspice."""

import os
import stat
import subprocess
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
c1 b 0 1p
.control
set num_threads=1
tran 10p 5n
wrdata divider.txt v(b)
.endc
.end
"""


def stand_in(folder, monkeypatch, body):
    """An ngspice on PATH that runs body as a shell script."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_a_clean_deck_runs_and_reads_its_output(tmp_path):
    log, seconds = spice.run(tmp_path / "run", "divider.sp", DIVIDER, ["divider.txt"])
    assert "Error" not in log
    assert seconds >= 0
    final = (tmp_path / "run/divider.txt").read_text().split("\n")[-2].split()
    assert float(final[1]) == pytest.approx(0.75, rel=1e-3)
    assert (tmp_path / "run/divider.log").is_file()


def test_an_old_output_is_removed_before_the_run(tmp_path):
    (tmp_path / "divider.txt").write_text("stale\n")
    deck = DIVIDER.replace("wrdata divider.txt v(b)\n", "")
    with pytest.raises(spice.SpiceError, match="wrote no divider.txt"):
        spice.run(tmp_path, "divider.sp", deck, ["divider.txt"])


def test_a_missing_include_fails(tmp_path):
    deck = DIVIDER.replace("v1 a 0 1\n", f".include {tmp_path}/nokit.spice\nv1 a 0 1\n")
    with pytest.raises(spice.SpiceError, match="nokit.spice|exited with"):
        spice.run(tmp_path, "divider.sp", deck)


def test_an_unknown_model_fails(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k\n", "r2 b 0 3k\nm1 b a 0 0 nokit_nfet w=1u l=1u\n")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "divider.sp", deck)


@pytest.mark.parametrize("message", [
    "Unable to open lane_setup.spice",
    "d_cosim: mismatched XSPICE/co-simulator port counts",
    "FATAL: lane_cosim: +pre=N is missing",
    "doAnalyses: TRAN:  Timestep too small; time = 4.1e-08, timestep = 1.25e-19",
    "Error: no such vector v(farp)",
    "ftool error: cannot read",
    "tran simulation(s) aborted",
])
def test_each_reported_failure_fails_the_run(tmp_path, monkeypatch, message):
    stand_in(tmp_path, monkeypatch, f"echo 'Circuit: lane'\necho '{message}'\ntouch out.raw\nexit 0")
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.run(tmp_path, "deck.sp", "* deck\n.end\n", ["out.raw"])


def test_a_quiet_log_passes_and_extra_patterns_fail(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "echo 'Note: singular matrix at step 3'\ntouch out.raw")
    log, _ = spice.run(tmp_path, "deck.sp", "* deck\n.end\n", ["out.raw"])
    assert "singular" in log
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(tmp_path, "deck.sp", None, ["out.raw"], ["singular matrix"])


@pytest.mark.parametrize("message", ["build/rtl/lane_cosim.vvp: Unable to open input file.",
                                     "Warning: mismatched XSPICE/co-simulator input counts: 2/0."])
def test_a_hung_co_simulation_is_ended_and_fails(tmp_path, monkeypatch, message):
    # the stand-in reports the co-simulator's failure and then waits, as d_cosim can
    stand_in(tmp_path, monkeypatch, f"echo '{message}'\nexec sleep 600")
    with pytest.raises(spice.SpiceError, match=message.split(":")[0]):
        spice.run(tmp_path, "lane.sp", "* lane\n")


def test_a_non_zero_exit_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "echo 'Circuit: lane'\ntouch out.raw\nexit 3")
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(tmp_path, "deck.sp", "* deck\n.end\n", ["out.raw"])


def test_no_ngspice_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="could not be started"):
        spice.run(tmp_path, "deck.sp", "* deck\n.end\n")


def test_each_run_counts_its_own_cpu_seconds_beside_another(tmp_path, monkeypatch):
    # one stand-in spins for a fixed count and the other does nothing, side by side
    stand_in(tmp_path, monkeypatch,
             'if [ "$2" = "busy.sp" ]; then python3 -c "sum(range(20_000_000))"; fi\ntouch $2.done')
    results = {}

    def run(name):
        results[name] = spice.run(tmp_path, f"{name}.sp", "* deck\n.end\n", [f"{name}.sp.done"])[1]

    threads = [threading.Thread(target=run, args=(name,)) for name in ("busy", "idle")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results["busy"] > 0.1
    assert results["idle"] < 0.5 * results["busy"]


def test_jemalloc_from_the_loader_cache(monkeypatch, tmp_path):
    library = tmp_path / "libjemalloc.so.2"
    library.write_text("")
    listing = (f"\tlibjemalloc.so.2 (libc6,x86-64) => {library}\n"
               "\tlibjemalloc.so (libc6,x86-64) => /nowhere/libjemalloc.so\n")
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, listing, ""))
    spice.jemalloc.cache_clear()
    try:
        assert spice.jemalloc() == str(library)
        assert spice.environment()["LD_PRELOAD"] == str(library)
    finally:
        spice.jemalloc.cache_clear()


def test_no_jemalloc_leaves_the_environment_alone(monkeypatch):
    def missing(*args, **kwargs):
        raise OSError("no ldconfig")
    monkeypatch.setattr(spice.subprocess, "run", missing)
    spice.jemalloc.cache_clear()
    try:
        assert spice.jemalloc() is None
        assert spice.environment() is None
    finally:
        spice.jemalloc.cache_clear()
