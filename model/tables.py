"""W2-W1 against trim code, and the skew table that the logic's calibration bench reads."""

import argparse
import hashlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 64
MID_CODE = 32
FIGURES = ("gain_mv_per_ps", "offset_mv", "noise_mv", "tau_ns")
HEADER = re.compile(r"# skew table, corner (\S+), quad_ps (-?\d+), sample (\d+), from (\S.*)$")
NETLIST_LINE = re.compile(r"# netlist: (schematic|schematic, mux4 extracted)$")
MADE_LINE = re.compile(r"# made by: (\S.*)$")
DIGEST_LINE = re.compile(r"# clock path digest: ([0-9a-f]{64}) over (\S.*)$")
HEADER_LINES = 4
PS, MV, NS = 1e-12, 1e-3, 1e-9


@dataclass
class SkewTable:
    """W2-W1 (s) at each trim code and the detector's figures, SI units."""
    corner: str
    quad_ps: int
    sample: int
    run: str
    gain: float          # V per s of W1-W2
    offset: float        # V
    noise: float         # V rms
    tau: float           # s
    w2_w1: np.ndarray
    netlist: str = "schematic"
    made_by: str = ""
    digest: str = ""


# Clock-path digest: the netlists a table was made from

DIGEST_CELLS = ("clkquad", "clkbuf", "mux4", "mux4_pre", "mux4_post", "driver", "pad_esd", "dcd_detect")
ROOT = Path(__file__).resolve().parents[1]


def subcircuits(text):
    """Each subcircuit's lines, continuations joined, comments and blank lines left out, words
    separated by single blanks and lower case, keyed by name."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    cells, current = {}, None
    for line in lines:
        line = " ".join(line.split()).lower()
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            cells[current] = [line]
        elif current is not None:
            cells[current].append(" ".join(words[:1]) if words[0].startswith(".ends") else line)
            if words[0].startswith(".ends"):
                current = None
    return cells


def clock_path_digest(*texts):
    """SHA-256 over the clock path's subcircuits, found by name in the netlist texts given."""
    cells = {}
    for text in texts:
        cells.update(subcircuits(text))
    missing = [cell for cell in DIGEST_CELLS if cell not in cells]
    if missing:
        raise ValueError("no subcircuit for " + ", ".join(missing))
    digest = hashlib.sha256()
    for cell in DIGEST_CELLS:
        digest.update("\n".join(cells[cell]).encode() + b"\n")
    return digest.hexdigest()


def build_digest(root=None):
    """The digest of today's build: the schematic netlists, with mux4 as extracted."""
    root = Path(root or ROOT)
    paths = [root / "build/netlist" / f"{cell}.spice" for cell in DIGEST_CELLS if cell != "mux4"]
    paths.append(root / "build/extracted/mux4.spice")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing " + ", ".join(missing)
                                + ": run make all and signoff extract signoff/mux4.toml mux4")
    return clock_path_digest(*(path.read_text() for path in paths))


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def linear_skew_table(before, far_code, far_w2_w1):
    """W2-W1 (s) for codes 0 to 63 on the line through code 32 and the far code."""
    if far_code not in (0, CODES - 1):
        raise ValueError(f"the far anchor must be at code 0 or {CODES - 1}, got {far_code!r}")
    before = _finite("W2-W1 at code 32", before)
    far_w2_w1 = _finite(f"W2-W1 at code {far_code}", far_w2_w1)
    codes = np.arange(CODES, dtype=float)
    return before + (far_w2_w1 - before) * (codes - MID_CODE) / (far_code - MID_CODE)


def write_skew_table(path, w2_w1, gain, offset, noise, tau, corner, quad_ps, sample, run, netlist, made_by,
                     digest):
    """Write the table in ps, mV and ns with its header lines."""
    w2_w1 = np.asarray(w2_w1, dtype=float)
    if w2_w1.shape != (CODES,) or not np.all(np.isfinite(w2_w1)):
        raise ValueError(f"W2-W1 needs {CODES} finite values, got shape {w2_w1.shape}")
    if not re.fullmatch(r"\S+", str(corner)) or "," in str(corner):
        raise ValueError(f"corner {corner!r} must be one word")
    run = str(run)
    if not run.strip() or "\n" in run:
        raise ValueError("run must be one line of text")
    made_by = str(made_by)
    if not made_by.strip() or "\n" in made_by:
        raise ValueError("made_by must be one line of text")
    if not NETLIST_LINE.fullmatch(f"# netlist: {netlist}"):
        raise ValueError(f"netlist must be 'schematic' or 'schematic, mux4 extracted', got {netlist!r}")
    if not re.fullmatch(r"[0-9a-f]{64}", str(digest)):
        raise ValueError(f"digest must be 64 hex digits, got {digest!r}")
    quad_ps, sample = int(quad_ps), int(sample)
    if sample < 0:
        raise ValueError(f"sample must not be negative, got {sample}")
    values = {"gain_mv_per_ps": _finite("gain", gain) * PS / MV, "offset_mv": _finite("offset", offset) / MV,
              "noise_mv": _finite("noise", noise) / MV, "tau_ns": _finite("tau", tau) / NS}
    if values["gain_mv_per_ps"] <= 0 or values["noise_mv"] < 0 or values["tau_ns"] <= 0:
        raise ValueError("gain and tau must be positive and noise must not be negative")

    lines = [f"# skew table, corner {corner}, quad_ps {quad_ps}, sample {sample}, from {run}",
             f"# netlist: {netlist}",
             f"# made by: {made_by}",
             f"# clock path digest: {digest} over {' '.join(DIGEST_CELLS)}",
             f"gain_mv_per_ps {values['gain_mv_per_ps']:.3f}",
             f"offset_mv {values['offset_mv']:.3f}",
             f"noise_mv {values['noise_mv']:.3f}",
             f"tau_ns {values['tau_ns']:.1f}",
             "code w2_w1_ps"]
    lines += [f"{code} {value / PS:.2f}" for code, value in enumerate(w2_w1)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_skew_table(path):
    """Read a table written by write_skew_table; every line is checked."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no skew table at {path}")
    lines = path.read_text().splitlines()
    if len(lines) != HEADER_LINES + 5 + CODES:
        raise ValueError(f"{path}: {len(lines)} lines, a skew table has {HEADER_LINES + 5 + CODES}")

    header = HEADER.fullmatch(lines[0])
    if not header:
        raise ValueError(f"{path}: line 1 is not a skew table header: {lines[0]!r}")
    netlist = NETLIST_LINE.fullmatch(lines[1])
    made = MADE_LINE.fullmatch(lines[2])
    digest = DIGEST_LINE.fullmatch(lines[3])
    if not netlist:
        raise ValueError(f"{path}: line 2 does not name the netlist: {lines[1]!r}")
    if not made:
        raise ValueError(f"{path}: line 3 does not say what made the table: {lines[2]!r}")
    if not digest or digest[2] != " ".join(DIGEST_CELLS):
        raise ValueError(f"{path}: line 4 holds no clock path digest over {' '.join(DIGEST_CELLS)}: {lines[3]!r}")
    lines = lines[HEADER_LINES - 1:]
    figures = {}
    for number, (line, name) in enumerate(zip(lines[1:5], FIGURES), start=HEADER_LINES + 1):
        words = line.split()
        if len(words) != 2 or words[0] != name:
            raise ValueError(f"{path}: line {number} should give {name}, got {line!r}")
        figures[name] = _finite(f"{path}: {name}", words[1])
    if lines[5].split() != ["code", "w2_w1_ps"]:
        raise ValueError(f"{path}: line 6 should be 'code w2_w1_ps', got {lines[5]!r}")

    w2_w1 = np.empty(CODES)
    for code, line in enumerate(lines[6:]):
        words = line.split()
        if len(words) != 2 or words[0] != str(code):
            raise ValueError(f"{path}: line {code + HEADER_LINES + 6} should give code {code}, got {line!r}")
        w2_w1[code] = _finite(f"{path}: W2-W1 at code {code}", words[1]) * PS

    return SkewTable(corner=header[1], quad_ps=int(header[2]), sample=int(header[3]), run=header[4],
                     gain=figures["gain_mv_per_ps"] * MV / PS, offset=figures["offset_mv"] * MV,
                     noise=figures["noise_mv"] * MV, tau=figures["tau_ns"] * NS, w2_w1=w2_w1,
                     netlist=netlist[1], made_by=made[1], digest=digest[1])


def check_digest(table, root=None):
    """Refuse a table whose clock path digest is not that of today's build."""
    today = build_digest(root)
    if table.digest != today:
        raise ValueError(f"skew table for {table.corner} was made from other netlists (digest {table.digest[:12]}, "
                         f"today's build {today[:12]}): run make tables")


def publish(source, destination, made_by):
    """Copy a skew bench table for the logic bench, refusing one not made from today's build."""
    table = read_skew_table(source)
    check_digest(table)
    write_skew_table(destination, table.w2_w1, table.gain, table.offset, table.noise, table.tau, table.corner,
                     table.quad_ps, table.sample, table.run, table.netlist, made_by, table.digest)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="copy a skew table from the skew bench for the logic bench")
    parser.add_argument("source")
    parser.add_argument("destination")
    parser.add_argument("--made-by", required=True)
    args = parser.parse_args(arguments)
    try:
        publish(args.source, args.destination, args.made_by)
    except (ValueError, FileNotFoundError) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
