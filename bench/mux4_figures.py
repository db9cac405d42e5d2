"""Figures of the mux4 bench from the waveforms that bench/mux4.sp writes into its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RAW = "mux4.raw"
SETTLE = 4e-9
CYCLES = 4
# Runs of eight equal bits start at the first CK0 opening after 9 ns: two cycles of ones, two of zeros.
RUNS_FROM = 9e-9
UI = 250e-12
# Clock to output takes 150 to 210 ps on the schematic (ff to ss). A delay outside 75 to 325 ps
# puts a neighbouring bit, which crosses the other way, in the window, so it fails loudly.
LAG = 75e-12
PHASES = ("ck0", "ck90", "ck180", "ck270")
# B0 and B2 carry ones after zeros, so their bits start on a rising differential crossing.
STARTS_RISING = (True, False, True, False)
VDSAT = "v(vdsat_main)"
GATES = tuple(f"v(xdut.{phase}_buf)" for phase in PHASES)
NEEDED = ("time", "v(vdd)", "v(out_p)", "v(out_n)", "i(vtail)", "v(tail_main)", VDSAT) + tuple(f"v({phase})" for phase in PHASES) + GATES


def load(path):
    waves = measure.read_raw(path)
    missing = [name for name in NEEDED if name not in waves]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return waves


def opening_edges(waves, settle=SETTLE):
    """Rising pin crossings of the four phases, one row for each measured cycle and one more for B0."""
    t = waves["time"]
    half = float(np.median(waves["v(vdd)"])) / 2
    if half <= 0:
        raise ValueError("the supply is not positive")
    edges = {phase: measure.crossings(t, waves[f"v({phase})"], half, rising=True) for phase in PHASES}

    starts = edges["ck0"][edges["ck0"] >= settle]
    if starts.size < CYCLES + 1:
        raise ValueError(f"only {starts.size} CK0 rising edges after {settle * 1e9:g} ns, {CYCLES + 1} needed")
    starts = starts[:CYCLES + 1]

    rows = []
    for first, following in zip(starts, starts[1:]):
        row = [first]
        for phase in PHASES[1:]:
            inside = edges[phase][(edges[phase] > first) & (edges[phase] < following)]
            if inside.size != 1:
                raise ValueError(f"{inside.size} rising {phase} edges in the cycle from {first * 1e9:.3f} ns")
            row.append(inside[0])
        if np.any(np.diff(row) <= 0):
            raise ValueError(f"the phases are out of order in the cycle from {first * 1e9:.3f} ns")
        rows.append(row)
    rows.append([starts[-1]])
    return rows


def bit_starts(t, vdiff, rows):
    """The differential crossing that starts each branch, searched for one UI from LAG after its opening edge."""
    rises = measure.crossings(t, vdiff, 0.0, rising=True)
    falls = measure.crossings(t, vdiff, 0.0, rising=False)
    times = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))

    openings = np.array([edge for row in rows for edge in row])
    starts = []
    for index, opening in enumerate(openings):
        branch = index % 4
        window = (opening + LAG, opening + LAG + UI)
        if window[1] > t[-1]:
            raise ValueError(f"the waveform ends before the B{branch} window from {opening * 1e9:.3f} ns closes")
        inside = np.flatnonzero((times >= window[0]) & (times < window[1]))
        if inside.size != 1:
            raise ValueError(f"{inside.size} output crossings in the B{branch} window from {opening * 1e9:.3f} ns")
        if rising[inside[0]] != STARTS_RISING[branch]:
            raise ValueError(f"the output crosses the wrong way in the B{branch} window from {opening * 1e9:.3f} ns")
        starts.append(times[inside[0]])
    return np.array(starts), openings


def cycle_mean(t, values, window):
    return np.trapezoid(values[window], t[window]) / (t[window][-1] - t[window][0])


def dip_pct(t, values, windows):
    """100 (1 - min/mean) in each window of whole cycles, the deepest of them."""
    dips = []
    for window in windows:
        mean = cycle_mean(t, values, window)
        if mean <= 0:
            raise ValueError("a dip is taken of a waveform whose mean is not positive")
        dips.append(100 * (1 - values[window].min() / mean))
    return max(dips)


def gate_delays(waves, rows):
    """Mean delay from each phase's pin to its buffered switch gate, rising and falling, at mid-supply."""
    t = waves["time"]
    half = float(np.median(waves["v(vdd)"])) / 2
    first, last = rows[0][0], rows[-1][0]
    delays = {}
    for rising in (True, False):
        found = []
        for phase, gate in zip(PHASES, GATES):
            pins = measure.crossings(t, waves[f"v({phase})"], half, rising=rising)
            pins = pins[(pins >= first) & (pins < last)]
            gates = measure.crossings(t, waves[gate], half, rising=rising)
            for pin in pins:
                after = gates[(gates > pin) & (gates < pin + UI)]
                if after.size != 1:
                    raise ValueError(f"{after.size} {'rising' if rising else 'falling'} {gate} crossings "
                                     f"within one UI of the pin edge at {pin * 1e9:.3f} ns")
                found.append(after[0] - pin)
        delays["rise" if rising else "fall"] = float(np.mean(found))
    return delays


def static_swing(t, out_p, out_n, runs, delay):
    """High minus low at the fifth bit of a run of ones and of zeros, the smaller of out_p and out_n."""
    levels = []
    for cycle in (1, 3):
        middle = runs[cycle][0] + delay + UI / 2
        levels.append((np.interp(middle, t, out_p), np.interp(middle, t, out_n)))
    (p_ones, n_ones), (p_zeros, n_zeros) = levels
    return min(abs(p_ones - p_zeros), abs(n_ones - n_zeros))


def figures(waves):
    t = waves["time"]
    out_p, out_n = waves["v(out_p)"], waves["v(out_n)"]
    rows = opening_edges(waves)
    starts, openings = bit_starts(t, out_p - out_n, rows)

    widths = np.diff(starts).reshape(CYCLES, 4).mean(axis=0)
    delays = (starts - openings)[:-1].reshape(CYCLES, 4).mean(axis=0)

    # steady state over the measured cycles
    window = (t >= openings[0]) & (t <= openings[-1])
    swing = min(np.ptp(out_p[window]), np.ptp(out_n[window]))
    tail = cycle_mean(t, waves["i(vtail)"], window)
    if tail <= 0:
        raise ValueError("the tail ammeter reads no current into the bias block")

    # run cycles
    runs = opening_edges(waves, RUNS_FROM)
    if runs[0][0] < openings[-1]:
        raise ValueError("the run cycles overlap the 1010 cycles")
    run_window = (t >= runs[0][0]) & (t <= runs[-1][0])
    windows = (window, run_window)

    either = window | run_window
    headroom = (waves["v(tail_main)"] - waves[VDSAT])[either].min()
    vdd = waves["v(vdd)"]
    common = 2 * vdd - out_p - out_n
    gates = gate_delays(waves, rows)

    values = {"w2_w1_ps": ((widths[1] + widths[3]) - (widths[0] + widths[2])) / 2 * 1e12}
    values["swing_se_v"] = swing
    for branch, delay in enumerate(delays):
        values[f"delay_b{branch}_ps"] = delay * 1e12
    values["tail_ma"] = tail * 1e3
    values["tail_headroom_v"] = headroom
    values["tail_dip_pct"] = dip_pct(t, waves["i(vtail)"], windows)
    values["cm_dip_pct"] = dip_pct(t, common, windows)
    values["static_swing_se_v"] = static_swing(t, out_p, out_n, runs, delays[0])
    values["gate_rise_ps"] = gates["rise"] * 1e12
    values["gate_fall_ps"] = gates["fall"] * 1e12
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(load(Path(folder) / RAW))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
