"""The pre and post tap multiplexers against mux4, device by device."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist"
sys.path.insert(0, str(ROOT / "xschem"))

import scale_mux4  # noqa: E402

CELLS = {cell.name: cell for cell in scale_mux4.CELLS}


def test_cells_are_those_the_script_makes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "scale_mux4.py"), str(tmp_path)], check=True)
    for name in CELLS:
        for suffix in (".sch", ".sym"):
            assert (tmp_path / f"{name}{suffix}").read_text() == (ROOT / "xschem" / f"{name}{suffix}").read_text(), name


def test_ratios_are_those_of_the_driver_pairs():
    assert (CELLS["mux4_pre"].ratio, CELLS["mux4_post"].ratio) == (pytest.approx(0.25), pytest.approx(0.75))


@pytest.mark.parametrize("name", CELLS)
def test_netlists_are_mux4_at_their_ratio(name):
    base = (NETLIST / "mux4.spice").read_text()
    scaled = (NETLIST / f"{name}.spice").read_text()
    assert scale_mux4.differences(base, scaled, CELLS[name]) == []
    added = 6 + (2 if CELLS[name].mim else 0)
    assert len(scale_mux4.devices(scaled)) == len(scale_mux4.devices(base)) + added


def test_post_cell_adds_a_mim_capacitor_on_each_output():
    devices = scale_mux4.devices((NETLIST / "mux4_post.spice").read_text())
    mim = {name: device for name, device in devices.items() if device[0] == "cap_mim_m3_1"}
    assert sorted(device[1][0] for device in mim.values()) == ["out_n", "out_p"]
    assert scale_mux4.mim_capacitance(CELLS["mux4_post"].mim) == pytest.approx(18, abs=0.5)


def test_resistance_with_heads():
    # ngspice on the PDK's tt model at 25 C: 484.55, 1937.59 and 646.13 ohm for L 3, 15.77 and 4.42
    assert scale_mux4.resistance("res_high_po_2p85", 3.0) == pytest.approx(484.55, rel=0.005)
    assert scale_mux4.resistance("res_high_po_2p85", 15.77) / scale_mux4.resistance("res_high_po_2p85", 3.0) == \
        pytest.approx(1937.59 / 484.55, rel=0.001)
    assert scale_mux4.length_for("res_high_po_2p85", 4 * scale_mux4.resistance("res_high_po_2p85", 3.0)) == \
        pytest.approx(15.77, abs=0.005)
    with pytest.raises(scale_mux4.ScaleError, match="heads"):
        scale_mux4.length_for("res_high_po_2p85", 100)


def test_widths_keep_the_fingers_and_the_minimum():
    assert scale_mux4.scaled_width(1.5, 1, 0.25) == (0.42, 1)
    assert scale_mux4.scaled_width(24, 4, 0.25) == (6, 1)
    assert scale_mux4.scaled_width(24, 4, 0.75) == (18, 3)
    assert scale_mux4.scaled_width(18, 3, 0.75) == (13.5, 2)
    assert scale_mux4.scaled_width(6, 2, 0.25) == (1.5, 1)


BASE = """.subckt mux4 a b out_p out_n vdd vss
XM1 out_n a pair vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XMP1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
XR1 out_p vdd vss sky130_fd_pr__res_high_po_2p85 L=3.0 mult=1 m=1
.ends
"""

PRE = """.subckt mux4_pre a b out_p out_n vdd vss
XM1 out_n a pair vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XMP1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.25 nf=1 mult=1 m=1
XR1 out_p vdd vss sky130_fd_pr__res_high_po_2p85 L=15.77 mult=1 m=1
XCM1 out_p vss sky130_fd_pr__cap_mim_m3_1 W=1.35 L=1.35 MF=1 m=1
XCM2 out_n vss sky130_fd_pr__cap_mim_m3_1 W=1.35 L=1.35 MF=1 m=1
CW1 out_p vss 7f m=1
CW2 out_n vss 7f m=1
CW3 ck0_buf vss 3.925f m=1
CW4 ck90_buf vss 3.925f m=1
CW5 ck180_buf vss 3.925f m=1
CW6 ck270_buf vss 3.925f m=1
.ends
"""


def test_known_pre_cell_passes():
    assert scale_mux4.differences(BASE, PRE, CELLS["mux4_pre"]) == []


@pytest.mark.parametrize("old, new, message", [
    ("W=6 nf=1", "W=12 nf=2", "XM1 is W 12"),
    ("W=2.25", "W=3", "XMP1 is W 3"),
    ("L=15.77", "L=7.5", "XR1 is"),
    ("XM1 out_n a pair", "XM1 out_p a pair", "XM1 is nfet_01v8_lvt on"),
    ("CW2 out_n vss 7f m=1\n", "", "devices beyond mux4"),
    ("CW6 ck270_buf vss 3.925f", "CW6 ck270_buf vss 15.7f", "devices beyond mux4"),
    ("XMP1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.25 nf=1 mult=1 m=1\n", "", "XMP1 is missing"),
], ids=["pair_doubled", "buffer_unscaled", "load_halved", "drain_swapped", "wire_missing", "clock_wire_unscaled",
        "device_missing"])
def test_changed_pre_cell_is_caught(old, new, message):
    assert old in PRE
    problems = scale_mux4.differences(BASE, PRE.replace(old, new), CELLS["mux4_pre"])
    assert len(problems) == 1 and problems[0].startswith(message), problems


def test_unknown_element_fails():
    with pytest.raises(scale_mux4.ScaleError, match="unexpected element"):
        scale_mux4.devices(PRE.replace("CW1", "V1"))
