import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import clockpath  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.8

TOP = """.subckt tx_lane a b vss
CW5 ck500 vss 15f m=1
CW16 lane[0] vss 5f m=1
CW20 main_p[0] vss 8f m=1
CW28 mux_main_p vss 15f m=1
CW50 padp vss 20f m=1
CW99 byte[3] vss 5f m=1
.ends
"""


def deck_text(tmp_path, pattern, trim=32, quad_ps=0.0, pre=None, post=None):
    pre, post = clockpath.codes_for(pattern, pre, post)
    deck = tmp_path / f"{pattern}.sp"
    clockpath.write_deck(deck, "out.raw", "header.spice", "cells.spice", VDD, pattern, trim, quad_ps, pre, post, TOP)
    return deck.read_text()


def pulse(text, name):
    values = re.search(rf"^v{name} \S+ 0 pulse\(([^)]*)\)", text, re.M)[1].split()
    return [float(value) for value in values]


def lane_source(text, lane):
    values = re.search(rf"^vd_lane{lane} \S+ 0 pwl\(([^)]*)\)", text, re.M)[1].split()
    values = [float(value) for value in values]
    return values[0::2], values[1::2]


@pytest.mark.parametrize("quad_ps", [15, -15])
def test_clocks_start_inside_b3_and_quadrature_moves_ck90_and_ck270(tmp_path, quad_ps):
    text = deck_text(tmp_path, "alternating", quad_ps=quad_ps)
    edges = {}
    for phase in clockpath.PHASES:
        start, top, delay, rise, fall, width, period = pulse(text, f"ck{phase}")
        assert rise == fall == pytest.approx(50 * PS / 0.6)
        assert period == pytest.approx(NS)
        assert width == pytest.approx(0.5 * NS - rise)
        assert (start, top) == ((VDD, 0) if phase >= 180 else (0, VDD))
        edges[phase] = delay + rise / 2
    assert edges[0] == edges[180] == pytest.approx(clockpath.FIRST_EDGE)
    assert edges[90] == edges[270] == pytest.approx(clockpath.FIRST_EDGE + 0.25 * NS + quad_ps * PS)
    assert re.search(r"^rck90 ck90_src ck90 50$", text, re.M)


@pytest.mark.parametrize("pattern", clockpath.PATTERNS)
def test_lanes_change_midway_between_the_retimer_samples(tmp_path, pattern):
    text = deck_text(tmp_path, pattern)
    change, _ = clockpath.timeline(pattern)
    for lane in range(4):
        times, levels = lane_source(text, lane)
        assert len(times) == 3 and levels[1] != levels[2]
        moved = (times[1] + times[2]) / 2 + clockpath.LANE_DRIVER_DELAY
        # rank 1 takes the old nibble on CK180 1.5 ns before B0 opens, and the pre bit of B3 is
        # taken from lane 0 on CK90 0.75 ns before it
        ck180 = change - 1.5 * NS + clockpath.CLOCK_INSERTION
        ck90 = change - 0.75 * NS + clockpath.CLOCK_INSERTION
        assert moved - ck180 == pytest.approx(375 * PS, abs=0.1 * PS)
        assert ck90 - moved == pytest.approx(375 * PS, abs=0.1 * PS)


def lane_levels(text):
    """Bits carried by each lane before and after the change, from the inverters' inputs."""
    before, after = [], []
    for lane in range(4):
        _, levels = lane_source(text, lane)
        before.append(int(levels[0] < VDD / 2))
        after.append(int(levels[-1] < VDD / 2))
    return before, after


def test_patterns_drive_the_planned_lanes(tmp_path):
    # 1010 from time zero, so the channel holds no static level before the 0101
    assert lane_levels(deck_text(tmp_path, "alternating")) == ([1, 0, 1, 0], [0, 1, 0, 1])
    for pattern in ("main_step", "post_step", "pre_step"):
        assert lane_levels(deck_text(tmp_path, pattern)) == ([0] * 4, [1] * 4)


def test_the_retimer_drives_the_multiplexers(tmp_path):
    text = deck_text(tmp_path, "alternating")
    retimer = re.search(r"^xretimer (.*) retimer$", text, re.M)[1].split()
    assert retimer[:8] == ["lane[3]", "lane[2]", "lane[1]", "lane[0]", "ck0i", "ck90i", "ck180i", "ck270i"]
    for number, tap in enumerate(clockpath.TAPS):
        outputs = retimer[8 + 8 * number:16 + 8 * number]
        cell = "mux4" if tap == "main" else f"mux4_{tap}"
        mux = re.search(rf"^xmux_{tap} (.*) {cell}$", text, re.M)[1].split()
        assert outputs == mux[:8] == [f"{tap}_{side}[{lane}]" for side in "pn" for lane in range(3, -1, -1)]
    for lane in range(4):
        assert re.search(rf"^xd_lane{lane} d_lane{lane} lane\[{lane}\] vdd 0 bench_inverter$", text, re.M)
        assert re.search(rf"^rd_lane{lane} d_lane{lane}_src d_lane{lane} 50$", text, re.M)

    # no source and no capacitor on a block's pins, wire copies aside
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "vc" and not words[0].startswith(("c_cw", "cfar")):
            assert not any(re.match(r"(main|pre|post)_[pn]\[|lane\[|ck500|s250|run$|ckld$", node)
                           for node in words[1:3]), line
    assert re.search(r"^xckld ckld_in ckld vdd 0 bench_inverter$", text, re.M)
    assert re.search(r"^xrun run_in run vdd 0 bench_inverter$", text, re.M)
    assert "xdiv2 ck180i ck270i ckld run ck500 ck500b s250 rst rst_n vdd 0 div2" in text


def test_run_and_ckld_release_the_divider_on_a_ck0_edge(tmp_path):
    text = deck_text(tmp_path, "alternating")
    # the inverter turns both over: run high, CKLD falling with the CK0 edge at FIRST_EDGE
    assert re.search(r"^vrun run_src 0 0$", text, re.M)
    start, top, delay, rise, _, width, period = pulse(text, "ckld")
    assert (start, top) == (0, VDD)
    assert delay + rise / 2 == pytest.approx(clockpath.FIRST_EDGE)
    assert period == pytest.approx(4 * NS) and width + rise == pytest.approx(2 * NS)


def test_step_times_of_the_taps():
    assert clockpath.step_time("main", 3.25 * NS) == pytest.approx(3.25 * NS)
    assert clockpath.step_time("pre", 3.25 * NS) == pytest.approx(3.0 * NS)
    assert clockpath.step_time("post", 3.25 * NS) == pytest.approx(3.5 * NS)


def bus_levels(text, bus, width):
    return sum(1 << bit for bit in range(width)
               if float(re.search(rf"^v{bus}_{bit} {bus}\[{bit}\] 0 (\S+)$", text, re.M)[1]) > VDD / 2)


@pytest.mark.parametrize("pattern, trim, pre, post", [("alternating", 37, 0, 0), ("post_step", 5, 0, 31),
                                                       ("pre_step", 58, 15, 0), ("main_step", 32, 3, 17)])
def test_codes_reach_the_clock_level_and_driver(tmp_path, pattern, trim, pre, post):
    text = deck_text(tmp_path, pattern, trim=trim, pre=pre, post=post)
    assert (bus_levels(text, "trim", 6), bus_levels(text, "pre", 4), bus_levels(text, "post", 5)) == (trim, pre, post)
    trim_bus = " ".join(f"trim[{bit}]" for bit in range(5, -1, -1))
    assert f"xclk ck0 ck90 ck180 ck270 {trim_bus} {trim_bus} ckm0" in text


def test_only_the_step_runs_take_the_longer_step_limit(tmp_path):
    limits = {}
    for pattern in clockpath.PATTERNS:
        words = re.search(r"^tran (.*)$", deck_text(tmp_path, pattern), re.M)[1].split()
        limits[pattern] = float(words[3])
    assert limits == {"alternating": 10e-12, "main_step": 20e-12, "post_step": 20e-12, "pre_step": 20e-12}


def test_tap_codes_default_to_full_scale_for_their_step():
    assert clockpath.codes_for("post_step", None, None) == (0, 31)
    assert clockpath.codes_for("pre_step", None, None) == (15, 0)
    assert clockpath.codes_for("alternating", None, None) == (0, 0)
    with pytest.raises(clockpath.ClockPathError, match="no step"):
        clockpath.codes_for("post_step", None, 0)
    with pytest.raises(clockpath.ClockPathError, match="out of range"):
        clockpath.codes_for("main_step", 16, 0)


def test_lane_wire_loads_are_copied_for_shared_nets_only():
    assert clockpath.wire_loads(TOP) == ["c_cw5 ck500 0 15f", "c_cw16 lane[0] 0 5f", "c_cw20 main_p[0] 0 8f",
                                         "c_cw28 mux_main_p 0 15f", "c_cw50 padp 0 20f"]


def test_unknown_pattern_and_trim_are_refused(tmp_path):
    with pytest.raises(clockpath.ClockPathError, match="unknown pattern"):
        clockpath.run(tmp_path, "x", "h", "n", VDD, pattern="1100")
    with pytest.raises(clockpath.ClockPathError, match="trim code 64"):
        clockpath.run(tmp_path, "x", "h", "n", VDD, trim=64)


def test_failed_ngspice_run_raises(tmp_path):
    if not (clockpath.ROOT / "build/netlist/tx_lane.spice").exists():
        pytest.fail("build/netlist/tx_lane.spice is missing: run make all first")
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(clockpath.ClockPathError, match="ngspice"):
        clockpath.run(tmp_path, "broken", tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    assert (tmp_path / "broken.log").exists()


def test_missing_waveform_or_measurement_raises():
    t = np.linspace(0, 8 * NS, 8001)
    with pytest.raises(clockpath.ClockPathError, match=r"v\(farp\) is missing"):
        clockpath.signal({"time": t, "v(padp)": t}, "farp", "x.raw")

    flat = np.zeros_like(t)
    with pytest.raises(clockpath.ClockPathError, match="div2 did not run"):
        clockpath.check_divider(t, flat, VDD, 3 * NS, 8 * NS)
    with pytest.raises(clockpath.ClockPathError, match="does not step once"):
        clockpath.single_step(t, flat, 3.25 * NS, "pad")

    # a step that comes back down crosses its midpoint twice
    bounce = np.where((t > 4 * NS) & (t < 6 * NS), 0.3, 0.0) + np.where(t > 7 * NS, 0.3, 0.0)
    with pytest.raises(clockpath.ClockPathError, match="3 crossings"):
        clockpath.single_step(t, bounce, 3.25 * NS, "pad")


def test_single_step_levels_and_crossing():
    t = np.linspace(0, 8 * NS, 8001)
    v = -0.25 + 0.5 * np.clip((t - 3.5 * NS) / (40 * PS), 0, 1)
    low, high, crossing = clockpath.single_step(t, v, 3.25 * NS, "pad")
    assert (low, high) == pytest.approx((-0.25, 0.25))
    assert crossing == pytest.approx(3.52 * NS, abs=1 * PS)


def test_step_levels_of_a_far_end_still_creeping():
    t = np.linspace(0, 8 * NS, 8001)
    # a far end that rises 0.4 V after 3.5 ns, with a kick before it that crosses the midpoint
    v = 0.01 + 0.4 * np.clip((t - 3.5 * NS) / (300 * PS), 0, 1) + np.where((t > 3.3 * NS) & (t < 3.4 * NS), 0.3, 0.0)
    assert clockpath.step_levels(t, v, 3.25 * NS, "far end") == pytest.approx(0.4, abs=1e-3)
    assert clockpath.step_levels(t, -v, 3.25 * NS, "far end") == pytest.approx(-0.4, abs=1e-3)
    with pytest.raises(clockpath.ClockPathError, match="does not cover"):
        clockpath.step_levels(t[t > 5 * NS], v[t > 5 * NS], 3.25 * NS, "far end")
    with pytest.raises(clockpath.ClockPathError, match="does not cover"):
        clockpath.step_levels(t, np.where(t > 7.9 * NS, np.nan, v), 3.25 * NS, "far end")


# B0 anchor of the alternating run

def anchor_case(polarity, latency):
    t = np.arange(0, 8e-9, 1e-12)
    start = 3e-9
    ckm0 = np.where(((t - start - 0.2e-9) % 1e-9) < 0.5e-9, 1.8, 0.0)
    ckm0[t < start] = 0.0
    # 1010 from the B0 opening at start + latency
    slot = np.floor((t - start - latency) / 250e-12)
    pad = polarity * np.where(slot % 2 == 0, 0.3, -0.3)
    return t, pad, ckm0, start


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("latency", [0.35e-9, 0.42e-9, 0.48e-9])
def test_b0_crossing_follows_the_clock_in_either_polarity(polarity, latency):
    t, pad, ckm0, start = anchor_case(polarity, latency)
    assert clockpath.b0_crossing(t, pad, ckm0, 1.8, start) == pytest.approx(start + latency, abs=1.5e-12)


def test_b0_crossing_needs_one_crossing_after_the_clock():
    t, pad, ckm0, start = anchor_case(1, 0.30e-9)
    with pytest.raises(ValueError, match="0 pad crossings"):
        clockpath.b0_crossing(t, np.full_like(t, 0.3), ckm0, 1.8, start)
    with pytest.raises(ValueError, match="CK0 never rises"):
        clockpath.b0_crossing(t, pad, np.zeros_like(t), 1.8, start)


# lane timing at the retimer

def clock(t, first):
    return np.where(((t - first) % NS) < 0.5 * NS, VDD, 0.0)


def lane_case(moved):
    t = np.arange(0, 6 * NS, 1 * PS)
    lane = np.where(t > moved, VDD, 0.0)
    return t, lane, clock(t, 0.45 * NS), clock(t, 0.7 * NS)


def test_lane_margins_from_ck180_to_the_change_and_on_to_ck90():
    t, lane, ck90i, ck180i = lane_case(3.1 * NS)
    hold, setup = clockpath.lane_margins(t, lane, ck90i, ck180i, VDD, 3.1 * NS)
    assert hold == pytest.approx(400 * PS, abs=1.5 * PS)
    assert setup == pytest.approx(350 * PS, abs=1.5 * PS)

    # the clocks the other way round give other margins
    hold, setup = clockpath.lane_margins(t, lane, ck180i, ck90i, VDD, 3.1 * NS)
    assert (hold, setup) == pytest.approx((650 * PS, 600 * PS), abs=1.5 * PS)


def test_lane_margins_need_one_change_and_both_clocks():
    t, lane, ck90i, ck180i = lane_case(3.1 * NS)
    with pytest.raises(ValueError, match="0 times"):
        clockpath.lane_margins(t, np.zeros_like(t), ck90i, ck180i, VDD, 3.1 * NS)
    with pytest.raises(ValueError, match="no CK180 edge"):
        clockpath.lane_margins(t, lane, ck90i, np.zeros_like(t), VDD, 3.1 * NS)
    glitch = lane.copy()
    glitch[(t > 3.15 * NS) & (t < 3.2 * NS)] = 0.0
    with pytest.raises(ValueError, match="3 times"):
        clockpath.lane_margins(t, glitch, ck90i, ck180i, VDD, 3.1 * NS)


# tap steps, each from a run in which only its own tap switches

def ramp(t, at, size):
    """A 40 ps ramp of size volts whose midpoint is at `at`."""
    return size * np.clip((t - at) / (40 * PS) + 0.5, 0, 1)


def step_run(tap, delay_ps, size, t, tmp_path, change=3.25 * NS, trim=31):
    """A step run whose pad crosses delay_ps after the tap's own lane change, with the held taps' level under it."""
    pad = 0.2 + ramp(t, clockpath.step_time(tap, change) + delay_ps * PS, size)
    figures = clockpath.step_figures(t, pad, 0.8 * pad, change, tap)
    return {"pattern": f"{tap}_step", "trim": trim, "t": t, "pad": pad, "step_time": clockpath.step_time(tap, change),
            "folder": str(tmp_path), "figures": figures}


@pytest.mark.parametrize("tap, size", [("main", 0.6), ("post", -0.3), ("pre", -0.15)])
def test_step_figures_time_each_tap_from_its_own_lane_change(tmp_path, tap, size):
    t = np.arange(0, 9 * NS, 2 * PS)
    figures = step_run(tap, 300, size, t, tmp_path)["figures"]
    assert figures["pad_delay_ps"] == pytest.approx(300, abs=0.5)
    assert figures["pad_step_mv"] == pytest.approx(1e3 * size, rel=0.01)
    assert figures["far_step_mv"] == pytest.approx(0.8e3 * size, rel=0.01)


@pytest.mark.parametrize("pre_ps, post_ps", [(10, -15), (-15, 10), (0, 2.5)])
def test_tap_spacing_is_each_crossing_less_the_main_one(tmp_path, pre_ps, post_ps):
    t = np.arange(0, 9 * NS, 2 * PS)
    runs = {"main": step_run("main", 360, 0.6, t, tmp_path), "pre": step_run("pre", 360 + pre_ps, -0.15, t, tmp_path),
            "post": step_run("post", 360 + post_ps, -0.3, t, tmp_path)}
    spacing = clockpath.tap_spacing(runs)
    assert spacing["pre"] == pytest.approx(pre_ps, abs=0.5)
    assert spacing["post"] == pytest.approx(post_ps, abs=0.5)


def test_tap_spacing_refuses_missing_or_mismatched_runs(tmp_path):
    t = np.arange(0, 9 * NS, 2 * PS)
    runs = {"main": step_run("main", 360, 0.6, t, tmp_path), "pre": step_run("pre", 370, -0.15, t, tmp_path),
            "post": step_run("post", 350, -0.3, t, tmp_path)}
    with pytest.raises(clockpath.ClockPathError, match="missing post"):
        clockpath.tap_spacing({tap: runs[tap] for tap in ("main", "pre")})
    with pytest.raises(clockpath.ClockPathError, match="post run is not a post_step run"):
        clockpath.tap_spacing({**runs, "post": {**runs["post"], "pattern": "pre_step"}})
    with pytest.raises(clockpath.ClockPathError, match="pre run is not a pre_step run"):
        clockpath.tap_spacing({**runs, "pre": {**runs["pre"], "figures": {}}})
    with pytest.raises(clockpath.ClockPathError, match="one trim code"):
        clockpath.tap_spacing({**runs, "main": {**runs["main"], "trim": 32}})
    # a step run whose tap did not move leaves nothing to measure
    with pytest.raises(clockpath.ClockPathError, match="does not step once"):
        clockpath.step_figures(t, np.full_like(t, 0.2), np.full_like(t, 0.2), 3.25 * NS, "post")


@pytest.mark.parametrize("pattern", ["main_step", "pre_step", "post_step"])
def test_step_runs_hold_the_other_taps(tmp_path, pattern):
    text = deck_text(tmp_path, pattern)
    moving = pattern.split("_")[0]
    for tap in clockpath.TAPS:
        cell = "mux4" if tap == "main" else f"mux4_{tap}"
        data = re.search(rf"^xmux_{tap} (.*) {cell}$", text, re.M)[1].split()[:8]
        if tap == moving:
            closing = clockpath.CLOSING_LANE[tap]
            assert data == [f"handoff_{side}" if lane == closing else f"{tap}_{side}[{lane}]"
                            for side in "pn" for lane in range(3, -1, -1)]
        else:
            assert data == ["held_low"] * 4 + ["held_high"] * 4
    assert re.search(r"^xheld_low held_in held_low vdd 0 bench_inverter$", text, re.M)
    assert re.search(r"^xheld_high held_low held_high vdd 0 bench_inverter$", text, re.M)
    assert "held" not in deck_text(tmp_path, "alternating")


@pytest.mark.parametrize("pattern, lane", [("main_step", 3), ("pre_step", 2), ("post_step", 0)])
def test_the_closing_branch_lane_changes_after_the_handoff(tmp_path, pattern, lane):
    text = deck_text(tmp_path, pattern)
    values = [float(value) for value in re.search(r"^vhandoff \S+ 0 pwl\(([^)]*)\)", text, re.M)[1].split()]
    times, levels = values[0::2], values[1::2]
    change, _ = clockpath.timeline(pattern)
    tap = pattern.split("_")[0]
    middle = (times[1] + times[2]) / 2
    assert middle == pytest.approx(clockpath.step_time(tap, change) + 0.6 * NS)
    # the inverter's input carries the complement: the lane goes from 0 to 1
    assert (levels[0], levels[-1]) == (VDD, 0)
    assert clockpath.CLOSING_LANE[tap] == lane
    # one branch before the tap's own: main opens B0, post B1, pre B3
    assert (clockpath.CLOSING_LANE[tap] + 1) % 4 == {"main": 0, "post": 1, "pre": 3}[tap]
