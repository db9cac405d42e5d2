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

TRIM_FIGURES = ("early_ps", "late_ps", "max_step_ps", "monotonic", "inl_ps")
TRIM_LOADS = ["port_buffer", "trim_loads", "bias", "driver", "pad_esd", "retimer_parts", "retimer", "div2"]
TRIM_CELLS = ["clkquad", "clkbuf", *TRIM_LOADS]
# The deck changes each code 100 ps after its buffer's rise, once the transistor buffer's mid has
# fallen, but the stand-in reads its code until its edge is out: its delays stay under 100 ps.
# Its output ramps over 50 ps, so that the deck's 10 ps step limit samples the ramp.
TRIM_STANDIN = ".param clkbuf_base=10p clkbuf_unit=1p clkbuf_ramp=0.05"


def clkbuf_delay_ps(code, jump_code, jump):
    return 10 + code + (jump if code >= jump_code else 0)


def trim_inl_ps(shift):
    codes = np.arange(64)
    lower = shift[0] + (shift[32] - shift[0]) * codes / 32
    upper = shift[32] + (shift[63] - shift[32]) * (codes - 32) / 31
    return np.abs(shift - np.where(codes < 32, lower, upper)).max()


def trim_figures(delay):
    step = np.diff(delay)
    return delay[32] - delay[0], delay[63] - delay[32], np.abs(step).max(), int(step.min() > 0), trim_inl_ps(delay)


# Each case jumps one buffer and leaves the other straight, so every worst-of pick is taken from
# CK90 in one case and from CK270 in its twin. With a constant delay the stand-in's shifts scatter
# by up to 0.72 ps on this deck's step times (0.22 ps on the earlier deck of one period a step),
# so the figures are held to 1.5 ps: far inside a factor of two, but not tight enough to catch a
# slip of one code.
@pytest.mark.parametrize("phase", [90, 270])
@pytest.mark.parametrize("jump_code, jump", [(45, -20), (20, 20)], ids=["drop_at_45", "rise_at_20"])
def test_trim_range_step_and_monotonicity(tmp_path, phase, jump_code, jump):
    cells = ["clkquad_split", "clkbuf", *TRIM_LOADS]
    run = simulate(tmp_path, "trim", cells, [TRIM_STANDIN, f".param jump{phase}_code={jump_code} jump{phase}={jump}p"])
    early, late, max_step, monotonic, inl = run.figures(*TRIM_FIGURES)

    jumped = np.array([clkbuf_delay_ps(code, jump_code, jump) for code in range(64)])
    straight = np.array([clkbuf_delay_ps(code, 64, 0) for code in range(64)])
    worse = [trim_figures(jumped), trim_figures(straight)]
    assert early == pytest.approx(min(case[0] for case in worse), abs=1.5)
    assert late == pytest.approx(min(case[1] for case in worse), abs=1.5)
    assert max_step == pytest.approx(max(case[2] for case in worse), abs=1.5)
    assert monotonic == min(case[3] for case in worse)
    assert inl == pytest.approx(max(case[4] for case in worse), abs=1.5)
    figures90 = run.figures("early90_ps", "late90_ps", "max_step90_ps", "inl90_ps")
    figures270 = run.figures("early270_ps", "late270_ps", "max_step270_ps", "inl270_ps")
    expected = trim_figures(jumped if phase == 90 else straight)
    assert figures90 == pytest.approx([expected[0], expected[1], expected[2], expected[4]], abs=1.5)
    expected = trim_figures(jumped if phase == 270 else straight)
    assert figures270 == pytest.approx([expected[0], expected[1], expected[2], expected[4]], abs=1.5)

    # CK0 and CK180 sit at code 32 with no jump, so only a jump at or under 32 moves code 32
    offset = abs(jumped[32] - straight[32])
    mid_code, mid_code90, mid_code270 = run.figures("mid_code_ps", "mid_code90_ps", "mid_code270_ps")
    assert mid_code == pytest.approx(offset, abs=1.5)
    assert [mid_code90, mid_code270] == pytest.approx([offset, 0] if phase == 90 else [0, offset], abs=1.5)

    # The steps run in Gray order, so the shifts are written back by code. CK0 and CK180 sit at
    # code 32 with no jump, so each code's shift is its delay less the straight delay of code 32.
    written = np.loadtxt(tmp_path / "trim_delay.txt")
    assert written.shape == (64, 4)
    assert np.array_equal(written[:, 0], np.arange(64))
    by_phase = {90: written[:, 1], 270: written[:, 3]}
    for name, delay in ((phase, jumped), (360 - phase, straight)):
        assert by_phase[name] == pytest.approx(delay - straight[32], abs=1.5)


def test_trim_inl_from_the_lines_through_codes_0_32_and_63(tmp_path):
    # 10 + k ps with 20 ps more from code 20: the line from code 0 to 32 rises 52 ps, so code 19
    # (29 ps) lies 11.875 ps under it, and codes 32 to 63 lie on their own line.
    run = simulate(tmp_path, "trim", TRIM_CELLS, [TRIM_STANDIN, ".param clkbuf_jump_code=20 clkbuf_jump=20p"])
    (inl,) = run.figures("inl_ps")
    assert inl == pytest.approx(11.875, abs=1)
    assert trim_inl_ps(np.array([clkbuf_delay_ps(code, 20, 20) for code in range(64)])) == pytest.approx(11.875)


def test_trim_on_the_ck0_buffer_turns_both_ranges_negative(tmp_path):
    # CK0 takes the code and CK90 sits at code 32, so each range is CK0's with its sign turned.
    cells = ["clkquad_trim_on_ck0", "clkbuf", *TRIM_LOADS]
    early, late, _, monotonic, _ = simulate(tmp_path, "trim", cells, [TRIM_STANDIN]).figures(*TRIM_FIGURES)
    assert early == pytest.approx(-32, abs=1.5)
    assert late == pytest.approx(-31, abs=1.5)
    assert monotonic == 0


def test_trim_deck_places_the_clock_levels_next_stages():
    deck = (ROOT / BENCHES["trim"]["deck"]).read_text()
    joined = re.sub(r"\n\+", " ", deck)
    instances = {line.split()[0]: line.split() for line in joined.split("\n") if line.lower().startswith("x")}
    assert [instances[name][-1] for name in ("xmux_main", "xmux_pre", "xmux_post")] == ["mux4", "mux4_pre", "mux4_post"]
    for name in ("xmux_main", "xmux_pre", "xmux_post"):
        assert instances[name][9:13] == ["ckm0", "ckm90", "ckm180", "ckm270"]
    assert instances["xretimer"][5:9] == ["ck0i", "ck90i", "ck180i", "ck270i"]
    assert instances["xdiv2"][1:3] == ["ck180i", "ck270i"]
    assert not re.search(r"(?im)^c\w*\s+(ckm|ck\d+i)", deck)
    assert {"mux4", "mux4_pre", "mux4_post", "bias", "retimer", "div2"} <= set(BENCHES["trim"]["cell"])
    # every trim pin on a port buffer of its own with 10 fF, trim90 and trim270 from their own
    # code sources, and no source on the clkquad pins
    quad = instances["xquad"][5:17]
    ports = {fields[6]: fields for fields in instances.values() if fields[-1] == "sky130_fd_sc_hd__buf_4"}
    assert len(quad) == len(set(quad)) == 12
    assert set(quad) == set(ports)
    assert all(fields[2:6] == ["vss", "vss", "vdd", "vdd"] for fields in ports.values())
    for pin in quad:
        assert re.search(rf"(?im)^c\w*\s+{pin}\s+vss\s+10f\s*$", deck), pin
    inputs90 = {ports[pin][1] for pin in quad[:6]}
    inputs270 = {ports[pin][1] for pin in quad[6:]}
    assert len(inputs90) == len(inputs270) == 6 and not inputs90 & inputs270
    assert not re.search(r"(?im)^[vi]\w*\s+trim", deck)


def test_trim_code_without_edges_voids_the_run(tmp_path):
    run = simulate(tmp_path, "trim", TRIM_CELLS, [TRIM_STANDIN, ".param clkbuf_dead_code=50"])
    assert run.voided(*TRIM_FIGURES)
    assert not any(name in run.values for name in TRIM_FIGURES)
    assert not (tmp_path / "trim_delay.txt").exists()


# driver

DRIVER_CELLS = ["driver", "bias", "pad_esd", "mux4", "kit_devices"]
DRIVER_FIGURES = ("swing_vppd", "post_max_db", "post_zero_db", "pre_max_db", "pre_zero_db", "rl_db")
DRIVER_OFF_FIGURES = ("off_main_pct", "off_post_pct", "off_pre_pct", "off_worst_pct")
DRIVER_MUX_FIGURES = ("main_static_se_v", "pre_static_se_v", "post_static_se_v", "main_1010_se_v")
DRIVER_TAIL_FIGURES = ("main_tail_err_pct", "post_tail_err_pct", "pre_tail_err_pct", "main_mid_tail_err_pct",
                       "post_mid_tail_err_pct", "pre_mid_tail_err_pct", "tail_err_worst_pct")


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
    # the missing tail is a whole tail short, which no limit lets through
    assert run.values["post_tail_err_pct"] == pytest.approx(-100, abs=1e-3)
    assert run.values["tail_err_worst_pct"] == pytest.approx(100, abs=1e-3)


def tail_errors(main, post_unit, pre_unit, post_msb, pre_msb):
    """Tail errors in percent at full and mid-scale codes against 12 mA, 31 x 0.3 mA and 15 x 0.2 mA."""
    full = [main / 12e-3, post_unit * (post_msb + 15) / 9.3e-3, pre_unit * (pre_msb + 7) / 3e-3]
    mid = [main / 12e-3, post_unit * post_msb / 4.8e-3, pre_unit * pre_msb / 1.6e-3]
    return [100 * (ratio - 1) for ratio in full + mid]


@pytest.mark.parametrize("tails", [(12e-3, 0.3e-3, 0.2e-3, 16.8, 8), (11.4e-3, 0.3e-3, 0.206e-3, 16, 8),
                                   (12.12e-3, 0.3e-3, 0.21e-3, 16, 7.6), (12.36e-3, 0.285e-3, 0.2e-3, 16, 8)],
                         ids=["post_mid_worst", "main_worst", "pre_full_worst", "post_low_main_high"])
def test_driver_tail_errors_at_full_and_mid_scale_codes(tmp_path, tails):
    main, post_unit, pre_unit, post_msb, pre_msb = tails
    params = [f".param driver_main={main} driver_post_unit={post_unit} driver_pre_unit={pre_unit}",
              f".param driver_post_msb={post_msb} driver_pre_msb={pre_msb}"]
    run = simulate(tmp_path, "driver", DRIVER_CELLS, params)
    *errors, worst = run.figures(*DRIVER_TAIL_FIGURES)

    expected = tail_errors(*tails)
    assert errors == pytest.approx(expected, abs=2e-3)
    assert worst == pytest.approx(max(abs(error) for error in expected), abs=2e-3)


def test_driver_without_main_current_voids_the_run(tmp_path):
    run = simulate(tmp_path, "driver", DRIVER_CELLS, [".param driver_main=0"])
    assert run.voided(*DRIVER_FIGURES)
    assert not any(name in run.values for name in DRIVER_FIGURES[:5] + DRIVER_OFF_FIGURES)


def test_driver_without_multiplexer_clock_voids_the_run(tmp_path):
    # With CK0 held low, B0 and B1 never open, so no bit is measured where the deck expects it.
    run = simulate(tmp_path, "driver", DRIVER_CELLS, drop=r"^Vck0 ck0_src 0 pulse\(.*?\)$")
    assert run.voided(*DRIVER_FIGURES + DRIVER_MUX_FIGURES)
