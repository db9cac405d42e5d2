"""Runs that the skew, model and lane benches have in common, done once in a sign-off run.

Each of these benches calibrates the trim at its corner before it measures: the trim deck, the
detector, the alternating runs at code 32, at the far code and at the code the logic loads, and
(model and lane) the tap steps at that code. At quadrature error 0 the three benches run the
same decks at the same corner and sample, and the trim deck and the detector do not depend on
the quadrature error at all. A run's result is kept under a hash of everything that decides it:

- the header signoff wrote for the run (models, corner, temperature, supply, mismatch switch and
  seed), without its comments and its quad_ps line: the decks take the quadrature error from
  their arguments and none reads that parameter;
- the cell netlist signoff wrote for the run (schematic or extracted cells, a fault's patch),
  without its comments, which name the bench;
- the run's own arguments (pattern, trim code, quadrature error);
- every bench source and deck, the channel netlist and the lane top, read whole.

A bench that finds the run kept copies its files into its own folder and takes its result; one
that finds the run in progress in another bench waits for it, holding no CPU. The store sits
beside the run folders of one sign-off run (signoff empties the whole folder before each run),
so nothing is kept from one sign-off run to the next.
"""

import fcntl
import hashlib
import json
import os
import pickle
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("bench/*.py", "bench/*.sp", "model/*.py", "build/channel/channel.spice", "build/netlist/tx_lane.spice",
           "build/rtl/skew_loop.vvp")
QUAD_LINE = re.compile(r"^\.param\s+quad_ps\s*=.*(\n|$)", re.MULTILINE | re.IGNORECASE)


class SharedRunError(RuntimeError):
    pass


def digest(data):
    return hashlib.sha256(data).hexdigest()


def spice_digest(text):
    """A netlist's hash without its comment lines and blank lines; any other difference counts."""
    kept = [line.rstrip() for line in text.split("\n")]
    return digest("\n".join(line for line in kept if line and not line.startswith("*")).encode())


def header_digest(text):
    """The header's hash without its comments, blank lines and quad_ps line."""
    return spice_digest(QUAD_LINE.sub("", text))


def sources_digest(root=ROOT):
    found = {pattern: sorted(Path(root).glob(pattern)) for pattern in SOURCES}
    missing = [pattern for pattern, paths in found.items() if not paths]
    if missing:
        raise SharedRunError("no file matches " + ", ".join(missing))
    whole = hashlib.sha256()
    for path in sorted({path for paths in found.values() for path in paths}):
        whole.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return whole.hexdigest()


def store_folder(run_dir):
    """The sign-off run's own folder (three levels up: spec/BENCH/POINT), where the store sits."""
    run_dir = Path(run_dir).resolve()
    if len(run_dir.parents) < 4 or run_dir.parents[1].name != "spec":
        raise SharedRunError(f"{run_dir} is not a signoff run folder (OUT/spec/BENCH/POINT)")
    return run_dir.parents[2] / "shared_runs"


class Store:
    """Runs of one sign-off run, kept under the hash of their inputs."""

    def __init__(self, env, root=ROOT):
        self.run_dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.folder = store_folder(self.run_dir)
        self.base = {
            "header": header_digest(Path(env["SIGNOFF_HEADER"]).read_text()),
            "netlist": spice_digest(Path(env["SIGNOFF_NETLIST"]).read_text()),
            "sources": sources_digest(root),
        }

    def key(self, unit, arguments):
        text = json.dumps({"unit": unit, "arguments": arguments, **self.base}, sort_keys=True)
        return digest(text.encode())

    def run(self, unit, arguments, files, compute):
        """compute() once for these inputs in this sign-off run: (result, folder it ran in or None).

        files is (folder, pattern): where the run writes its files, relative to the run folder,
        and which of them are the run's (a glob). A kept run's files are copied there. None: the
        run writes no file.
        """
        subfolder, pattern = files if files else (None, None)
        key = self.key(unit, arguments)
        self.folder.mkdir(parents=True, exist_ok=True)
        kept = self.folder / f"{key}.pickle"
        with open(self.folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if kept.is_file():
                with open(kept, "rb") as handle:
                    record = pickle.load(handle)
                source = Path(record["folder"])
                if pattern:
                    target = self.run_dir / subfolder
                    target.mkdir(parents=True, exist_ok=True)
                    copied = [path for path in sorted(source.glob(pattern)) if path.is_file()]
                    if not copied:
                        raise SharedRunError(f"the kept run {unit} left no {pattern} in {source}")
                    for path in copied:
                        shutil.copy2(path, target / path.name)
                return record["result"], source
            result = compute()
            partial = kept.with_suffix(".partial")
            with open(partial, "wb") as handle:
                pickle.dump({"unit": unit, "arguments": arguments, "folder": str(self.run_dir / (subfolder or "")),
                             "result": result}, handle)
            os.replace(partial, kept)
            return result, None
