"""W2-W1 against trim code, and the skew table that the logic's calibration bench reads."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 64
MID_CODE = 32
FIGURES = ("gain_mv_per_ps", "offset_mv", "noise_mv", "tau_ns")
HEADER = re.compile(r"# skew table, corner (\S+), quad_ps (-?\d+), sample (\d+), from (\S.*)$")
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


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def skew_slope(shift, before, far_code, far_w2_w1):
    """Change of W2-W1 per unit of trim clock shift, from the code-32 run and one far run.

    shift is the trim's clock shift d(code) (s) for all 64 codes. Moving CK90/CK270 later
    widens W1 and narrows W2, so the slope comes out near -2.
    """
    shift = _shift(shift)
    if far_code not in (0, CODES - 1):
        raise ValueError(f"the far anchor must be at code 0 or {CODES - 1}, got {far_code!r}")
    before = _finite("W2-W1 at code 32", before)
    far_w2_w1 = _finite(f"W2-W1 at code {far_code}", far_w2_w1)
    moved = shift[far_code] - shift[MID_CODE]
    if abs(moved) < 0.1 * PS:
        raise ValueError(f"the trim moves the clock {moved / PS:.3f} ps from code 32 to code {far_code}, "
                         "too little for a slope")
    return (far_w2_w1 - before) / moved


def _shift(shift):
    try:
        shift = np.asarray(shift, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"trim shift is not numeric: {error}") from None
    if shift.shape != (CODES,):
        raise ValueError(f"trim shift needs {CODES} codes, got shape {shift.shape}")
    if not np.all(np.isfinite(shift)):
        raise ValueError("trim shift contains NaN or infinite values")
    return shift


def skew_table(shift, before, far_code, far_w2_w1):
    """W2-W1 (s) for codes 0 to 63: before + k (d(code) - d(32))."""
    shift = _shift(shift)
    k = skew_slope(shift, before, far_code, far_w2_w1)
    return float(before) + k * (shift - shift[MID_CODE])


def write_skew_table(path, w2_w1, gain, offset, noise, tau, corner, quad_ps, sample, run):
    """Write the table in ps, mV and ns with its header line."""
    w2_w1 = np.asarray(w2_w1, dtype=float)
    if w2_w1.shape != (CODES,) or not np.all(np.isfinite(w2_w1)):
        raise ValueError(f"W2-W1 needs {CODES} finite values, got shape {w2_w1.shape}")
    if not re.fullmatch(r"\S+", str(corner)) or "," in str(corner):
        raise ValueError(f"corner {corner!r} must be one word")
    run = str(run)
    if not run.strip() or "\n" in run:
        raise ValueError("run must be one line of text")
    quad_ps, sample = int(quad_ps), int(sample)
    if sample < 0:
        raise ValueError(f"sample must not be negative, got {sample}")
    values = {"gain_mv_per_ps": _finite("gain", gain) * PS / MV, "offset_mv": _finite("offset", offset) / MV,
              "noise_mv": _finite("noise", noise) / MV, "tau_ns": _finite("tau", tau) / NS}
    if values["gain_mv_per_ps"] <= 0 or values["noise_mv"] < 0 or values["tau_ns"] <= 0:
        raise ValueError("gain and tau must be positive and noise must not be negative")

    lines = [f"# skew table, corner {corner}, quad_ps {quad_ps}, sample {sample}, from {run}",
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
    if len(lines) != 6 + CODES:
        raise ValueError(f"{path}: {len(lines)} lines, a skew table has {6 + CODES}")

    header = HEADER.fullmatch(lines[0])
    if not header:
        raise ValueError(f"{path}: line 1 is not a skew table header: {lines[0]!r}")
    figures = {}
    for number, (line, name) in enumerate(zip(lines[1:5], FIGURES), start=2):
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
            raise ValueError(f"{path}: line {code + 7} should give code {code}, got {line!r}")
        w2_w1[code] = _finite(f"{path}: W2-W1 at code {code}", words[1]) * PS

    return SkewTable(corner=header[1], quad_ps=int(header[2]), sample=int(header[3]), run=header[4],
                     gain=figures["gain_mv_per_ps"] * MV / PS, offset=figures["offset_mv"] * MV,
                     noise=figures["noise_mv"] * MV, tau=figures["tau_ns"] * NS, w2_w1=w2_w1)
