#!/usr/bin/env python3
"""Transistor deck of the clock path to the pad: W2-W1, branch edge offsets and tap step responses."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 250e-12
PERIOD = 1e-9
EDGE_0_100 = 50e-12 / 0.6
STEP = 2e-12
MAX_STEP = 10e-12
STEP_RUN_MAX_STEP = 20e-12

# Bench CK0 rises at FIRST_EDGE + k ns. CK180 and CK270 start high, so the multiplexers start
# inside B3 and their tails see no kick at start-up.
FIRST_EDGE = 0.25e-9
START_UP = 3e-9
PART = 2e-9
STEP_TAIL = 4e-9
RECORD_LEAD = 1.5e-9

# Bench clock edge to the retimer's clocks, 0.13 ns at tt, and from the lane source's midpoint
# to the lane's mid-supply crossing through its inverter, 55 ps at tt. The lanes have 375 ps
# each side, so these only need to be right within about 100 ps.
CLOCK_INSERTION = 0.13e-9
LANE_DRIVER_DELAY = 55e-12

# End of an alternating run: the last grid point's crossing comes at most this long after its
# bench CK0 edge.
PAD_LATENCY = 0.6e-9

# The search for B0's pad crossing starts this long after CK0's rising edge at the switches.
ANCHOR_AFTER = 90e-12

PATTERNS = ("alternating", "main_step", "post_step", "pre_step")

# In a step run the multiplexer branch that closes at the tap's step takes its new bit from a
# bench driver this long after the step time, midway between its window's close and its next
# opening at the switches. The retimer moves the post tap's B0 lane within 10 ps of B0's closing
# edge at the switch gates, and that lane would otherwise pull the post step 16 to 18 ps early at tt.
HANDOFF_LANE_DELAY = 0.6e-9
CLOSING_LANE = {"main": 3, "post": 0, "pre": 2}

# each lane stable this long around the retimer's samples
LANE_MARGIN = 100e-12
TAPS = ("main", "pre", "post")
PHASES = (0, 90, 180, 270)

# nets that the deck shares with tx_lane, whose wire loads it copies
LANE_NETS = re.compile(r"^(ck500b?|s250|lane\[\d\]|(main|pre|post)_[pn]\[\d\]|mux_(main|pre|post)_[pn]|pad[pn])$")


class ClockPathError(RuntimeError):
    pass


def lane_bits(pattern):
    """Bits of the four lanes before and after the change, lane k first.

    The retimer takes its main, pre and post lanes from the same four lanes, so a step run holds
    the multiplexers of the other two taps to see its own tap alone.
    """
    if pattern == "alternating":
        return [1, 0, 1, 0], [0, 1, 0, 1]
    return [0] * 4, [1] * 4


def timeline(pattern, tail=STEP_TAIL):
    """Bench CK0 edge at which B0 opens with the first new bit (the step time) and the end of the run."""
    change = FIRST_EDGE + START_UP + (PART if pattern == "alternating" else 0.0)
    if pattern == "alternating":
        return change, change + PART + PAD_LATENCY + UI
    return change, change + tail


def lane_change_time(change):
    """When the lanes cross mid-supply at the retimer, 1.125 ns before B0 opens.

    That is midway between the CK180 edge that takes the old nibble into rank 1 and the CK90
    edge that takes lane 0 of the new nibble as the pre bit of B3, the tightest of the
    retimer's samples. ser8to4 moves the lanes on the CK500 edge 1.25 ns before B0 opens, and
    with div2's delay that lands within about 30 ps of the same point at tt.
    """
    return change - PERIOD - UI / 2 + CLOCK_INSERTION
def lanes_move(change):
    """When the lane sources start to move: before it every tap's pad record is flat."""
    return lane_change_time(change) - LANE_DRIVER_DELAY


def step_time(tap, change):
    """Each tap's own lane change: pre carries bit n+1 one UI before main, post bit n-1 one UI after."""
    return change + {"main": 0.0, "pre": -UI, "post": UI}[tap]


def held_taps(pattern):
    """Taps whose multiplexers hold their old bits, so that a step run moves the pad by its own tap alone."""
    if pattern == "alternating":
        return ()
    return tuple(tap for tap in TAPS if tap != pattern.split("_")[0])


def pwl(points):
    """PWL pairs for levels that change at the given times with 50 ps 20-80 % edges."""
    pairs = [f"0 {points[0][1]}"]
    for (_, before), (at, after) in zip(points, points[1:]):
        pairs.append(f"{at - EDGE_0_100 / 2:.6e} {before} {at + EDGE_0_100 / 2:.6e} {after}")
    return " ".join(pairs)


def wire_loads(top_text):
    """Estimated wire loads of tx_lane on the nets this deck shares with it."""
    loads = []
    for line in top_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("CW") and words[2] == "vss" and LANE_NETS.match(words[1]):
            loads.append(f"c_{words[0].lower()} {words[1]} 0 {words[3]}")
    return loads


def codes_for(pattern, pre, post):
    if pre is None:
        pre = 15 if pattern == "pre_step" else 0
    if post is None:
        post = 31 if pattern == "post_step" else 0
    if not 0 <= pre <= 15 or not 0 <= post <= 31:
        raise ClockPathError(f"pre code {pre} or post code {post} out of range")
    if (pattern == "pre_step" and pre == 0) or (pattern == "post_step" and post == 0):
        raise ClockPathError(f"{pattern} with its tap code at 0 has no step to measure")
    return pre, post


def write_deck(path, raw, header, netlist, vdd, pattern, trim, quad_ps, pre, post, top_text, tail=STEP_TAIL):
    change, stop = timeline(pattern, tail)
    quad = quad_ps * 1e-12
    channel = ROOT / "build/channel/channel.spice"
    if not channel.exists():
        raise ClockPathError("build/channel/channel.spice is missing: run make all")

    lines = [f"* spindle-tx clock path to the pad: {pattern}, trim {trim}, quad {quad_ps:+g} ps, pre {pre}, post {post}",
             f".include {header}",
             f".include {netlist}",
             f".include {channel}",
             "",
             ".subckt bench_inverter in out vdd vss",
             "xn out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 "
             "nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0",
             "xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 "
             "nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0",
             ".ends",
             "",
             "* supplies",
             f"vvdd vdd 0 {vdd}",
             f"vvbench vbench 0 {vdd}",
             "",
             "* clocks through 50 ohm, 50 ps 20-80 % edges, started inside B3"]
    high = PERIOD / 2 - EDGE_0_100
    for phase in PHASES:
        edge = FIRST_EDGE + (phase % 180) / 360 * PERIOD + (quad if phase in (90, 270) else 0.0)
        low, top = (vdd, 0) if phase >= 180 else (0, vdd)
        lines.append(f"vck{phase} ck{phase}_src 0 pulse({low} {top} {edge - EDGE_0_100 / 2:.6e} {EDGE_0_100:.6e} "
                     f"{EDGE_0_100:.6e} {high:.6e} {PERIOD:.6e})")
        lines.append(f"rck{phase} ck{phase}_src ck{phase} 50")

    # CKLD falls with a CK0 edge at FIRST_EDGE, so div2 takes the release there and runs from 2 ns.
    # The inverters turn the sources over.
    lines.append(f"vckld ckld_src 0 pulse(0 {vdd} {FIRST_EDGE - EDGE_0_100 / 2:.6e} {EDGE_0_100:.6e} "
                 f"{EDGE_0_100:.6e} {2 * PERIOD - EDGE_0_100:.6e} {4 * PERIOD:.6e})")
    lines.append("rckld ckld_src ckld_in 50")
    lines.append("xckld ckld_in ckld vdd 0 bench_inverter")
    lines.append("vrun run_src 0 0")
    lines.append("rrun run_src run_in 50")
    lines.append("xrun run_in run vdd 0 bench_inverter")
    lines.append("iiref vbench iref_src 100u")
    lines.append("riref iref_src iref 50")
    lines.append(f"ven en 0 {vdd}")
    lines.append("")

    lines.append("* codes from the logic")
    for bus, code, width in (("trim", trim, 6), ("pre", pre, 4), ("post", post, 5)):
        for bit in range(width):
            lines.append(f"v{bus}_{bit} {bus}[{bit}] 0 {vdd if (code >> bit) & 1 else 0}")
    trim_bus = " ".join(f"trim[{bit}]" for bit in range(5, -1, -1))
    lines.append("")

    lines.append("* clock level, divider and retimer as in the lane")
    lines.append(f"xclk ck0 ck90 ck180 ck270 {trim_bus} {trim_bus} ckm0 ckm90 ckm180 ckm270 "
                 "ck0i ck90i ck180i ck270i vdd 0 clkquad")
    # ser16to8 and ser8to4 are left out because the lanes come from bench drivers, so div2's
    # outputs carry only the lane's wire on them.
    lines.append("xdiv2 ck180i ck270i ckld run ck500 ck500b s250 rst rst_n vdd 0 div2")
    outputs = " ".join(f"{tap}_{side}[{lane}]" for tap in TAPS for side in "pn" for lane in range(3, -1, -1))
    lines.append(f"xretimer lane[3] lane[2] lane[1] lane[0] ck0i ck90i ck180i ck270i {outputs} vdd 0 retimer")
    lines.append("")

    lines.append("* lanes from CMOS inverters, in place of ser8to4")
    before, after = lane_bits(pattern)
    moved = lanes_move(change)
    for lane in range(4):
        # the inverter's input carries the complement of the lane
        points = [(0.0, (1 - before[lane]) * vdd), (moved, (1 - after[lane]) * vdd)]
        lines.append(f"vd_lane{lane} d_lane{lane}_src 0 pwl({pwl(points)})")
        lines.append(f"rd_lane{lane} d_lane{lane}_src d_lane{lane} 50")
        lines.append(f"xd_lane{lane} d_lane{lane} lane[{lane}] vdd 0 bench_inverter")
    # ngspice's write reads lane[0] as an index into a vector, so lane 0 is saved through a probe
    lines.append("elane0 lane0_probe 0 lane[0] 0 1")
    lines.append("")

    held = held_taps(pattern)
    if held:
        lines.append("* multiplexers of the taps not under test, held at the old bits")
        lines.append(f"vheld held_src 0 {vdd}")
        lines.append("rheld held_src held_in 50")
        lines.append("xheld_low held_in held_low vdd 0 bench_inverter")
        lines.append("xheld_high held_low held_high vdd 0 bench_inverter")
        lines.append("")

        stepping = pattern.split("_")[0]
        closing = CLOSING_LANE[stepping]
        at = step_time(stepping, change) + HANDOFF_LANE_DELAY
        points = [(0.0, (1 - before[closing]) * vdd), (at, (1 - after[closing]) * vdd)]
        lines.append(f"* lane {closing} of the {stepping} multiplexer, whose branch closes at the step")
        lines.append(f"vhandoff handoff_src 0 pwl({pwl(points)})")
        lines.append("rhandoff handoff_src handoff_in 50")
        lines.append("xhandoff_p handoff_in handoff_p vdd 0 bench_inverter")
        lines.append("xhandoff_n handoff_p handoff_n vdd 0 bench_inverter")
        lines.append("")

    lines.append("* multiplexers, bias, driver and pads")
    lines.append("xbias iref en tail_main tail_pre tail_post ibias vdd 0 bias")
    for tap in TAPS:
        data = " ".join(f"{tap}_{side}[{lane}]" for side in "pn" for lane in range(3, -1, -1))
        if tap in held:
            data = " ".join(("held_low" if side == "p" else "held_high") for side in "pn" for lane in range(4))
        elif held:
            data = " ".join(f"handoff_{side}" if lane == CLOSING_LANE[tap] else f"{tap}_{side}[{lane}]"
                            for side in "pn" for lane in range(3, -1, -1))
        cell = "mux4" if tap == "main" else f"mux4_{tap}"
        lines.append(f"xmux_{tap} {data} ckm0 ckm90 ckm180 ckm270 mux_{tap}_p mux_{tap}_n tail_{tap} vdd 0 {cell}")
    pre_bus = " ".join(f"pre[{bit}]" for bit in range(3, -1, -1))
    post_bus = " ".join(f"post[{bit}]" for bit in range(4, -1, -1))
    lines.append(f"xdriver mux_main_p mux_main_n mux_pre_p mux_pre_n mux_post_p mux_post_n {pre_bus} {post_bus} "
                 "ibias padp padn vdd 0 driver")
    lines.append("xpadp padp vdd 0 pad_esd")
    lines.append("xpadn padn vdd 0 pad_esd")
    lines.append("* tx_lane's estimated wire loads on the same nets")
    lines += wire_loads(top_text)
    lines.append("")

    lines.append("* channel and far-end receiver")
    lines.append("xchannel padp padn farp farn channel")
    lines.append("cfarp farp 0 200f")
    lines.append("cfarn farn 0 200f")
    lines.append("rterm farp farn 100")
    lines.append("")

    saved = ["padp", "padn", "farp", "farn", "ck500", "lane0_probe"] + [f"ckm{phase}" for phase in PHASES]
    saved += [f"ck{phase}i" for phase in PHASES]
    # A 10 ps limit moves W2-W1 by 0.05 ps against 2 ps at tt and takes a quarter of the time.
    # The step runs take a 20 ps limit, which moves their pad steps by 0.02 % and keeps the
    # trained codes at tt and ss in 37 % fewer points. On the alternating runs it would move
    # W2-W1 by up to 1 ps.
    max_step = MAX_STEP if pattern == "alternating" else STEP_RUN_MAX_STEP
    # With the default 100 Newton steps the operating point falls back to gmin stepping, which
    # takes two thirds of the op time; 400 lets it converge directly at tt and ss. At ff it
    # never does. Source stepping alone got there in a third of gmin stepping's time until the
    # tails moved to short units; then it failed at ff, and ngspice's transient op started the
    # pre step from a state whose far end drifted by 40 % of the step. So gmin stepping is kept.
    lines.append(".option klu itl1=400")
    lines.append(".save " + " ".join(saved))
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"tran {STEP:.1e} {stop:.6e} 0 {max_step:.1e}")
    lines.append(f"write {raw} " + " ".join(saved))
    lines.append(".endc")
    lines.append(".end")
    Path(path).write_text("\n".join(lines) + "\n")
    return change, stop


def ngspice_with_cpu(folder, deck_name, handle):
    return spice.ngspice_with_cpu(folder, deck_name, handle)


def run_ngspice(folder, deck, outputs=()):
    try:
        _, cpu = spice.run(folder, Path(deck).name, outputs=outputs)
    except spice.SpiceError as error:
        raise ClockPathError(str(error)) from None
    return cpu


def signal(data, node, raw):
    key = f"v({node})"
    if key not in data:
        raise ClockPathError(f"{key} is missing from {raw}")
    return data[key]


def check_divider(t, ck500, vdd, start, stop):
    """div2 must toggle through the measured part, or the CMOS side is not loaded as in the lane."""
    edges = measure.crossings(t, ck500, vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 2:
        raise ClockPathError(f"CK500 has {edges.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns: "
                             "div2 did not run")


def single_step(t, v, change, what):
    """Level before and after the step, and its one crossing of the midpoint after the change."""
    before = v[(t > change - PERIOD) & (t < change)]
    after = v[t > t[-1] - 0.5 * PERIOD]
    if before.size == 0 or after.size == 0:
        raise ClockPathError(f"the {what} waveform does not cover the step")
    low, high = float(before.mean()), float(after.mean())
    middle = (low + high) / 2
    edges = measure.crossings(t[t > change - PERIOD], v[t > change - PERIOD], middle)
    if abs(high - low) < 10e-3 or edges.size != 1:
        raise ClockPathError(f"the {what} does not step once: {1e3 * (high - low):.1f} mV with {edges.size} crossings")
    return low, high, float(edges[0])


def b0_crossing(t, pad, ckm0, vdd, start):
    """The pad's zero crossing where B0 opens, found from CK0's rising edge at the switches.

    Through the local clock buffers, the switches, the driver and the pad, the B0 crossing
    comes 145 to 287 ps after CK0's mid-supply point over the corners, quadrature cases and trim
    codes run so far, so one UI from ANCHOR_AFTER past the edge holds it and no neighbour.
    Either direction counts, so a lane whose polarity is inverted still gets its branches
    named from the clocks.
    """
    opens = measure.crossings(t, ckm0, vdd / 2, rising=True)
    opens = opens[opens > start]
    if opens.size == 0:
        raise ValueError("CK0 never rises at the switches after the start-up")
    first = opens[0] + ANCHOR_AFTER
    crossing = measure.crossings(t, pad, 0.0)
    crossing = crossing[(crossing > first) & (crossing < first + UI)]
    if crossing.size != 1:
        raise ValueError(f"{crossing.size} pad crossings in the UI around B0 opening, where one is expected")
    return float(crossing[0])


def lane_margins(t, lane, ck90i, ck180i, vdd, moved):
    """Time from the CK180 edge that takes the old nibble to lane 0's change, and on to the CK90 edge.

    Lane 0's change must fall between the two, where the retimer samples nothing.
    """
    changes = measure.crossings(t, lane, vdd / 2)
    changes = changes[np.abs(changes - moved) < UI]
    if changes.size != 1:
        raise ValueError(f"lane 0 crosses mid-supply {changes.size} times near its change, where once is expected")
    change = float(changes[0])
    samples = measure.crossings(t, ck180i, vdd / 2, rising=True)
    samples = samples[samples < change]
    pre = measure.crossings(t, ck90i, vdd / 2, rising=True)
    pre = pre[pre > change]
    if samples.size == 0 or pre.size == 0:
        raise ValueError("no CK180 edge before lane 0's change or no CK90 edge after it")
    return change - float(samples[-1]), float(pre[0]) - change


def write_raw(path, columns):
    """A binary raw file in ngspice's layout, time first, as measure.read_raw reads it."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    header = ["Title: spindle-tx tap step", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}" for number, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + table.tobytes())


def tap_spacing(runs):
    """Each of the pre and post taps' pad crossings less the main tap's, in ps, each from its own lane change.

    The runs are the three step runs at one trim code, each with only its own tap switching. In
    the FFE a tap moves the pad at its own bit boundary, so equal delays from the lane changes
    mean the three taps' transitions meet at the pad.
    """
    missing = [tap for tap in TAPS if tap not in runs]
    if missing:
        raise ClockPathError(f"tap spacing needs the step runs of every tap, missing {', '.join(missing)}")
    for tap in TAPS:
        if runs[tap].get("pattern") != f"{tap}_step" or "pad_delay_ps" not in runs[tap].get("figures", {}):
            raise ClockPathError(f"the {tap} run is not a {tap}_step run with a pad crossing")
    if len({runs[tap]["trim"] for tap in TAPS}) != 1:
        raise ClockPathError("the tap step runs were not made at one trim code")
    main = runs["main"]["figures"]["pad_delay_ps"]
    return {tap: runs[tap]["figures"]["pad_delay_ps"] - main for tap in ("pre", "post")}


def step_figures(t, pad, far, change, tap):
    """Pad and far-end steps, levels taken before the lanes move, and the pad crossing after the tap's lane change.

    The retimer's outputs kick the pad while the old nibble still leaves, so the level before
    the step is taken before the lanes move rather than just before the tap's window.
    """
    low, high, crossing = single_step(t, pad, lanes_move(change), "pad")
    figures = {"pad_step_mv": 1e3 * (high - low), "pad_delay_ps": 1e12 * (crossing - step_time(tap, change))}
    figures["far_step_mv"] = 1e3 * step_levels(t, far, lanes_move(change), "far end")
    return figures


def step_levels(t, v, change, what):
    """Level after the step less the level in the period before it, with no crossing asked for.

    At ff the far end is still creeping from the retimer's start-up step when the lanes move, and
    the retimer's kick reaches it as well, so its midpoint can be crossed twice. The model takes
    the far end from the pad through the channel, and this figure only reports the run's own.
    """
    before = v[(t > change - PERIOD) & (t < change)]
    after = v[t > t[-1] - 0.5 * PERIOD]
    if before.size == 0 or after.size == 0 or not np.all(np.isfinite(before)) or not np.all(np.isfinite(after)):
        raise ClockPathError(f"the {what} waveform does not cover the step")
    return float(after.mean() - before.mean())


def step_record(folder, tap, t, pad, far, change):
    """The tap's step from RECORD_LEAD before B0 opens, written as the model reads it."""
    kept = t >= change - RECORD_LEAD
    t, pad, far = t[kept], pad[kept], far[kept]
    raw = f"{tap}_tap.raw"
    write_raw(Path(folder) / raw, {"time": t, "v(padp)": pad / 2, "v(padn)": -pad / 2,
                                   "v(farp)": far / 2, "v(farn)": -far / 2})
    return t, pad, far, raw


def run(folder, tag, header, netlist, vdd, pattern="alternating", trim=32, quad_ps=0.0, pre=None, post=None,
        tail=STEP_TAIL):
    """Write and run one deck in folder; files are named after tag. Returns figures and waveforms."""
    if pattern not in PATTERNS:
        raise ClockPathError(f"unknown pattern {pattern!r}; choose from {', '.join(PATTERNS)}")
    if not 0 <= trim <= 63:
        raise ClockPathError(f"trim code {trim} out of range")
    pre, post = codes_for(pattern, pre, post)
    top = ROOT / "build/netlist/tx_lane.spice"
    if not top.exists():
        raise ClockPathError("build/netlist/tx_lane.spice is missing: run make all")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{tag}.sp"
    raw = f"{tag}.raw"
    change, _ = write_deck(deck, raw, header, netlist, vdd, pattern, trim, quad_ps, pre, post, top.read_text(), tail)
    cpu = run_ngspice(folder, deck, [raw])

    try:
        data = measure.read_raw(folder / raw)
    except (FileNotFoundError, ValueError) as error:
        raise ClockPathError(f"no usable waveforms from ngspice: {error}") from None
    t = data["time"]
    pad = signal(data, "padp", raw) - signal(data, "padn", raw)
    far = signal(data, "farp", raw) - signal(data, "farn", raw)
    start = FIRST_EDGE + START_UP
    check_divider(t, signal(data, "ck500", raw), vdd, start, t[-1])
    try:
        hold, setup = lane_margins(t, signal(data, "lane0_probe", raw), signal(data, "ck90i", raw),
                                   signal(data, "ck180i", raw), vdd, lane_change_time(change))
    except ValueError as error:
        raise ClockPathError(f"lane timing: {error}") from None
    if min(hold, setup) < LANE_MARGIN:
        raise ClockPathError(f"lane 0 changes {1e12 * hold:.0f} ps after CK180 and {1e12 * setup:.0f} ps before "
                             f"CK90 at the retimer, inside the {1e12 * LANE_MARGIN:.0f} ps it needs")

    result = {"pattern": pattern, "trim": trim, "quad_ps": quad_ps, "pre": pre, "post": post,
              "folder": str(folder), "raw": raw, "cpu_seconds": cpu, "t": t, "pad": pad, "far": far, "step_time": change, "figures": {}}
    try:
        if pattern == "alternating":
            # The channel holds any static level for many ns, and a few mV of it shift the
            # crossings by a ps. The lanes carry 1010 from time zero to keep the drift small, and
            # the crossings are taken about the pad's mid level to remove the rest. 1010 fills
            # grid points 0 to 7 and 0101 points 9 to 16. Point 8 has two zeros in a row. The
            # retimer's outputs move while B2 and B3 of the last 1010 nibble and B1 to B3 of the
            # first 0101 nibble conduct, and the kick and the ISI move points 6 to 11 by 2 to 8 ps
            # at tt, so we read points 0 to 5 and 12 to 16.
            grid = b0_crossing(t, pad, signal(data, "ckm0", raw), vdd, start)
            level = measure.mid_level(t, pad, grid, UI, [0, 1, 3])
            skew = measure.alternating_skew(t, pad - level, grid, UI, [(0, 6), (12, 5)])
            result["w2_w1_ps"] = 1e12 * skew["w2_w1"]
            result["offsets_ps"] = {key: 1e12 * value for key, value in skew["offsets"].items()}
            result["figures"]["w2_w1_ps"] = result["w2_w1_ps"]
            for (branch, way), value in result["offsets_ps"].items():
                result["figures"][f"offset_b{branch}_{way}_ps"] = value
        else:
            tap = pattern.split("_")[0]
            result["figures"].update(step_figures(t, pad, far, change, tap))
            # The retimer's rank-2 flops start part-way at the operating point, so the pad starts
            # at zero and settles by 1.5 ns. The model takes the record from there, and the
            # whole run stays for the far-end check.
            result["whole"] = {"t": t, "pad": pad, "far": far}
            result["t"], result["pad"], result["far"], result["raw"] = step_record(folder, tap, t, pad, far, change)
            result["flat_until"] = lanes_move(change)
            result["step_time"] = step_time(tap, change)
    except ValueError as error:
        raise ClockPathError(f"{pattern} measurement failed: {error}") from None
    result["figures"]["lane_hold_ps"] = 1e12 * hold
    result["figures"]["lane_setup_ps"] = 1e12 * setup
    result["figures"]["cpu_s"] = cpu
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", choices=PATTERNS)
    parser.add_argument("--trim", type=int, default=32, choices=range(64), metavar="0..63")
    parser.add_argument("--quad-ps", type=float, default=float(os.environ.get("SIGNOFF_QUAD_PS", 0)))
    parser.add_argument("--pre", type=int, choices=range(16), metavar="0..15")
    parser.add_argument("--post", type=int, choices=range(32), metavar="0..31")
    parser.add_argument("--tag", default="clockpath")
    args = parser.parse_args()

    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    try:
        if missing:
            raise ClockPathError("not run by signoff: missing " + ", ".join(missing))
        where = (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 float(os.environ["SIGNOFF_VDD"]))
        result = run(where[0], args.tag, *where[1:], args.pattern, args.trim, args.quad_ps, args.pre, args.post)
    except ClockPathError as error:
        print(f"clockpath.py: {error}", file=sys.stderr)
        return 2
    print(f"deck: {args.pattern}, trim {result['trim']}, quad {result['quad_ps']:+g} ps, "
          f"pre {result['pre']}, post {result['post']}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
