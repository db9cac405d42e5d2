"""Known-answer tests of the review decks r1, r2 and r4, with ideal stand-ins for the cells and bench drivers."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from test_decks import BENCHES, CASES, INIT, ROOT, SPARE, VDD, Run, at_points

LANE = ["outreg", "clkquad", "clkbuf", "div2", "ser16to8", "ser8to4", "retimer_parts", "retimer", "mux4", "bias",
        "driver", "pad_esd"]
BENCH_DRIVERS = ("clock_pair", "logic_pair", "lane_driver", "ck180_driver", "ck270_driver")


def simulate(folder, bench, cells, params=(), temp=25, drivers=None):
    """Run a review deck as signoff does: its includes read in, and its own kit-transistor drivers replaced."""
    deck_path = ROOT / BENCHES[bench]["deck"]
    text = deck_path.read_text()

    def include(match):
        path = (deck_path.parent / match[1]).resolve()
        assert path.exists(), f"{path} is missing: run make all"
        return f".include {path}"

    text = re.sub(r"(?m)^\.include\s+(\S+)", include, text)
    for name in BENCH_DRIVERS:
        text, count = re.subn(rf"(?ms)^\.subckt {name}\b.*?^\.ends[ \t]*$", "", text)
        assert count <= 1, f"{name} defined twice"
        if count:
            cells = [*cells, (drivers or {}).get(name, name)]
    assert not re.search(r"(?m)^x\w+ .*sky130_fd_pr__", text), "kit transistors left in the deck"

    title, *body = text.split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    supplied = [f".param vdd={VDD}", *params]
    deck = [title, f".temp {temp}", *supplied, ".include cells.spice", *body, *supplied, SPARE, ".end"]

    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    standins = dict.fromkeys(cells)
    (folder / "cells.spice").write_text("\n".join((CASES / f"{cell}.spice").read_text() for cell in standins))
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return Run("\n".join(body), done.stdout + done.stderr, done.returncode, BENCHES[bench].get("may_fail", []))


def test_review_benches_list_the_cells_their_decks_place():
    lane = {"outreg", "clkquad", "div2", "ser16to8", "ser8to4", "retimer", "mux4", "mux4_pre", "mux4_post", "bias", "driver",
            "pad_esd"}
    assert set(BENCHES["r1"]["cell"]) == lane
    assert set(BENCHES["r4"]["cell"]) == set(R4_CELLS)
    assert set(BENCHES["r2"]["cell"]) == {"clkquad", "div2", "retimer", "mux4", "mux4_pre", "mux4_post", "bias", "driver",
                                          "pad_esd"}


@pytest.mark.parametrize("bench", ["r1", "r2", "r4"])
def test_no_source_or_capacitor_on_a_block_pin(bench):
    text = (ROOT / BENCHES[bench]["deck"]).read_text()
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)
    capacitors = re.findall(r"(?im)^(c\w*)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if bench == "r4":
        # r4 may copy tx_lane's own wire loads, by name, net and value
        lane = (ROOT / "build" / "netlist" / "tx_lane.spice").read_text()
        wires = {tuple(field.lower() for field in wire) for wire in re.findall(r"(?m)^(CW\d+) (\S+) (\S+) (\S+)", lane)}
        capacitors = [cap for cap in capacitors if tuple(field.lower() for field in cap) not in wires]
    assert not capacitors, "a capacitor stands in for a block"
    sources = re.findall(r"(?im)^v\w*\s+(\S+)\s+\S+\s+(?:dc\s+)?(pwl|pulse)", text)
    assert sources, "no PWL or PULSE source found"
    driven = set(re.findall(r"(?im)^(?:x\w+|r\w+)\s+(\S+)", text))
    for node, kind in sources:
        assert node in driven, f"{kind} source on {node} feeds no bench driver or resistor"


# r4

R4_FIGURES = ("ck500_lag_ns", "s250_lag_ns")
R4_CELLS = ["outreg", "div2", "ser16to8", "ser8to4"]
# release taken by outreg on the CKLD edge at 4 ns, so the divider's first edges follow 7.75 ns
R4_RELEASE = [".param outreg_run=4.3n div2_start=7.75n"]


def test_r4_deck_places_the_divider_between_its_lane_neighbours():
    deck = re.sub(r"\n\+", " ", (ROOT / BENCHES["r4"]["deck"]).read_text())
    deck = re.sub(r"(?ms)^\.subckt\b.*?^\.ends\b", "", deck)
    instances = {line.split()[-1]: line.split() for line in deck.split("\n") if line.lower().startswith("x")}
    assert set(instances) == {*R4_CELLS, "ck180_driver", "ck270_driver", "clock_pair", "logic_pair"}
    assert instances["div2"][1:10] == ["ck180i", "ck270i", "ckld", "run", "ck500", "ck500b", "s250", "rst", "rst_n"]
    assert instances["ck180_driver"][2] == "ck180i" and instances["ck270_driver"][2] == "ck270i"
    assert instances["outreg"][17:19] == ["run_d", "ckld"] and instances["outreg"][35] == "run"
    assert instances["ser16to8"][1:17] == instances["outreg"][19:35]
    assert instances["ser16to8"][17:21] == ["ck500", "s250", "rst", "rst_n"]
    assert instances["ser8to4"][1:9] == instances["ser16to8"][21:29]
    assert instances["ser8to4"][9:11] == ["ck500", "ck500b"]


@pytest.mark.parametrize("point", at_points("r4"), ids=lambda point: "_".join(f"{k}{v}" for k, v in point.items()))
def test_r4_lags_at_every_point(tmp_path, point):
    point = {"ckld_skew_ps": 0, **point}
    temp = point.pop("temp", 25)
    params = [f".param {name}={value}" for name, value in point.items()] + R4_RELEASE
    run = simulate(tmp_path, "r4", R4_CELLS, params, temp=temp)
    ck500, s250 = run.figures(*R4_FIGURES)
    assert ck500 == pytest.approx(0.30, abs=0.005)
    assert s250 == pytest.approx(0.45, abs=0.005)
    # r2b falls 0.15 ns after the CK180 rise at 6.5 ns, F3 closes on the CK270 fall at 7.25 ns;
    # rst falls at 7.35 ns and CK500 first rises at 8.05 ns
    margin, lead = run.figures("f3_margin_ps", "reset_lead_ns")
    assert margin == pytest.approx(600, abs=5)
    assert lead == pytest.approx(0.70, abs=0.005)


@pytest.mark.parametrize("delay, margin", [(0.5, 250), (0.7, 50), (0.85, -100)])
def test_r4_f3_margin_follows_r2b(tmp_path, delay, margin):
    params = [".param ckld_skew_ps=0", *R4_RELEASE, f".param div2_r2b_delay={delay}n"]
    run = simulate(tmp_path, "r4", R4_CELLS, params)
    assert run.figures("f3_margin_ps")[0] == pytest.approx(margin, abs=5)


def test_r4_early_edge_wraps_to_a_late_lag(tmp_path):
    params = [".param ckld_skew_ps=0", *R4_RELEASE, ".param div2_ck500_lag=-0.05n div2_s250_lag=0.2n"]
    ck500, s250 = simulate(tmp_path, "r4", R4_CELLS, params).figures(*R4_FIGURES)
    assert ck500 == pytest.approx(1.95, abs=0.005)
    assert s250 == pytest.approx(0.20, abs=0.005)


@pytest.mark.parametrize("div2", ["div2_stuck_s250", "div2_free_running"])
def test_r4_missing_or_early_edge_voids_the_run(tmp_path, div2):
    cells = [name.replace("div2", div2) for name in R4_CELLS]
    run = simulate(tmp_path, "r4", cells, [".param ckld_skew_ps=0", *R4_RELEASE])
    assert run.voided(*R4_FIGURES)
    assert not any(name in run.values for name in R4_FIGURES)


# r1

# The CKLD stand-in moves the launch edges from 16 to 32 ns by clock_wander times a fixed pattern.
CLOCK_WANDER_NS = np.array([0.05, -0.15, 0.10, -0.05, 0.0])


@pytest.mark.parametrize("wander", [1, -1], ids=["max_before_min", "min_before_max"])
def test_r1_capture_time_and_order(tmp_path, wander):
    run = simulate(tmp_path, "r1", LANE, [f".param clock_wander={wander}"])
    figures = run.figures("capture_ns", "capture_min_ns", "order_errors", "capture_setup_ns",
                          "capture_hold_ns", "lane_start_ns")
    capture_max, capture_min, errors, setup, hold, lane_start = figures

    # CK500 rises 1.75 + 0.30 ns after each nominal CKLD edge, hw0 moves 0.30 ns after it
    capture = 2.05 - wander * CLOCK_WANDER_NS
    assert capture_max == pytest.approx(capture.max(), abs=0.005)
    assert capture_min == pytest.approx(capture.min(), abs=0.005)
    assert errors == 0
    assert setup == pytest.approx(1.75, abs=0.005)
    assert hold == pytest.approx(2.25, abs=0.005)
    assert lane_start == pytest.approx(21.25 - 18, abs=0.005)


def test_r1_swapped_bytes_are_all_counted(tmp_path):
    cells = [name.replace("ser16to8", "ser16to8_swapped") for name in LANE]
    run = simulate(tmp_path, "r1", cells)
    assert run.figures("order_errors") == [10]


def test_r1_data_edges_stay_between_load_edges(tmp_path):
    cells = [name.replace("outreg", "outreg_transparent") for name in LANE]
    run = simulate(tmp_path, "r1", cells)

    # With hw equal to d behind the 60 ps bench driver, hw0 moves at 2.06 ns mod 4 ns, 10 ps after
    # each capture edge.
    setup, hold = run.figures("capture_setup_ns", "capture_hold_ns")
    assert setup == pytest.approx(3.99, abs=0.005)
    assert hold == pytest.approx(0.01, abs=0.005)


def test_r1_missing_capture_edge_voids_the_run(tmp_path):
    cells = [name.replace("div2", "div2_stuck_s250") for name in LANE]
    run = simulate(tmp_path, "r1", cells)
    assert run.voided("capture_ns", "order_errors")
    assert "capture_ns" not in run.values and "order_errors" not in run.values


# r2

# the deck's pattern, with idle zeros past its end
R2_BITS = [int(bit) for bit in (
    "0 0 1 0 1 1 0 1 0 1 0 0 0 0 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 0 1 1 0 1 0 0 1 1 "
    "0 0 1 0 1 1 0 1 1 0 0 0 0 1 1 0 1 1 1 1 0 0 0 1 0 1 0 0 1 0 1 0 0").split()] + [0] * 8
R2_ERRORS = ("main_errors", "pre3_errors", "pre_errors", "post_errors")
R2_CELLS = ["retimer_parts", "clkquad", "clkbuf", "div2", "mux4", "bias", "driver", "pad_esd"]


def r2_run(folder, retimer, params=()):
    drivers = {"logic_pair": "lane_driver"}
    return simulate(folder, "r2", [*R2_CELLS, retimer], [".param pair=0", *params], drivers=drivers)


def test_r2_planned_lanes_pass_with_consistent_timing(tmp_path):
    run = r2_run(tmp_path, "retimer")
    assert run.figures(*R2_ERRORS) == [0, 0, 0, 0]

    setup, hold, pre3_hold, lane_setup, lane_hold = run.figures(
        "main_setup_ps", "main_hold_ps", "pre3_hold_ps", "lane_setup_ps", "lane_hold_ps")
    r1_min, r1_max, out_min, out_max = run.figures("r1_tcq_min_ps", "r1_tcq_max_ps", "out_tcq_min_ps", "out_tcq_max_ps")

    # Every stand-in flop has about 28 ps from clock to output, and main lane 0 copies r1_0. The
    # stand-in flops settle through a 10 ps time constant, so the divider's and the bench drivers'
    # breakpoints move the other lanes' edges by up to 4 ps.
    assert 15 < out_min <= out_max < 45
    assert (out_min, out_max) == pytest.approx((r1_min, r1_max), abs=0.5)
    assert setup == pytest.approx(500 - out_max, abs=4)
    assert hold == pytest.approx(out_min, abs=1)
    assert lane_setup == pytest.approx(250 - out_max, abs=4)
    assert lane_hold == pytest.approx(out_min, abs=1)
    assert pre3_hold == pytest.approx(250 + out_min, abs=2)
    assert run.figures("pair_skew_ps") == [pytest.approx(0, abs=1)]


def test_r2_late_pre3_lane_counts_its_nibbles(tmp_path):
    expected = sum(R2_BITS[4 * m + 1] != R2_BITS[4 * m + 5] for m in range(20))
    assert expected == 12
    run = r2_run(tmp_path, "retimer_pre3_late")
    assert run.figures(*R2_ERRORS) == [0, expected, expected, 0]


def test_r2_unretimed_main_lane_counts_its_nibbles(tmp_path):
    expected = sum(R2_BITS[4 * m + 3] != R2_BITS[4 * m + 7] for m in range(20))
    assert expected == 14
    run = r2_run(tmp_path, "retimer_main2_unretimed")
    assert run.figures(*R2_ERRORS) == [expected, 0, 0, 0]


def test_r2_missing_clock_voids_the_run(tmp_path):
    run = r2_run(tmp_path, "retimer", [".param clkbuf_dead_code=32"])
    assert run.voided(*R2_ERRORS)
    assert not any(name in run.values for name in R2_ERRORS)
