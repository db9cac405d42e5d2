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


def data_source(text, tap, side, lane):
    values = re.search(rf"^vd_{tap}_{side}{lane} \S+ 0 pwl\(([^)]*)\)", text, re.M)[1].split()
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


@pytest.mark.parametrize("insertion", [0.15 * NS, 0.2 * NS, 0.3 * NS])
@pytest.mark.parametrize("pattern", clockpath.PATTERNS)
def test_each_lane_changes_only_while_its_window_is_closed(tmp_path, pattern, insertion):
    text = deck_text(tmp_path, pattern)
    change, _ = clockpath.timeline(pattern)
    for tap in clockpath.TAPS:
        for lane in range(4):
            times, levels = data_source(text, tap, "p", lane)
            opens = change + lane * clockpath.UI + insertion + NS * np.arange(-6, 3)
            closes = opens + clockpath.UI
            for edge in range(1, len(times), 2):
                if levels[edge] == levels[edge + 1]:
                    continue
                middle = (times[edge] + times[edge + 1]) / 2
                assert np.min(np.abs(opens - middle)) > 0.25 * NS
                assert np.min(np.abs(closes - middle)) > 0.25 * NS


def lane_levels(text, tap):
    """Bits carried by each lane before and after the change, from the p-side sources."""
    before, after = [], []
    for lane in range(4):
        _, levels = data_source(text, tap, "p", lane)
        _, complement = data_source(text, tap, "n", lane)
        assert [VDD - level for level in levels[-3:]] == pytest.approx(complement[-3:])
        # the inverter puts out the complement of its input
        before.append(int(levels[-3] < VDD / 2))
        after.append(int(levels[-1] < VDD / 2))
    return before, after


def test_patterns_drive_the_planned_lanes(tmp_path):
    alternating = deck_text(tmp_path, "alternating")
    assert lane_levels(alternating, "main") == ([1, 0, 1, 0], [0, 1, 0, 1])
    assert lane_levels(alternating, "pre") == lane_levels(alternating, "post") == ([0] * 4, [0] * 4)

    # B3 conducts at the operating point with both sides of its pair on, so the pad starts at zero
    times, p_side = data_source(alternating, "main", "p", 3)
    _, n_side = data_source(alternating, "main", "n", 3)
    assert p_side[0] == n_side[0] == 0
    assert (times[1] + times[2]) / 2 == pytest.approx(clockpath.lane_change_time(clockpath.FIRST_EDGE, 3), abs=1 * PS)
    assert data_source(alternating, "main", "p", 0)[1][0] == 0

    for pattern, tap in (("main_step", "main"), ("post_step", "post"), ("pre_step", "pre")):
        text = deck_text(tmp_path, pattern)
        for other in clockpath.TAPS:
            expected = ([0] * 4, [1] * 4) if other == tap else ([0] * 4, [0] * 4)
            assert lane_levels(text, other) == expected, (pattern, other)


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
    assert clockpath.wire_loads(TOP) == ["c_cw16 lane[0] 0 5f", "c_cw20 main_p[0] 0 8f",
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
