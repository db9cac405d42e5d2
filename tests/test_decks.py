"""Known-answer tests of the sign-off decks' own measurements, with ideal stand-ins for the cells."""

import itertools
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit")

# the start-up file and spare parameters that signoff gives every deck
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
SPARE = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))

CONFIG = tomllib.loads((ROOT / "signoff" / "spindle_tx.toml").read_text())
BENCHES = {bench["name"]: bench for bench in CONFIG["bench"]}


class Run:
    def __init__(self, deck_text, output, returncode, may_fail):
        self.output = output
        self.values = {}
        for line in output.split("\n"):
            if match := VALUE.match(line):
                self.values[match[1].lower()] = float(match[2])
        failed = {(match[1] or match[2]).lower() for match in map(FAILED.match, output.split("\n")) if match}
        follow_on = {f"undefined parameter [{name}]" for name in failed}
        self.problems = [line.strip() for line in output.split("\n")
                         if ERROR.search(line) and not FAILED.match(line) and line.strip().lower() not in follow_on]
        # A failed measure keeps its old value, so one that other lines read voids the run.
        for name in sorted(failed - set(may_fail)):
            if len(re.findall(rf"(?i)(?<![\w.]){re.escape(name)}\b", deck_text)) > 1:
                self.problems.append(f"measure {name} failed and is used again")
        if returncode:
            self.problems.append(f"ngspice exit code {returncode}")

    def figures(self, *names):
        assert not self.problems, self.problems[:5]
        missing = [name for name in names if name not in self.values]
        assert not missing, f"no figure {missing}"
        return [self.values[name] for name in names]

    def voided(self, *names):
        return bool(self.problems) or any(name not in self.values for name in names)


def simulate(folder, bench, cells, params=(), temp=25, drop=None):
    """Run a bench's deck as signoff does, with stand-ins from tests/cases for the cells."""
    text = (ROOT / BENCHES[bench]["deck"]).read_text()
    if drop:
        text, count = re.subn(drop, "", text, flags=re.M | re.S)
        assert count == 1, f"{drop} not found in the deck"
    title, *body = text.split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    supplied = [f".param vdd={VDD}", *params]
    deck = [title, f".temp {temp}", *supplied, ".include cells.spice", *body, *supplied, SPARE, ".end"]

    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "cells.spice").write_text("\n".join((CASES / f"{cell}.spice").read_text() for cell in cells))
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return Run("\n".join(body), done.stdout + done.stderr, done.returncode, BENCHES[bench].get("may_fail", []))


def at_points(bench):
    """Every combination of the at parameters of the rows on a bench."""
    points = []
    for row in CONFIG.get("spec", []):
        if row.get("figure", "").startswith(bench + ".") and row.get("at"):
            values = [value if isinstance(value, list) else [value] for value in row["at"].values()]
            for combination in itertools.product(*values):
                point = dict(zip(row["at"], combination))
                if point not in points:
                    points.append(point)
    return points or [{}]


# trim

TRIM_FIGURES = ("early_ps", "late_ps", "max_step_ps", "monotonic")
TRIM_CELLS = ["clkquad", "clkbuf"]


def clkbuf_delay_ps(code, jump_code, jump):
    return 40 + 3 * code + (jump if code >= jump_code else 0)


@pytest.mark.parametrize("jump_code, jump", [(45, -20), (20, 20)], ids=["drop_at_45", "rise_at_20"])
def test_trim_range_step_and_monotonicity(tmp_path, jump_code, jump):
    run = simulate(tmp_path, "trim", TRIM_CELLS, [f".param clkbuf_jump_code={jump_code} clkbuf_jump={jump}p"])
    early, late, max_step, monotonic = run.figures(*TRIM_FIGURES)

    delay = np.array([clkbuf_delay_ps(code, jump_code, jump) for code in range(64)])
    step = np.diff(delay)
    assert early == pytest.approx(delay[32] - delay[0], abs=1)
    assert late == pytest.approx(delay[63] - delay[32], abs=1)
    assert max_step == pytest.approx(np.abs(step).max(), abs=0.5)
    assert monotonic == (1 if step.min() > 0 else 0)

    # CK0 sits at code 32, so each code's shift is its delay less that of code 32
    written = np.loadtxt(tmp_path / "trim_delay.txt")
    assert written.shape == (64, 2)
    assert np.array_equal(written[:, 0], np.arange(64))
    assert written[:, 1] == pytest.approx(delay - delay[32], abs=0.5)


def test_trim_on_the_ck0_buffer_turns_both_ranges_negative(tmp_path):
    cells = ["clkquad_trim_on_ck0", "clkbuf"]
    early, late, _, monotonic = simulate(tmp_path, "trim", cells).figures(*TRIM_FIGURES)
    assert early == pytest.approx(-3 * 32, abs=1)
    assert late == pytest.approx(-3 * 31, abs=1)
    assert monotonic == 0


def test_trim_code_without_edges_voids_the_run(tmp_path):
    run = simulate(tmp_path, "trim", TRIM_CELLS, [".param clkbuf_dead_code=50"])
    assert run.voided(*TRIM_FIGURES)
    assert not any(name in run.values for name in TRIM_FIGURES)
    assert not (tmp_path / "trim_delay.txt").exists()


# r4

R4_FIGURES = ("ck500_lag_ns", "s250_lag_ns")


@pytest.mark.parametrize("point", at_points("r4"), ids=lambda point: "_".join(f"{k}{v}" for k, v in point.items()))
def test_r4_lags_at_every_point(tmp_path, point):
    point = {"ckld_skew_ps": 0, **point}
    temp = point.pop("temp", 25)
    params = [f".param {name}={value}" for name, value in point.items()]
    run = simulate(tmp_path, "r4", ["clkquad", "clkbuf", "div2"], params, temp=temp)
    ck500, s250 = run.figures(*R4_FIGURES)
    assert ck500 == pytest.approx(0.30, abs=0.005)
    assert s250 == pytest.approx(0.45, abs=0.005)


def test_r4_early_edge_wraps_to_a_late_lag(tmp_path):
    params = [".param ckld_skew_ps=0", ".param div2_ck500_lag=-0.05n div2_s250_lag=0.2n"]
    ck500, s250 = simulate(tmp_path, "r4", ["clkquad", "clkbuf", "div2"], params).figures(*R4_FIGURES)
    assert ck500 == pytest.approx(1.95, abs=0.005)
    assert s250 == pytest.approx(0.20, abs=0.005)


@pytest.mark.parametrize("div2", ["div2_stuck_s250", "div2_free_running"])
def test_r4_missing_or_early_edge_voids_the_run(tmp_path, div2):
    run = simulate(tmp_path, "r4", ["clkquad", "clkbuf", div2], [".param ckld_skew_ps=0"])
    assert run.voided(*R4_FIGURES)
    assert not any(name in run.values for name in R4_FIGURES)


# r1

R1_CELLS = ["outreg", "clkquad", "clkbuf", "div2", "ser16to8", "ser8to4", "clock_pair"]

# The deck's own CKLD inverter pair is replaced too, as it is made of kit transistors.
R1_DROP = r"^\.subckt clock_pair\b.*?^\.ends[ \t]*$"
CLOCK_WANDER_NS = np.array([0.05, -0.15, 0.10, -0.05, 0.0])


@pytest.mark.parametrize("wander", [1, -1], ids=["max_before_min", "min_before_max"])
def test_r1_capture_time_and_order(tmp_path, wander):
    run = simulate(tmp_path, "r1", R1_CELLS, [f".param clock_wander={wander}"], drop=R1_DROP)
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
    cells = [name.replace("ser16to8", "ser16to8_swapped") for name in R1_CELLS]
    run = simulate(tmp_path, "r1", cells, drop=R1_DROP)
    assert run.figures("order_errors") == [10]


def test_r1_data_edges_stay_between_load_edges(tmp_path):
    cells = [name.replace("outreg", "outreg_transparent") for name in R1_CELLS]
    run = simulate(tmp_path, "r1", cells, drop=R1_DROP)

    # With hw equal to d, hw0 moves at 2 ns mod 4 ns, 50 ps ahead of each capture edge.
    setup, hold = run.figures("capture_setup_ns", "capture_hold_ns")
    assert setup == pytest.approx(0.05, abs=0.005)
    assert hold == pytest.approx(3.95, abs=0.005)


def test_r1_missing_capture_edge_voids_the_run(tmp_path):
    cells = [name.replace("div2", "div2_stuck_s250") for name in R1_CELLS]
    run = simulate(tmp_path, "r1", cells, drop=R1_DROP)
    assert run.voided("capture_ns", "order_errors")
    assert "capture_ns" not in run.values and "order_errors" not in run.values


# r2

# the deck's pattern, with idle zeros past its end
R2_BITS = [int(bit) for bit in (
    "0 0 1 0 1 1 0 1 0 1 0 0 0 0 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 0 1 1 0 1 0 0 1 1 "
    "0 0 1 0 1 1 0 1 1 0 0 0 0 1 1 0 1 1 1 1 0 0 0 1 0 1 0 0 1 0 1 0 0").split()] + [0] * 8
R2_ERRORS = ("main_errors", "pre3_errors", "pre_errors", "post_errors")


def r2_run(folder, retimer, params=()):
    return simulate(folder, "r2", ["retimer_parts", "clkquad", "clkbuf", retimer], params)


def test_r2_planned_lanes_pass_with_consistent_timing(tmp_path):
    run = r2_run(tmp_path, "retimer")
    assert run.figures(*R2_ERRORS) == [0, 0, 0, 0]

    setup, hold, pre3_hold, lane_setup, lane_hold = run.figures(
        "main_setup_ps", "main_hold_ps", "pre3_hold_ps", "lane_setup_ps", "lane_hold_ps")
    r1_min, r1_max, out_min, out_max = run.figures("r1_tcq_min_ps", "r1_tcq_max_ps", "out_tcq_min_ps", "out_tcq_max_ps")

    # Every stand-in flop has about 28 ps from clock to output, and main lane 0 copies r1_0.
    assert 15 < out_min <= out_max < 45
    assert (out_min, out_max) == pytest.approx((r1_min, r1_max), abs=0.5)
    assert setup == pytest.approx(500 - out_max, abs=1)
    assert hold == pytest.approx(out_min, abs=1)
    assert lane_setup == pytest.approx(250 - out_max, abs=1)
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


# driver

DRIVER_CELLS = ["driver", "bias", "pad_esd", "mux4", "kit_devices"]
DRIVER_FIGURES = ("swing_vppd", "post_max_db", "post_zero_db", "pre_max_db", "pre_zero_db", "rl_db")
DRIVER_OFF_FIGURES = ("off_main_pct", "off_post_pct", "off_pre_pct", "off_worst_pct")
DRIVER_MUX_FIGURES = ("main_static_se_v", "pre_static_se_v", "post_static_se_v", "main_1010_se_v")


def return_loss_db(load, esd_res, esd_cap):
    """Loss over the deck's sweep (50 points a decade from 10 MHz, and 2 GHz)."""
    frequency = np.append(10e6 * 10 ** (np.arange(116) / 50), 2e9)
    esd = esd_res + 1 / (2j * np.pi * frequency * esd_cap)
    z = 2 * load * esd / (load + esd)
    return -20 * np.log10(np.abs((z - 100) / (z + 100)))


def test_driver_swing_taps_and_return_loss(tmp_path):
    run = simulate(tmp_path, "driver", DRIVER_CELLS)
    swing, post_max, post_zero, pre_max, pre_zero, rl = run.figures(*DRIVER_FIGURES)

    # 50 ohm loads beside the 100 ohm termination, 20 mA main, post code 31 x 0.2 mA, pre code 15 x 0.25 mA
    main, post, pre = 20e-3, 31 * 0.2e-3, 15 * 0.25e-3
    assert swing == pytest.approx(2 * main * 25, rel=1e-3)
    assert post_max == pytest.approx(20 * math.log10((main + post) / (main - post)), abs=0.01)
    assert pre_max == pytest.approx(20 * math.log10((main + pre) / (main - pre)), abs=0.01)
    assert post_zero == pytest.approx(0, abs=0.01)
    assert pre_zero == pytest.approx(0, abs=0.01)

    # pad capacitance alone, so the worst loss is at 2 GHz
    loss = return_loss_db(50, 1e-3, 200e-15)
    assert loss.argmin() == len(loss) - 1
    assert rl == pytest.approx(loss.min(), abs=0.02)
    assert float(re.search(rf"fF: ({NUMBER})", run.output)[1]) == pytest.approx(200, rel=0.005)


def test_driver_return_loss_worst_at_low_frequency(tmp_path):
    run = simulate(tmp_path, "driver", DRIVER_CELLS, [".param driver_load=70 esd_res=175 esd_cap=5p"])

    # 70 ohm loads, pulled toward 50 ohm at high frequency by 175 ohm and 5 pF on each pad
    loss = return_loss_db(70, 175, 5e-12)
    assert loss.argmin() == 0
    assert loss.min() == pytest.approx(-20 * math.log10(40 / 240), abs=0.05)
    assert run.figures("rl_db") == [pytest.approx(loss.min(), abs=0.02)]


@pytest.mark.parametrize("tails", [(2e-3, 2.25e-3, 2.5e-3), (2.5e-3, 2e-3, 2.25e-3)],
                         ids=["post_largest", "main_largest"])
def test_driver_multiplexer_swings(tmp_path, tails):
    muxes = ("main", "pre", "post")
    params = [".param mux4_tau=100p " + " ".join(f"bias_tail_{mux}={tail}" for mux, tail in zip(muxes, tails))]
    run = simulate(tmp_path, "driver", DRIVER_CELLS, params)
    main, pre, post, main_1010 = run.figures(*DRIVER_MUX_FIGURES)

    # tail x 500 ohm when settled; on 1010 an RC of 100 ps reaches tanh(UI / 2 tau) of it
    # The stand-in's clock drivers rise and fall unequally, which skews the branch widths and takes
    # the 1010 swing below the formula by up to 1 %.
    static = [tail * 500 for tail in tails]
    assert [main, pre, post] == pytest.approx(static, abs=3e-3)
    assert main_1010 == pytest.approx(static[0] * math.tanh(125 / 100), rel=0.015)


def test_driver_multiplexer_polarity_voids_the_run(tmp_path):
    # A stand-in that drives out_p low on a one inverts the pad, whose ones run then starts no bit.
    run = simulate(tmp_path, "driver", DRIVER_CELLS, [".param mux4_load=-500"])
    assert run.voided(*DRIVER_FIGURES[:5] + DRIVER_MUX_FIGURES)


def off_side_pct(full, swing=0.75):
    """Share of a stand-in pair's tail left on the off side with its gates a multiplexer swing apart."""
    return 100 * max(0.0, 1 - swing / full) / 2


@pytest.mark.parametrize("fulls", [(0.7, 0.7, 0.7), (0.8, 0.78, 0.9), (0.9, 0.8, 0.78), (0.78, 0.9, 0.8)],
                         ids=["clean", "pre_worst", "main_worst", "post_worst"])
def test_driver_off_side_currents(tmp_path, fulls):
    pairs = ("main", "post", "pre")
    params = [".param " + " ".join(f"driver_{pair}_full={full}" for pair, full in zip(pairs, fulls)),
              ".param bias_tail_main=1.5m bias_tail_pre=1.5m bias_tail_post=1.5m"]
    run = simulate(tmp_path, "driver", DRIVER_CELLS, params)
    main, post, pre, worst = run.figures(*DRIVER_OFF_FIGURES)

    expected = [off_side_pct(full) for full in fulls]
    assert [main, post, pre] == pytest.approx(expected, abs=1e-3)
    assert worst == pytest.approx(max(expected), abs=1e-3)

    # 20 mA main, post code 31 x 0.2 mA, pre code 15 x 0.25 mA
    tails = re.search(rf"\(main, post, pre\): ({NUMBER}) ({NUMBER}) ({NUMBER})", run.output)
    assert [float(tail) for tail in tails.groups()] == pytest.approx([20, 6.2, 3.75], rel=1e-4)


def test_driver_off_side_follows_each_multiplexer(tmp_path):
    # The pre multiplexer's 0.6 V leaves its pair short of full steering, the others are full.
    params = [".param driver_main_full=0.7 driver_post_full=0.7 driver_pre_full=0.7",
              ".param bias_tail_main=2m bias_tail_pre=1.2m bias_tail_post=2m"]
    run = simulate(tmp_path, "driver", DRIVER_CELLS, params)
    main, post, pre, worst = run.figures(*DRIVER_OFF_FIGURES)
    expected = off_side_pct(0.7, swing=0.6)
    assert [main, post, pre, worst] == pytest.approx([0, 0, expected, expected], abs=1e-3)


def test_driver_without_post_current_voids_the_off_side_figures(tmp_path):
    run = simulate(tmp_path, "driver", DRIVER_CELLS, [".param driver_post_unit=0"])
    assert run.voided(*DRIVER_OFF_FIGURES)
    assert not any(name in run.values for name in DRIVER_OFF_FIGURES)
    assert any("almost no tail current" in problem for problem in run.problems)


def test_driver_without_main_current_voids_the_run(tmp_path):
    run = simulate(tmp_path, "driver", DRIVER_CELLS, [".param driver_main=0"])
    assert run.voided(*DRIVER_FIGURES)
    assert not any(name in run.values for name in DRIVER_FIGURES[:5] + DRIVER_OFF_FIGURES)


def test_driver_without_multiplexer_clock_voids_the_run(tmp_path):
    # With CK0 held low, B0 and B1 never open, so no bit is measured where the deck expects it.
    run = simulate(tmp_path, "driver", DRIVER_CELLS, drop=r"^Vck0 ck0_src 0 pulse\(.*?\)$")
    assert run.voided(*DRIVER_FIGURES + DRIVER_MUX_FIGURES)
