import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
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
xmux_main a b vdd vss mux4
xmux_pre a b vdd vss mux4_pre
xmux_post a b vdd vss mux4_post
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
    assert cells["tx_lane"] == {"block clkbuf": 1, "block mux4": 1, "block mux4_pre": 1, "block mux4_post": 1,
                                "wire load": 1}


@pytest.mark.parametrize("placed", ["mux4 mux4 mux4", "mux4 mux4 mux4_post", "mux4 mux4_pre mux4_pre"])
def test_census_wants_three_multiplexer_cells(placed):
    main, pre, post = placed.split()
    top = TOP.replace("vss mux4\n", f"vss {main}\n").replace("vss mux4_pre", f"vss {pre}")
    top = top.replace("vss mux4_post", f"vss {post}")
    with pytest.raises(lane.BenchError, match="tx_lane places"):
        lane.census(cells_text(), top)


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


def signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_QUAD_PS", raising=False)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def test_skew_step_needs_the_quadrature_error(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    with pytest.raises(lane.BenchError, match="SIGNOFF_QUAD_PS is missing"):
        lane.environment("skew")
    monkeypatch.setenv("SIGNOFF_QUAD_PS", " ")
    with pytest.raises(lane.BenchError, match="SIGNOFF_QUAD_PS is missing"):
        lane.environment("skew")
    monkeypatch.setenv("SIGNOFF_QUAD_PS", "-15")
    assert lane.environment("skew")["quad_ps"] == -15.0


def test_model_and_lane_steps_calibrate_at_quad_zero(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    assert lane.environment("model")["quad_ps"] == 0.0
    assert lane.environment("lane")["quad_ps"] == 0.0


def test_skew_step_refuses_a_garbled_quadrature_error(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_QUAD_PS", "fifteen")
    with pytest.raises(lane.BenchError, match="SIGNOFF_QUAD_PS"):
        lane.environment("skew")


# skew loop output, pad swing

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


# supply ammeters

CELLS = """.subckt inverter a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
.ends
.subckt register d q clk vddl vss
x1 clk d vss vss vddl vddl q sky130_fd_sc_hd__dfxtp_1
.ends
.subckt swapped vss vdd a
XR1 a vdd vss sky130_fd_pr__res_high_po W=1 L=1
.ends
.subckt passive a b vss
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=1
.ends
"""

SYNTHETIC_TOP = """.subckt other a vdd vss
xkeep a b vdd vss inverter
.ends
.subckt tx_lane in out vdd vddl vss
*.PININFO in:I out:O vdd:B vddl:B vss:B
xfirst in mid vdd vss inverter
xreg mid
+ q clk vddl vss register
xlast vss vdd out swapped
CW1 mid vss 5f m=1
.ends
"""


def test_every_instance_gets_its_own_supply_node_and_ammeter():
    text, meters = lane.metered_top(SYNTHETIC_TOP, lane.subcircuit_ports(CELLS))
    assert [(meter.instance, meter.port, meter.net, meter.block) for meter in meters] == [
        ("xfirst", "vdd", "vdd", "first"), ("xreg", "vddl", "vddl", "reg"), ("xlast", "vdd", "vdd", "last")]
    lines = text.splitlines()
    assert "xfirst in mid vdd_xfirst vss inverter" in lines
    assert "+ q clk vddl_xreg vss register" in lines
    assert "xlast vss vdd_xlast out swapped" in lines
    assert "vvdd_xfirst vdd_xfirst vdd 0" in lines
    assert "vvddl_xreg vddl_xreg vddl 0" in lines
    assert "vvdd_xlast vdd_xlast vdd 0" in lines
    assert meters[0].current() == "i(v.xlane.vvdd_xfirst)"


def restored(text, meters):
    """The metered copy with every net put back and the ammeters dropped."""
    for meter in meters:
        text = text.replace(f"\n{meter.source} {meter.node} {meter.net} 0", "")
        text = re.sub(rf"(?<=\s){meter.node}(?=\s)", meter.net, text)
    return text.replace("* supply ammeters of the lane bench\n", "")


def test_other_nets_lines_and_subcircuits_are_untouched():
    text, meters = lane.metered_top(SYNTHETIC_TOP, lane.subcircuit_ports(CELLS))
    assert restored(text, meters) == SYNTHETIC_TOP
    assert "xkeep a b vdd vss inverter" in text.splitlines()
    for meter in meters:
        assert text.split().count(meter.node) == 2


def test_an_instance_without_a_supply_port_fails():
    top = SYNTHETIC_TOP.replace("CW1", "xres mid out vss passive\nCW1")
    with pytest.raises(lane.BenchError, match="xres .* no supply pin"):
        lane.metered_top(top, lane.subcircuit_ports(CELLS))


@pytest.mark.parametrize("original, replacement", [("inverter\nxreg", "other_cell\nxreg"),
                                                   ("in mid vdd vss", "in mid vdd")])
def test_an_unknown_cell_or_a_wrong_pin_count_fails(original, replacement):
    top = SYNTHETIC_TOP.replace(original, replacement)
    with pytest.raises(lane.BenchError, match="xfirst"):
        lane.metered_top(top, lane.subcircuit_ports(CELLS))


def test_a_name_already_in_tx_lane_fails():
    top = SYNTHETIC_TOP.replace("CW1 mid", "CW1 vdd_xfirst")
    with pytest.raises(lane.BenchError, match="vdd_xfirst"):
        lane.metered_top(top, lane.subcircuit_ports(CELLS))


def test_real_tx_lane_has_one_ammeter_per_instance():
    top = lane.ROOT / "build/netlist/tx_lane.spice"
    cells = sorted((lane.ROOT / "build/netlist").glob("*.spice"))
    if not top.exists() or len(cells) < len(lane.LEAF_CELLS):
        pytest.fail("build/netlist is missing or incomplete: run make netlist first")
    ports = lane.subcircuit_ports("".join(path.read_text() for path in cells if path != top))
    top_text = top.read_text()
    text, meters = lane.metered_top(top_text, ports)

    assert [meter.instance for meter in meters] == [
        "xoutreg", "xclk", "xdiv2", "xser16to8", "xser8to4", "xretimer", "xmux_main", "xmux_pre", "xmux_post",
        "xbias", "xdriver", "xpadp", "xpadn"]
    assert {meter.block for meter in meters} == {
        "outreg", "clk", "div2", "ser16to8", "ser8to4", "retimer", "mux_main", "mux_pre", "mux_post", "bias",
        "driver", "pads"}
    assert [meter.net for meter in meters if meter.block == "outreg"] == ["vddl"]
    assert all(meter.net == "vdd" for meter in meters if meter.block != "outreg")

    # each pin on a node of its own, and nothing else moved
    for meter in meters:
        assert text.split().count(meter.node) == 2
    assert restored(text, meters) == top_text

    # the census still reads tx_lane itself and refuses the copy
    lane.census(cells_text(), top_text)
    with pytest.raises(lane.BenchError, match="ideal element"):
        lane.census(cells_text(), text)


def meter_data(currents):
    t = np.linspace(0, 50e-9, 501)
    data = {"time": t}
    for source, amperes in currents.items():
        data[f"i(v.xlane.{source})"] = np.full_like(t, -amperes)
    return t, data


def test_block_energies_and_the_sum_on_vdd():
    meters = [lane.Ammeter("xclk", "vdd", "vdd"), lane.Ammeter("xpadp", "vdd", "vdd"),
              lane.Ammeter("xpadn", "vdd", "vdd"), lane.Ammeter("xoutreg", "vddl", "vddl")]
    # 1 mA at 1.8 V and 4 Gb/s is 0.45 pJ/bit; a pad that hands back charge counts negative
    t, data = meter_data({"vvdd_xclk": 4e-3, "vvdd_xpadp": 1e-3, "vvdd_xpadn": -0.5e-3, "vvddl_xoutreg": 2e-3})
    energies, on_vdd = lane.block_energies(t, data, 1.8, (10e-9, 40e-9), meters)
    assert energies["clk"] == pytest.approx(1.8e-12)
    assert energies["pads"] == pytest.approx(0.225e-12)
    assert energies["outreg"] == pytest.approx(0.9e-12)
    assert on_vdd == pytest.approx(2.025e-12)

    del data["i(v.xlane.vvdd_xpadn)"]
    with pytest.raises(lane.BenchError, match="vvdd_xpadn"):
        lane.block_energies(t, data, 1.8, (10e-9, 40e-9), meters)


def test_the_sum_on_vdd_must_match_the_total():
    # clk 1.8, driver 2.7, pads 0.225 pJ/bit: 4.725 in all
    meters = [lane.Ammeter("xclk", "vdd", "vdd"), lane.Ammeter("xdriver", "vdd", "vdd"),
              lane.Ammeter("xpadp", "vdd", "vdd")]
    t, data = meter_data({"vvdd_xclk": 4e-3, "vvdd_xdriver": 6e-3, "vvdd_xpadp": 0.5e-3})
    total = lane.measure.energy_per_bit(t, -np.full_like(t, 10.5e-3), 1.8, 10e-9, 40e-9, 4e9)
    assert total == pytest.approx(4.725e-12)

    _, on_vdd = lane.block_energies(t, data, 1.8, (10e-9, 40e-9), meters)
    lane.check_block_sum(total, on_vdd)
    lane.check_block_sum(total, on_vdd * 1.004)

    # without the pads the blocks come to 4.5 pJ/bit, 4.8 % short
    _, on_vdd = lane.block_energies(t, data, 1.8, (10e-9, 40e-9), meters[:2])
    assert on_vdd == pytest.approx(4.5e-12)
    with pytest.raises(lane.BenchError, match="4.500 pJ/bit but vvdd gives 4.725"):
        lane.check_block_sum(total, on_vdd)
    with pytest.raises(lane.BenchError):
        lane.check_block_sum(total, total * 1.006)


def test_netlist_source_names_the_extracted_multiplexer():
    extracted = ".subckt mux4 a b vss\nXM1 a b vss vss nfet\nCw1 a vss 1f\n.ends\n.subckt driver a\n.ends\n"
    drawn_elsewhere = ".subckt mux4 a b vss\nXM1 a b vss vss nfet\n.ends\n.subckt driver a\nCw1 a 0 1f\n.ends\n"
    assert lane.netlist_source(extracted) == "schematic, mux4 extracted"
    assert lane.netlist_source(drawn_elsewhere) == "schematic"
    assert lane.netlist_source("") == "schematic"


def test_model_found_file_holds_codes_offsets_eye_and_step_files(tmp_path):
    import json
    from types import SimpleNamespace

    eye = SimpleNamespace(centre=1.2345e-9, jitter=2e-12, noise=1e-3, target=1e-12)
    offsets = np.array([[1.5, -0.5], [-2.0, 2.5], [0.5, -1.5], [-1.0, 0.5]]) * 1e-12
    records = {tap: {"file": f"clock/{tap}_step.raw", "step_time_ns": 3.25} for tap in ("main", "post", "pre")}
    found = {"training": SimpleNamespace(pre=1, post=31, eye=eye), "calibration": {"loop": {"code": 30}},
             "offsets": offsets, "step_records": records}
    lane.write_found(tmp_path / "model_found.json", found, "ss_105C_1v71", "schematic, mux4 extracted")

    written = json.loads((tmp_path / "model_found.json").read_text())
    assert (written["corner"], written["netlist"]) == ("ss_105C_1v71", "schematic, mux4 extracted")
    assert (written["trim_code"], written["pre_code"], written["post_code"]) == (30, 1, 31)
    assert written["edge_offsets_ps"]["rising"] == pytest.approx([1.5, -2.0, 0.5, -1.0])
    assert written["edge_offsets_ps"]["falling"] == pytest.approx([-0.5, 2.5, -1.5, 0.5])
    assert written["eye"] == pytest.approx({"centre_ps": 1234.5, "jitter_ps_rms": 2.0, "noise_mv_rms": 1.0,
                                            "target_rate": 1e-12})
    assert written["steps"]["pre"] == {"file": "clock/pre_step.raw", "step_time_ns": 3.25}


def model_found(spacing):
    from types import SimpleNamespace

    eye = SimpleNamespace(width_ui=0.6346, height=0.1009)
    found = {"training": SimpleNamespace(pre=7, post=31, eye=eye), "calibration": {"loop": {"code": 31}}}
    if spacing is not None:
        found["tap_spacing"] = spacing
    return found


def test_model_figures_print_the_tap_spacing(capsys):
    lane.print_model(model_found({"pre": -2.09, "post": 1.96}))
    printed = capsys.readouterr().out
    assert "tap_spacing_pre_ps = -2.09\n" in printed
    assert "tap_spacing_post_ps = 1.96\n" in printed


def test_model_figures_need_the_tap_spacing():
    with pytest.raises(KeyError):
        lane.print_model(model_found(None))


# Lane deck and its include

def setup_env(tmp_path, header=".temp 105\n.param vdd=1.71\n"):
    (tmp_path / "header.spice").write_text(header)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_CORNER": "ss_105C_1v71"}


def test_the_include_holds_corner_cells_top_codes_and_stop(tmp_path):
    if not (lane.ROOT / "build/rtl/lane_cosim.vvp").exists():
        pytest.fail("build/rtl/lane_cosim.vvp is missing: run make all first")
    codes = {"pre": 3, "post": 28, "trim90": 29, "trim270": 35}
    meters = [lane.Ammeter("xclk", "vdd", "vdd"), lane.Ammeter("xoutreg", "vddl", "vddl")]
    lane.write_setup(setup_env(tmp_path), tmp_path, codes, 82.75e-9, tmp_path / "metered.spice", meters)
    lines = (tmp_path / lane.SETUP).read_text().splitlines()

    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                        str(tmp_path / "metered.spice"), str(lane.ROOT / "build/channel/channel.spice")]
    logic = [line for line in lines if "d_cosim" in line]
    assert len(logic) == 1
    assert f'"+pre=3" "+post=28" "+trim90=29" "+trim270=35" "+bias_settle={lane.BIAS_SETTLE_CYCLES}"' in logic[0]
    assert "i(v.xlane.vvdd_xclk) i(v.xlane.vvddl_xoutreg)" in " ".join(lines)
    tran = [line.split() for line in lines if line.startswith(".tran")]
    assert len(tran) == 1
    assert float(tran[0][2]) == pytest.approx(82.75e-9)
    assert float(tran[0][4]) == pytest.approx(lane.MAX_STEP)

    assert '"+rate=4"' in logic[0]
    assert lane.OP_METHODS["direct"] in lines

    lane.write_setup(setup_env(tmp_path), tmp_path, codes, 82.75e-9, tmp_path / "plain.spice", [])
    assert ".save" not in (tmp_path / lane.SETUP).read_text()


def test_the_include_carries_the_rate_and_the_operating_point_method(tmp_path):
    if not (lane.ROOT / "build/rtl/lane_cosim.vvp").exists():
        pytest.fail("build/rtl/lane_cosim.vvp is missing: run make all first")
    codes = {"pre": 3, "post": 28, "trim90": 29, "trim270": 35}
    lane.write_setup(setup_env(tmp_path), tmp_path, codes, 80e-9, tmp_path / "top.spice", [], "gmin", 2)
    lines = (tmp_path / lane.SETUP).read_text().splitlines()
    assert '"+rate=2"' in [line for line in lines if "d_cosim" in line][0]
    assert [line for line in lines if line.startswith(".option")] == [".option klu rshunt=1e10"]
    assert lane.OP_METHODS["direct"] == ".option klu itl1=400 rshunt=1e10"
    with pytest.raises(lane.BenchError, match="operating-point method"):
        lane.write_setup(setup_env(tmp_path), tmp_path, codes, 80e-9, tmp_path / "top.spice", [], "newton")
    with pytest.raises(lane.BenchError, match="not 3"):
        lane.write_setup(setup_env(tmp_path), tmp_path, codes, 80e-9, tmp_path / "top.spice", [], "direct", 3)


def test_the_deck_leaves_the_operating_point_to_the_setup():
    assert not [line for line in deck_lines() if line.lower().startswith(".option")]


def test_a_header_without_vdd_fails(tmp_path):
    if not (lane.ROOT / "build/rtl/lane_cosim.vvp").exists():
        pytest.fail("build/rtl/lane_cosim.vvp is missing: run make all first")
    codes = {"pre": 1, "post": 31, "trim90": 31, "trim270": 31}
    with pytest.raises(lane.BenchError, match="no vdd parameter"):
        lane.write_setup(setup_env(tmp_path, ".temp 105\n"), tmp_path, codes, 80e-9, tmp_path / "top.spice", [])


@pytest.mark.parametrize("bus, value", [("pre", 16), ("post", 32), ("trim90", 64), ("trim270", -1)])
def test_a_code_out_of_range_fails(tmp_path, bus, value):
    if not (lane.ROOT / "build/rtl/lane_cosim.vvp").exists():
        pytest.fail("build/rtl/lane_cosim.vvp is missing: run make all first")
    codes = {"pre": 1, "post": 31, "trim90": 31, "trim270": 31, bus: value}
    with pytest.raises(lane.BenchError, match=f"{bus} code"):
        lane.write_setup(setup_env(tmp_path), tmp_path, codes, 80e-9, tmp_path / "top.spice", [])


def deck_lines():
    text = (lane.BENCH / "lane.sp").read_text()
    return [line for line, _ in lane.logical_lines(text)]


def test_the_deck_takes_its_setup_and_drives_en_from_the_logic():
    lines = deck_lines()
    assert ".include lane_setup.spice" in lines
    assert lane.SETUP == "lane_setup.spice"
    lane_line = [line for line in lines if line.startswith("xlane ")][0].split()
    assert lane_line[-1] == "tx_lane"
    assert lane_line[1 + 16 + 6] == "iref" and lane_line[1 + 16 + 7] == "bias_en"
    assert not [line for line in lines if line.split()[:1] and line.split()[0].lower() == "ven"]
    bridge = [line for line in lines if line.startswith("abridge_out")][0]
    outputs = bridge[bridge.rindex("[") + 1:bridge.rindex("]")].split()
    assert "bias_en" in outputs
    assert "en" not in outputs


def test_the_deck_saves_what_the_bench_reads():
    saved = " ".join(line for line in deck_lines() if line.startswith(".save"))
    for node in ["farp", "farn", "padp", "padn", "ckld", "data_take", "bias_en", "xlane.ck500", '"xlane.hw[15]"',
                 '"xlane.post_n[3]"', "xlane.xretimer.l90_0", "trim270_0", "i(vvdd)"]:
        assert node in saved.split()
    for device in lane.BIAS_TAILS.values():
        assert f"@m.xlane.xbias.{device}.msky130_fd_pr__nfet_01v8[id]" in saved.split()


def test_the_reset_release_in_the_deck_matches_the_bench():
    reset = [line for line in deck_lines() if line.startswith("vrst ")][0]
    times = re.findall(r"(\d+(?:\.\d+)?)n", reset)
    assert (float(times[0]) + float(times[1])) / 2 * 1e-9 == pytest.approx(lane.RESET_RELEASE)


# Bias settling

def exponential_settling(tau, width=lane.SETTLE_AVERAGE):
    # 1 % of final at tau ln 100, plus the lag of the running mean
    return tau * np.log(100) + tau * np.log((np.exp(width / tau) - 1) / (width / tau))


def test_settling_of_an_exponential():
    t = np.linspace(0, 200e-9, 40001)
    start, tau = 10e-9, 5e-9
    current = np.where(t < start, 0.0, 2e-3 * (1 - np.exp(-(t - start) / tau)))
    assert lane.settling_time(t, current, start) == pytest.approx(exponential_settling(tau), abs=0.1e-9)
    slower = np.where(t < start, 0.0, 2e-3 * (1 - np.exp(-(t - start) / (2 * tau))))
    assert lane.settling_time(t, slower, start) == pytest.approx(exponential_settling(2 * tau), abs=0.1e-9)


def test_settling_ignores_the_clock_ripple_and_sees_a_sign():
    t = np.linspace(0, 100e-9, 40001)
    start, tau = 10e-9, 4e-9
    ripple = 0.05 * np.sin(2 * np.pi * t / 1e-9)
    rising = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau)) + ripple
    falling = -rising
    expected = exponential_settling(tau)
    assert lane.settling_time(t, rising, start) == pytest.approx(expected, abs=0.15e-9)
    assert lane.settling_time(t, falling, start) == pytest.approx(expected, abs=0.15e-9)


def test_settling_fails_when_still_moving_or_garbled():
    t = np.linspace(0, 100e-9, 2001)
    ramp = t / 100e-9
    with pytest.raises(lane.NotSettled, match="still moving"):
        lane.settling_time(t, ramp, 10e-9)
    with pytest.raises(lane.BenchError, match="no room"):
        lane.settling_time(t, np.ones_like(t), 99e-9)
    with pytest.raises(lane.BenchError, match="not finite"):
        lane.settling_time(t, np.full_like(t, np.nan), 10e-9)
    with pytest.raises(lane.BenchError, match="misshapen"):
        lane.settling_time(t, np.ones(5), 10e-9)
    with pytest.raises(lane.BenchError, match="not in the raw file"):
        lane.tail_current({"time": t}, "main")


# Runs of the skew step: a loaded code that repeats a run already made is not run again

def fake_skew_env(monkeypatch, tmp_path, before_ps, far_ps, loaded):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"
                               for cell in lane.LEAF_CELLS))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt_25C_1v80",
           "vdd": 1.8, "quad_ps": 15.0, "sample": 0}
    runs = []

    def clock_run(env, folder, tag, cpu, pattern="alternating", trim=32, quad_ps=0.0, **options):
        runs.append((pattern, trim))
        t = np.linspace(0, 8e-9, 801)
        w2_w1 = {32: before_ps, 0: far_ps, 63: far_ps}.get(trim, 0.25)
        return {"pattern": pattern, "trim": trim, "w2_w1_ps": w2_w1, "t": t, "pad": 0.3 * np.sin(2e10 * t),
                "step_time": 5.25e-9}

    figures = {"gain_mv_per_ps": 0.6, "offset_mv": 0.0, "noise_mv": 0.1, "tau_ns": 100.0}
    monkeypatch.setattr(lane, "clock_run", clock_run)
    monkeypatch.setattr(lane, "detector_run", lambda env, folder, cpu: figures)
    monkeypatch.setattr(lane, "skew_loop", lambda folder, table: {"c1": loaded, "c2": loaded, "code": loaded,
                                                                  "flag": 0, "timeout": 0, "decisions": 12})
    return env, runs


@pytest.mark.parametrize("before_ps, far_ps, far_code", [(-35.0, 55.0, 0), (30.0, -60.0, 63)])
def test_skew_reuses_the_run_at_a_repeated_code(monkeypatch, tmp_path, capsys, before_ps, far_ps, far_code):
    for loaded, expected in ((32, before_ps), (far_code, far_ps)):
        env, runs = fake_skew_env(monkeypatch, tmp_path, before_ps, far_ps, loaded)
        calibration = lane.skew(env, lane.CpuLog())
        assert runs == [("alternating", 32), ("alternating", far_code)]
        assert calibration["after"]["w2_w1_ps"] == expected
        assert f"alternating_{loaded}: the same deck as the run above" in capsys.readouterr().out


def test_skew_runs_a_new_code_once(monkeypatch, tmp_path):
    env, runs = fake_skew_env(monkeypatch, tmp_path, -35.0, 55.0, 19)
    calibration = lane.skew(env, lane.CpuLog())
    assert runs == [("alternating", 32), ("alternating", 0), ("alternating", 19)]
    assert calibration["after"]["w2_w1_ps"] == 0.25


# Timing, rate and preamble

def test_lane_timing_at_both_rates():
    four = lane.lane_timing(4, 16)
    assert four["launch"] == pytest.approx(40e-9)
    assert four["sent_count"] == 144
    assert four["stop"] == pytest.approx(40e-9 + 6.5e-9 + 145 * 250e-12)
    assert four["take"] == four["launch"]
    two = lane.lane_timing(2, 8)
    # the first 2 Gb/s word is taken two edges later, the held path launches it one edge after
    # the take, and each bit lasts two UI
    assert two["take"] == pytest.approx(48e-9)
    assert two["launch"] == pytest.approx(52e-9)
    assert two["bit_time"] == pytest.approx(500e-12)
    assert two["search"][0] - two["launch"] == pytest.approx(4.5e-9 + 125e-12)
    assert two["stop"] == pytest.approx(52e-9 + 6.5e-9 + 125e-12 + 137 * 500e-12)


def test_lane_rate_from_the_environment(monkeypatch):
    monkeypatch.delenv("SPINDLE_LANE_RATE", raising=False)
    assert lane.lane_rate() == 4
    monkeypatch.setenv("SPINDLE_LANE_RATE", "2")
    assert lane.lane_rate() == 2
    for bad in ("3", "two", ""):
        monkeypatch.setenv("SPINDLE_LANE_RATE", bad)
        with pytest.raises(lane.BenchError, match="SPINDLE_LANE_RATE"):
            lane.lane_rate()


def test_idle_and_half_words():
    assert lane.half_word(lane.idle_bits(16)) == lane.IDLE_WORD == 0x5555
    assert list(lane.idle_bits(4)) == [1, 0, 1, 0]
    assert lane.half_word(lane.prbs7(16)) == 0x207F
    assert lane.half_word([0] * 15 + [1]) == 0x8000


def test_needed_preamble_is_the_last_bit_outside_plus_one():
    residual = np.array([0.2, -0.05, 0.012, -0.011, 0.009, 0.002, -0.0095, 0.001])
    assert lane.needed_preamble(residual) == 4
    assert lane.needed_preamble(residual[::-1]) == 8
    assert lane.needed_preamble(np.zeros(5)) == 0
    assert lane.needed_preamble(residual, limit=0.1) == 1


def test_pre_data_residual_of_a_held_level():
    import link

    # a pad held at +0.1 V up to the cut and at zero after it: just after the cut the far end
    # still carries the DC level, and 30 ns later the skin loss's tail still holds 13 % of it
    t = np.arange(0, 60e-9, 1e-12)
    pad = np.full_like(t, 0.1)
    gain, _ = link.far_impulse()
    residual = lane.pre_data_residual(t, pad, 20e-9, [19e-9, 20e-9 + 100e-12, 50e-9], 0.05)
    assert residual[0] == pytest.approx(0.1 * gain / 0.05, rel=1e-3)
    assert residual[1] == pytest.approx(0.1 * gain / 0.05, rel=0.02)
    assert 0.05 * residual[0] < residual[2] < 0.2 * residual[0]
    flipped = lane.pre_data_residual(t, -pad, 20e-9, [19e-9], 0.05)
    assert flipped[0] == pytest.approx(-residual[0])
    with pytest.raises(lane.BenchError, match="cursor"):
        lane.pre_data_residual(t, pad, 20e-9, [19e-9], 0.0)


def test_pre_data_residual_of_a_long_run_starts_where_the_pad_holds():
    import link

    # a 150 ns run: the record starts about 20 ns in, which is right while the pad is still flat,
    # and gives what the whole record gives on a shorter run
    t = np.arange(0, 150e-9, 1e-12)
    pad = np.where(t > 30e-9, 0.1, 0.0)
    gain, _ = link.far_impulse()
    residual = lane.pre_data_residual(t, pad, 60e-9, [59e-9, 149e-9], 0.05)
    assert 0.8 * 0.1 * gain / 0.05 < residual[0] < 0.1 * gain / 0.05
    assert 0 < residual[1] < 0.2 * residual[0]
    short = lane.pre_data_residual(t[t < 100e-9], pad[t < 100e-9], 60e-9, [59e-9], 0.05)
    assert residual[0] == pytest.approx(short[0], rel=1e-6)
    with pytest.raises(lane.BenchError, match="pad moves before"):
        lane.pre_data_residual(t, np.where(t > 10e-9, 0.1, 0.0), 60e-9, [149e-9], 0.05)


def start_results(gmin_height=0.1380, preamble_height=0.1381, preamble_latency=17.710):
    figures = {"lane": (0.1382, 0.809, 17.710), "gmin": (gmin_height, 0.8085, 17.712),
               "preamble": (preamble_height, 0.810, preamble_latency)}
    return {name: {"eye": {"height_at_centre": height, "width_ui": width}, "latency": latency, "errors": 0}
            for name, (height, width, latency) in figures.items()}


START_RUNS = {"lane": (600.0, []), "gmin": (640.0, ["Note: Starting dynamic gmin stepping",
                                                    "Note: Dynamic gmin stepping completed"]),
              "preamble": (700.0, [])}


def test_start_check_passes_close_eyes(capsys):
    lane.start_figures(start_results(), START_RUNS)
    printed = capsys.readouterr().out
    assert "start_gmin_eye_height_diff_pct = 0.145" in printed
    assert "start_preamble_latency_ui = 17.710" in printed


@pytest.mark.parametrize("changes, message", [({"gmin_height": 0.1360}, "gmin run's eye height"),
                                              ({"preamble_height": 0.1400}, "preamble run's eye height"),
                                              ({"preamble_latency": 17.72}, "latency moved")])
def test_start_check_fails_eyes_apart_or_a_moved_latency(changes, message):
    with pytest.raises(lane.BenchError, match=message):
        lane.start_figures(start_results(**changes), START_RUNS)


def test_start_check_needs_two_different_methods():
    with pytest.raises(lane.BenchError, match="gmin run"):
        lane.start_figures(start_results(), {**START_RUNS, "gmin": (600.0, [])})
    with pytest.raises(lane.BenchError, match="direct run"):
        lane.start_figures(start_results(), {**START_RUNS, "lane": START_RUNS["gmin"]})


def test_far_end_gap_of_a_step_run_stops_the_bench():
    lane.check_far_end("main", 0.0019)
    lane.check_far_end("pre", 0.019)
    with pytest.raises(lane.BenchError, match="pre step's far end misses the model's from its pad by 40.23 %"):
        lane.check_far_end("pre", 0.4023)
    with pytest.raises(lane.BenchError, match="post step"):
        lane.check_far_end("post", 0.021)
    with pytest.raises(lane.BenchError):
        lane.check_far_end("main", float("nan"))
