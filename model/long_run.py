#!/usr/bin/env python3
"""PRBS31 long run through the link model of one model bench run: bit errors, margin and a rate estimate."""

import argparse
import json
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import oaconvolve
from scipy.special import log_ndtr, logsumexp
from scipy.stats import chi2

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))
sys.path.insert(0, str(MODEL.parent / "bench"))
import link  # noqa: E402
import measure  # noqa: E402

BITS = 10 ** 6
SEED = 31
CONFIDENCE = 0.95
FOUND = "model_found.json"

# Jittered samples are interpolated between phases this far apart, the time step of the
# model's own records, between which the steps are linear too.
PHASE_STEP = link.STEP


class LongRunError(RuntimeError):
    pass


def prbs31(count):
    """PRBS31 (x^31 + x^28 + 1) as rtl/prbs_gen.sv sends it: all-ones seed, bit 0 of the first word first."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"the bit count must be a positive whole number, got {count!r}")
    bits = np.ones(max(count, 31), dtype=np.int8)
    # bit n = bit n - 28 xor bit n - 31, so 28 bits follow at once from earlier ones
    for first in range(31, count, 28):
        last = min(first + 28, count)
        bits[first:last] = bits[first - 28:last - 28] ^ bits[first - 31:last - 31]
    return bits[:count]


def prbs31_before(count):
    """The count PRBS31 bits that come before the seed's first bit, the end of the previous period."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"the bit count must be a whole number of 0 or more, got {count!r}")
    bits = list(prbs31(31))
    for _ in range(count):
        bits.insert(0, bits[30] ^ bits[2])
    return np.array(bits[:count], dtype=np.int8)


# model bench run

@dataclass
class Found:
    corner: str
    netlist: str
    trim: int
    pre: int
    post: int
    offsets: np.ndarray     # s, branch by rising and falling
    centre: float           # s after the start of the bit's window at the pad
    jitter: float           # s rms
    noise: float            # V rms
    target: float
    steps: dict             # link.FarStep of each tap


def _entry(found, *keys):
    value = found
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise LongRunError(f"{FOUND} has no {'.'.join(keys)}")
        value = value[key]
    return value


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LongRunError(f"{FOUND}: {where} is not a finite number ({value!r})")
    return float(value)


def _number(found, *keys):
    return _finite(_entry(found, *keys), ".".join(keys))


def _code(found, key, tap):
    value = _entry(found, key)
    try:
        link.code_weight(tap, value)
    except ValueError as error:
        raise LongRunError(f"{FOUND}: {error}") from None
    return value


def pad_step(path, step_time):
    """The differential pad voltage of one tap-step run, as the model bench reads it."""
    try:
        data = measure.read_raw(path)
    except FileNotFoundError:
        raise LongRunError(f"the tap-step waveform {path} is missing") from None
    except ValueError as error:
        raise LongRunError(f"the tap-step waveform {path} is unreadable: {error}") from None
    for node in ("time", "v(padp)", "v(padn)"):
        if node not in data:
            raise LongRunError(f"{path} holds no {node}")
    return link.PadStep(data["time"], data["v(padp)"] - data["v(padn)"], step_time)


def read_found(folder):
    """Codes, edge offsets, eye centre and far-end tap steps of one model bench run folder."""
    folder = Path(folder)
    path = folder / FOUND
    if not path.is_file():
        raise LongRunError(f"{path} is missing: the folder must be a model bench run (bench/lane.py model)")
    try:
        found = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LongRunError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(found, dict):
        raise LongRunError(f"{path} does not hold a JSON object")

    corner, netlist = _entry(found, "corner"), _entry(found, "netlist")
    if not isinstance(corner, str) or not isinstance(netlist, str):
        raise LongRunError(f"{FOUND}: corner and netlist must be text")
    trim = _entry(found, "trim_code")
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 63:
        raise LongRunError(f"{FOUND}: trim_code must be a whole number from 0 to 63, got {trim!r}")

    table = []
    for way in ("rising", "falling"):
        values = _entry(found, "edge_offsets_ps", way)
        if not isinstance(values, list) or len(values) != link.BRANCHES:
            raise LongRunError(f"{FOUND}: edge_offsets_ps.{way} must list {link.BRANCHES} numbers")
        table.append([_finite(value, f"edge_offsets_ps.{way}[{branch}]") for branch, value in enumerate(values)])
    try:
        offsets = link.edge_offsets(1e-12 * np.array(table).T)
    except ValueError as error:
        raise LongRunError(f"{FOUND}: {error}") from None

    pad_steps = {}
    for tap in link.TAPS:
        name = _entry(found, "steps", tap, "file")
        if not isinstance(name, str) or not name:
            raise LongRunError(f"{FOUND}: steps.{tap}.file must name a file in the run folder")
        pad_steps[tap] = pad_step(folder / name, 1e-9 * _number(found, "steps", tap, "step_time_ns"))
    try:
        steps = link.far_steps(pad_steps)
    except ValueError as error:
        raise LongRunError(f"tap steps: {error}") from None

    jitter = 1e-12 * _number(found, "eye", "jitter_ps_rms")
    noise = 1e-3 * _number(found, "eye", "noise_mv_rms")
    target = _number(found, "eye", "target_rate")
    if noise <= 0 or jitter < 0 or not 0 < target < 0.5:
        raise LongRunError(f"{FOUND}: the eye needs positive noise, jitter of 0 or more and a target "
                           f"rate below 0.5, got {noise!r} V, {jitter!r} s and {target!r}")
    return Found(corner=corner, netlist=netlist, trim=trim, pre=_code(found, "pre_code", "pre"),
                 post=_code(found, "post_code", "post"), offsets=offsets,
                 centre=1e-12 * _number(found, "eye", "centre_ps"), jitter=jitter, noise=noise,
                 target=target, steps=steps)


# samples

def reach(steps, offsets, phase):
    """First and last bit distance (later bit less earlier bit) at which the steps move a sample."""
    spread = float(np.abs(offsets).max())
    start = min(step.start for step in steps.values())
    end = max(step.end for step in steps.values()) + link.UI
    return (int(np.floor((start - phase - spread) / link.UI)) - 2,
            int(np.ceil((end - phase + spread) / link.UI)) + 2)


def _kernels(steps, pre, post, offsets, phase):
    """Sampled pulse and edge-offset responses of the link at one phase, for bit distances first..last.

    The pulse kernel takes the symbols (bit - 1/2). An edge offset moves a whole step, so each
    class of bit change (branch of the boundary, direction) has its own kernel, the step moved
    by the offset less the step in place, with every tap's branch counted from its own lane.
    """
    codes = {"main": 1, "pre": pre, "post": post}
    tau, pulses = link.pulse_responses(steps)
    first, last = reach(steps, offsets, phase)
    distance = np.arange(first, last + 1)

    pulse = np.zeros(distance.size)
    changes = np.zeros((link.BRANCHES, 2, distance.size))
    for tap in link.TAPS:
        if codes[tap] == 0:
            continue
        shift = link.LANE_SHIFT[tap]
        at = (distance + shift) * link.UI + phase
        pulse += codes[tap] * np.interp(at, tau, pulses[tap], left=0.0, right=0.0)
        weight = link.code_weight(tap, codes[tap])
        for branch in range(link.BRANCHES):
            for direction in (link.RISING, link.FALLING):
                offset = offsets[(branch - shift) % link.BRANCHES, direction]
                changes[branch, direction] += weight * (steps[tap](at - offset) - steps[tap](at))
    return first, pulse, changes


def _slice(full, begin, count):
    return full[begin:begin + count]


def samples_at(bits, steps, pre, post, offsets, phase):
    """Far-end voltage of every bit at phase (s) after the start of its window at the pad.

    This is link.waveform sampled once a bit, with the first bit held before the sequence and
    the last after it. It is built as a convolution of the bits with the sampled responses.
    """
    bits = np.asarray(bits, dtype=float)
    offsets = link.edge_offsets(offsets)
    first, pulse, changes = _kernels(steps, pre, post, offsets, phase)
    last = first + pulse.size - 1
    count = bits.size

    before, after = max(last, 0), max(-first, 0)
    symbols = np.concatenate((np.full(before, bits[0]), bits, np.full(after, bits[-1]))) - 0.5
    v = _slice(oaconvolve(symbols, pulse), before - first, count)

    change = np.diff(bits, prepend=bits[0])
    branch = np.arange(count) % link.BRANCHES
    for direction, sign in ((link.RISING, 1.0), (link.FALLING, -1.0)):
        for index in range(link.BRANCHES):
            chosen = np.where((branch == index) & (change * sign > 0), change, 0.0)
            if chosen.any():
                v += _slice(oaconvolve(chosen, changes[index, direction]), -first, count)
    return v


def jittered_samples(bits, steps, pre, post, offsets, centre, shifts):
    """Samples of every bit at centre + its own shift (s), linear between phases PHASE_STEP apart."""
    shifts = np.asarray(shifts, dtype=float)
    position = shifts / PHASE_STEP
    below = np.floor(position).astype(int)
    fraction = position - below
    values = np.empty(shifts.size)
    upper = samples_at(bits, steps, pre, post, offsets, centre + below.min() * PHASE_STEP)
    for grid in range(below.min(), below.max() + 1):
        lower, upper = upper, samples_at(bits, steps, pre, post, offsets, centre + (grid + 1) * PHASE_STEP)
        chosen = below == grid
        values[chosen] = (1 - fraction[chosen]) * lower[chosen] + fraction[chosen] * upper[chosen]
    return values


# decisions and estimates

def margins(bits, values, polarity=1.0):
    """Distance of each sample from the zero threshold on the side of its bit; negative is an error."""
    bits = np.asarray(bits)
    return polarity * np.asarray(values, dtype=float) * np.where(bits == 1, 1.0, -1.0)


def count_errors(bits, values, polarity=1.0):
    """Errors, worst margin (V) and the bit where it falls."""
    margin = margins(bits, values, polarity)
    decided = polarity * np.asarray(values, dtype=float) > 0
    worst = int(np.argmin(margin))
    return int(np.count_nonzero(decided != (np.asarray(bits) == 1))), float(margin[worst]), worst


def gaussian_estimate(margin, slope, noise, jitter):
    """Q at the worst bit and log10 of the mean error rate over the bits, in Gaussian noise and jitter.

    Each bit's noiseless margin (V) is set against the noise and the jitter seen through the
    waveform's slope (V/s) at that bit. log_ndtr keeps the rate's logarithm finite for any
    finite Q. A bit with no spread at all has an infinite Q of the sign of its margin.
    """
    margin, slope = np.broadcast_arrays(np.asarray(margin, dtype=float), np.asarray(slope, dtype=float))
    sigma = np.sqrt(noise ** 2 + (slope * jitter) ** 2)
    with np.errstate(divide="ignore", invalid="ignore"):
        q = np.where(sigma > 0, margin / sigma, np.where(margin > 0, np.inf, -np.inf))
    q = np.atleast_1d(q)
    log_rate = logsumexp(log_ndtr(-q)) - math.log(q.size)
    return float(q.min()), float(log_rate / math.log(10))


def rate_bound(errors, bits, confidence=CONFIDENCE):
    """Upper bound on the error rate that errors in bits give at the confidence (Poisson)."""
    return float(chi2.ppf(confidence, 2 * (errors + 1)) / (2 * bits))


@dataclass
class Result:
    bits: int
    errors: int
    worst_margin: float     # V, with noise and jitter
    worst_bit: int
    q: float
    log10_rate: float


def long_run(found, count=BITS, seed=SEED):
    """Send count bits of PRBS31 through the model of found and decide each at the eye centre.

    The counted bits start at the seed. The end of the previous period goes out before them and
    the next bits after them, so that every counted bit sees PRBS31 over the model's whole memory
    and not the held first or last bit of link.waveform.
    """
    # whole words before the first counted bit, so that bit k goes out in branch k mod 4
    first, last = reach(found.steps, found.offsets, found.centre)
    before, after = 32 * -(-max(last, 0) // 32), max(-first, 0)
    sent = np.concatenate((prbs31_before(before), prbs31(count + after)))
    counted = slice(before, before + count)
    bits = sent[counted]
    polarity = link.polarity(found.steps)
    generator = np.random.default_rng(seed)
    shifts = found.jitter * generator.standard_normal(count)
    noise = found.noise * generator.standard_normal(count)

    def at(phase):
        return samples_at(sent, found.steps, found.pre, found.post, found.offsets, phase)[counted]

    values = jittered_samples(sent, found.steps, found.pre, found.post, found.offsets, found.centre,
                              np.concatenate((np.zeros(before), shifts, np.zeros(after))))[counted]
    errors, worst, worst_bit = count_errors(bits, values + noise, polarity)

    # noiseless margins and slopes at the centre for the Gaussian estimate
    centre, early, late = at(found.centre), at(found.centre - PHASE_STEP), at(found.centre + PHASE_STEP)
    slope = (late - early) / (2 * PHASE_STEP)
    q, log10_rate = gaussian_estimate(margins(bits, centre, polarity), slope, found.noise, found.jitter)
    return Result(bits=count, errors=errors, worst_margin=worst, worst_bit=worst_bit, q=q, log10_rate=log10_rate)


def report(found, result, seed=SEED):
    lines = [
        f"long run {found.corner}: PRBS31 through the link model of the model bench run ({found.netlist}), "
        f"trim {found.trim}, pre {found.pre}, post {found.post}",
        f"sampled at the statistical eye's centre, {1e12 * found.centre:+.1f} ps, with "
        f"{1e12 * found.jitter:g} ps rms random jitter and {1e3 * found.noise:g} mV rms noise (seed {seed})",
        f"bits = {result.bits}",
        f"errors = {result.errors}",
        f"worst_margin_mv = {1e3 * result.worst_margin:.2f}",
        f"Gaussian estimate at the eye centre with {1e12 * found.jitter:g} ps rms random jitter and "
        f"{1e3 * found.noise:g} mV rms noise, not a count, for Q (worst bit) and the rate (mean over the bits)",
        f"q = {result.q:.2f}",
        f"log10_rate = {result.log10_rate:.1f}",
        f"{result.errors} errors in {result.bits} bits bound the rate below "
        f"{rate_bound(result.errors, result.bits):.1e} at {100 * CONFIDENCE:.0f} % confidence and prove no lower rate",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="model bench run folders")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args()
    if args.bits < 1:
        parser.error("--bits must be positive")
    for folder in args.folders:
        started = resource.getrusage(resource.RUSAGE_SELF)
        try:
            found = read_found(folder)
            result = long_run(found, args.bits, args.seed)
        except (LongRunError, ValueError) as error:
            print(f"long_run.py {folder}: {error}", file=sys.stderr)
            return 2
        finished = resource.getrusage(resource.RUSAGE_SELF)
        print(report(found, result, args.seed))
        print(f"cpu_s = {finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime:.1f}")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
