import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402


def test_prbs7_period_and_weight():
    bits = lane.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert list(bits[:14]) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]


def test_prbs7_has_every_run_up_to_seven():
    bits = "".join(map(str, lane.prbs7(127 + 8)))
    assert "1111111" in bits and "11111111" not in bits
    assert "000000" in bits and "0000000" not in bits


TOP = """.subckt tx_lane a b vdd vss
xbuf a b vdd vss clkbuf
CW1 b vss 5f
.ends
"""


def cells_text(extra=""):
    text = ""
    for cell in lane.LEAF_CELLS:
        text += f".subckt {cell} a b vdd vss\n"
        text += "XM1 b a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1\n"
        text += "+ nf=1 m=1\n"
        if cell == "outreg":
            text += "x1 a b vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1\n"
        if cell == "pad_esd":
            text += "D1 vss a sky130_fd_pr__diode_pw2nd_05v5 area=1e12\n"
        text += extra
        text += f".ends {cell}\n"
    return text


def test_census_counts_kit_devices():
    cells = lane.census(cells_text(), TOP)
    assert cells["mux4"] == {"nfet_01v8_lvt": 1}
    assert cells["outreg"]["kit cell dfxtp_1"] == 1
    assert cells["pad_esd"]["diode_pw2nd_05v5"] == 1
    assert cells["tx_lane"] == {"block clkbuf": 1, "wire load": 1}


@pytest.mark.parametrize("element", ["V1 a 0 1", "E1 a 0 b 0 2", "B1 a 0 v=1", "S1 a b c d sw",
                                     "R1 a b 50", "C1 a b 1p", "L1 a b 1n", "T1 a 0 b 0 z0=50 td=1n",
                                     "G1 a 0 b 0 1m", "A1 a b buf",
                                     "M1 b a 0 0 nmos_ideal W=1u L=1u"])
def test_census_refuses_ideal_elements(element):
    with pytest.raises(lane.BenchError, match="ideal element"):
        lane.census(cells_text(element + "\n"), TOP)


def test_census_needs_every_cell_and_the_top():
    text = cells_text().replace(".subckt bias", ".subckt other")
    with pytest.raises(lane.BenchError, match="bias"):
        lane.census(text, TOP)
    with pytest.raises(lane.BenchError, match="tx_lane"):
        lane.census(cells_text(), "")


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.BenchError, match="SIGNOFF_HEADER"):
        lane.environment()


# trim deck delays, skew loop output, pad swing

def write_delays(path, delays, codes=None):
    codes = range(len(delays)) if codes is None else codes
    path.write_text("".join(f" {code:.10e} {delay:.10e} \n" for code, delay in zip(codes, delays)))
    return path


def test_trim_delays_are_read_in_seconds(tmp_path):
    delays = np.linspace(-32.5, 30.25, 64)
    shift = lane.read_trim_delays(write_delays(tmp_path / "trim_delay.txt", delays))
    assert shift.shape == (64,)
    assert shift[0] == pytest.approx(-32.5e-12)
    assert shift[-1] == pytest.approx(30.25e-12)


@pytest.mark.parametrize("case", ["missing", "short", "swapped", "text", "nan"])
def test_trim_delays_refuse_bad_files(tmp_path, case):
    path = tmp_path / "trim_delay.txt"
    delays = list(np.linspace(-30, 30, 64))
    if case == "short":
        write_delays(path, delays[:63])
    elif case == "swapped":
        write_delays(path, delays, codes=[1, 0] + list(range(2, 64)))
    elif case == "text":
        write_delays(path, delays)
        path.write_text(path.read_text().replace("1.0000000000e+00", "one", 1))
    elif case == "nan":
        write_delays(path, delays[:10] + [float("nan")] + delays[11:])
    with pytest.raises(lane.BenchError):
        lane.read_trim_delays(path)


LOOP_OUTPUT = "skew_loop: table\nc1 = 29\nc2 = 35\ncode = 32\nflag = 0\ntimeout = 0\ndecisions = 12\n"


def test_loop_figures_read_each_line():
    figures = lane.loop_figures(LOOP_OUTPUT)
    assert figures == {"c1": 29, "c2": 35, "code": 32, "flag": 0, "timeout": 0, "decisions": 12}


@pytest.mark.parametrize("text", [LOOP_OUTPUT.replace("c2 = 35\n", ""),
                                  LOOP_OUTPUT + "code = 31\n",
                                  LOOP_OUTPUT.replace("code = 32", "code = 64"),
                                  LOOP_OUTPUT.replace("flag = 0", "flag = x")])
def test_loop_figures_refuse_missing_repeated_or_bad_lines(text):
    with pytest.raises(lane.BenchError):
        lane.loop_figures(text)


def test_half_swing_of_a_known_square_wave():
    t = np.arange(0, 6e-9, 1e-12)
    pad = np.where(np.floor(t / 250e-12) % 2 == 0, 0.29, -0.31)
    assert lane.half_swing(t, pad, 5e-9) == pytest.approx(0.30)
    assert lane.half_swing(t, 2 * pad, 5e-9) == pytest.approx(0.60)


def test_half_swing_needs_the_window_and_a_moving_pad():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(lane.BenchError):
        lane.half_swing(t, np.zeros_like(t), 1.5e-9)
    with pytest.raises(lane.BenchError):
        lane.half_swing(t, np.sin(t * 1e10), 5e-9 + 3e-9)
