"""Known-answer tests of the mux4 bench's post-processing on synthetic waveforms."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "mux4_figures.py"

PS = 1e-12
NS = 1e-9
VDD = 1.8
RAMP = 83.3 * PS
STOP = 13.4 * NS
SWING = 0.85
RUN_SWING = 1.0
TAIL = 2e-3
TAIL_NODE = 0.35
VDSAT_VALUE = 0.2
# dips last 40 ps from 100 ps after every pin edge
DIP_WIDTH = 40 * PS
DIP_AFTER = 100 * PS
RUNS_FROM = 9 * NS
VDSAT = "v(vdsat_main)"
PHASES = ("ck0", "ck90", "ck180", "ck270")
GATES = tuple(f"v(xdut.{phase}_buf)" for phase in PHASES)
NAMES = ("v(vdd)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(out_p)", "v(out_n)", "i(vtail)",
         "v(tail_main)", VDSAT) + GATES


def clock(t, phase):
    """Pin waveform of a phase as bench/mux4.sp drives it, rising at 0.25 ns + phase * 0.25 ns mod 1 ns."""
    rise = 0.25 * NS * (phase + 1)
    position = np.mod(t - rise + RAMP / 2, NS)
    up = np.clip(position / RAMP, 0, 1)
    down = np.clip((position - 0.5 * NS) / RAMP, 0, 1)
    return VDD * (up - down)


def dips(t, depths):
    """Triangles of unit height at every handoff, scaled by depths[0] before RUNS_FROM and depths[1] after."""
    centres = np.arange(0.25 * NS + DIP_AFTER, STOP, 0.25 * NS)
    shape = np.zeros(t.size)
    for centre in centres:
        shape = np.maximum(shape, 1 - np.abs(t - centre) / (DIP_WIDTH / 2))
    return shape * np.where(t < RUNS_FROM, depths[0], depths[1])


def gate(t, phase, rise_ps, fall_ps):
    """Buffered switch gate: the pin's rising edges later by rise_ps and its falling edges by fall_ps."""
    times, levels = [0.0], [float(clock(np.array([0.0]), phase)[0])]
    for cycle in range(-1, 15):
        up = 0.25 * NS * (phase + 1) + cycle * NS + rise_ps * PS
        down = 0.25 * NS * (phase + 1) + cycle * NS + 0.5 * NS + fall_ps * PS
        for edge, before, after in ((up, 0.0, VDD), (down, VDD, 0.0)):
            if edge - RAMP / 2 > times[-1]:
                times += [edge - RAMP / 2, edge + RAMP / 2]
                levels += [before, after]
    return np.interp(t, times, levels)


def waves(delays_ps, skip=(), glitch=None, tail_dips=(0.0, 0.0), node_dips=(0.0, 0.0), cm_dip=0.0,
          run_swings=(RUN_SWING, RUN_SWING), gate_ps=(120, 140)):
    """Output crossings at each opening edge plus its branch's delay, 1010 on B0 to B3, then runs.

    skip drops the crossings at the given (cycle, branch) by holding the level through them.
    glitch = (start, stop, level) forces the differential output to a level for a while.
    From cycle 9 the output holds ones for two cycles, zeros for two, then ones, with run_swings
    as the peak-to-peak of out_p and out_n.
    """
    t = np.arange(0, STOP + 0.5 * PS, 0.5 * PS)
    times, levels = [0.0], [-1.0]
    for cycle in range(9):
        for branch in range(4):
            edge = 0.25 * NS * (branch + 1) + cycle * NS + delays_ps[branch] * PS
            if (cycle, branch) in skip:
                continue
            level = 1.0 if branch % 2 == 0 else -1.0
            times += [edge - 20 * PS, edge + 20 * PS]
            levels += [-level, level]
    vdiff = SWING * np.interp(t, times, levels)
    if glitch:
        start, stop, level = glitch
        vdiff = np.where((t > start) & (t < stop), level * SWING, vdiff)

    # runs: rising into cycle 9, falling into 11, rising into 13
    run_times, run_levels = [0.0], [-1.0]
    for cycle, level in ((9, 1.0), (11, -1.0), (13, 1.0)):
        edge = 0.25 * NS + cycle * NS + delays_ps[0] * PS
        run_times += [edge - 20 * PS, edge + 20 * PS]
        run_levels += [-level, level]
    run = np.interp(t, run_times, run_levels)
    in_runs = t >= 9.25 * NS + delays_ps[0] * PS - 20 * PS

    common = VDD - SWING + cm_dip * dips(t, (1.0, 1.0))
    out_p = np.where(in_runs, VDD - SWING + run_swings[0] / 2 * run, VDD - SWING + vdiff / 2) + common - (VDD - SWING)
    out_n = np.where(in_runs, VDD - SWING - run_swings[1] / 2 * run, VDD - SWING - vdiff / 2) + common - (VDD - SWING)
    data = {
        "time": t,
        "v(vdd)": np.full(t.size, VDD),
        "v(out_p)": out_p,
        "v(out_n)": out_n,
        "i(vtail)": TAIL * (1 - dips(t, tail_dips)),
        "v(tail_main)": TAIL_NODE - dips(t, node_dips),
        VDSAT: np.full(t.size, VDSAT_VALUE),
    }
    for phase, name in enumerate(PHASES):
        data[f"v({name})"] = clock(t, phase)
        data[GATES[phase]] = gate(t, phase, *gate_ps)
    return data


def write_raw(path, data, names=NAMES):
    names = ["time", *names]
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data['time'].size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
               for index, name in enumerate(names)]
    table = np.column_stack([data[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def measured(tmp_path, data):
    write_raw(tmp_path / "mux4.raw", data)
    code, figures, errors = run(tmp_path)
    assert code == 0, errors
    return figures


# known answers

@pytest.mark.parametrize("delays, expected", [
    ((160, 158, 160, 158), 4.0),
    ((160, 162, 160, 162), -4.0),
    ((170, 170, 170, 170), 0.0),
])
def test_w2_w1(tmp_path, delays, expected):
    figures = measured(tmp_path, waves(delays))
    assert figures["w2_w1_ps"] == pytest.approx(expected, abs=0.01)
    for branch, delay in enumerate(delays):
        assert figures[f"delay_b{branch}_ps"] == pytest.approx(delay, abs=0.01)


def test_unequal_branches(tmp_path):
    # W0 = 245, W1 = 257, W2 = 250, W3 = 248 ps
    figures = measured(tmp_path, waves((150, 145, 157, 157)))
    assert figures["w2_w1_ps"] == pytest.approx((257 + 248 - 245 - 250) / 2, abs=0.01)


def test_swing_and_tail(tmp_path):
    figures = measured(tmp_path, waves((170, 170, 170, 170)))
    assert figures["swing_se_v"] == pytest.approx(SWING, abs=1e-6)
    assert figures["tail_ma"] == pytest.approx(TAIL * 1e3, abs=1e-6)


def test_settling_glitch_ignored(tmp_path):
    figures = measured(tmp_path, waves((160, 158, 160, 158), glitch=(2.05 * NS, 2.1 * NS, -1)))
    assert figures["w2_w1_ps"] == pytest.approx(4.0, abs=0.01)


def expected_dip(depth):
    mean = 1 - depth * DIP_WIDTH / (2 * 0.25 * NS)
    return 100 * (1 - (1 - depth) / mean)


@pytest.mark.parametrize("depths", [(0.3, 0.1), (0.1, 0.3), (0.0, 0.12)])
def test_tail_dip(tmp_path, depths):
    figures = measured(tmp_path, waves((170, 170, 170, 170), tail_dips=depths))
    assert figures["tail_dip_pct"] == pytest.approx(expected_dip(max(depths)), abs=0.01)
    assert figures["cm_dip_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("node_dips", [(0.08, 0.02), (0.02, 0.08)])
def test_tail_headroom(tmp_path, node_dips):
    figures = measured(tmp_path, waves((170, 170, 170, 170), node_dips=node_dips))
    assert figures["tail_headroom_v"] == pytest.approx(TAIL_NODE - max(node_dips) - VDSAT_VALUE, abs=1e-6)


def test_common_mode_dip(tmp_path):
    # both outputs rise by 0.2 V at each handoff, so 2 vdd - out_p - out_n falls by 0.4 V from 2 SWING
    figures = measured(tmp_path, waves((170, 170, 170, 170), cm_dip=0.2))
    level = 2 * SWING
    mean = level - 0.4 * DIP_WIDTH / (2 * 0.25 * NS)
    assert figures["cm_dip_pct"] == pytest.approx(100 * (1 - (level - 0.4) / mean), abs=0.01)
    assert figures["tail_dip_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("run_swings", [(1.0, 0.8), (0.8, 1.0), (0.9, 0.9)])
def test_static_swing(tmp_path, run_swings):
    figures = measured(tmp_path, waves((170, 170, 170, 170), run_swings=run_swings))
    assert figures["static_swing_se_v"] == pytest.approx(min(run_swings), abs=1e-6)
    assert figures["swing_se_v"] == pytest.approx(SWING, abs=1e-6)


@pytest.mark.parametrize("gate_ps", [(120, 140), (140, 120)])
def test_gate_delays(tmp_path, gate_ps):
    figures = measured(tmp_path, waves((170, 170, 170, 170), gate_ps=gate_ps))
    assert figures["gate_rise_ps"] == pytest.approx(gate_ps[0], abs=0.05)
    assert figures["gate_fall_ps"] == pytest.approx(gate_ps[1], abs=0.05)


# failures print no figure

def failed(tmp_path, data):
    write_raw(tmp_path / "mux4.raw", data)
    code, figures, errors = run(tmp_path)
    assert code != 0
    assert not figures
    return errors


def test_missing_crossing(tmp_path):
    assert "B1 window" in failed(tmp_path, waves((160, 158, 160, 158), skip={(6, 1), (6, 2)}))


def test_glitch_in_window(tmp_path):
    assert "3 output crossings" in failed(tmp_path, waves((160, 158, 160, 158), glitch=(5.7 * NS, 5.72 * NS, 1)))


def test_inverted_output(tmp_path):
    data = waves((160, 158, 160, 158))
    data["v(out_p)"], data["v(out_n)"] = data["v(out_n)"], data["v(out_p)"]
    assert "wrong way" in failed(tmp_path, data)


def test_delay_beyond_window(tmp_path):
    assert "wrong way" in failed(tmp_path, waves((340, 340, 340, 340)))


def test_short_run(tmp_path):
    data = waves((160, 158, 160, 158))
    kept = data["time"] < 8.4 * NS
    assert "ends before" in failed(tmp_path, {name: values[kept] for name, values in data.items()})


def test_missing_file(tmp_path):
    code, figures, errors = run(tmp_path)
    assert code != 0 and not figures
    assert "no ngspice raw file" in errors


@pytest.mark.parametrize("cut", [0, 100, -8])
def test_garbled_file(tmp_path, cut):
    write_raw(tmp_path / "mux4.raw", waves((160, 158, 160, 158)))
    content = (tmp_path / "mux4.raw").read_bytes()
    (tmp_path / "mux4.raw").write_bytes(b"not a raw file\n" if cut == 0 else content[:cut])
    code, figures, errors = run(tmp_path)
    assert code != 0 and not figures
    assert errors.startswith("error:")


def test_missing_vector(tmp_path):
    write_raw(tmp_path / "mux4.raw", waves((160, 158, 160, 158)))
    raw = (tmp_path / "mux4.raw").read_bytes().replace(b"i(vtail)", b"i(vxxxx)")
    (tmp_path / "mux4.raw").write_bytes(raw)
    code, figures, errors = run(tmp_path)
    assert code != 0 and not figures
    assert "i(vtail)" in errors


@pytest.mark.parametrize("name", ["v(tail_main)", VDSAT, "v(xdut.ck90_buf)", "v(xdut.ck270_buf)"])
def test_missing_new_vector(tmp_path, name):
    data = waves((160, 158, 160, 158))
    del data[name]
    names = [entry for entry in NAMES if entry != name]
    write_raw(tmp_path / "mux4.raw", data, names)
    code, figures, errors = run(tmp_path)
    assert code != 0 and not figures
    assert name in errors


def test_gate_without_edges(tmp_path):
    data = waves((160, 158, 160, 158))
    data["v(xdut.ck180_buf)"] = np.full(data["time"].size, VDD)
    assert "ck180_buf" in failed(tmp_path, data)


def test_runs_missing(tmp_path):
    data = waves((160, 158, 160, 158))
    kept = data["time"] < 12.0 * NS
    assert "CK0 rising edges after 9 ns" in failed(tmp_path, {name: values[kept] for name, values in data.items()})


def test_tail_without_current(tmp_path):
    data = waves((160, 158, 160, 158))
    data["i(vtail)"] = -data["i(vtail)"]
    assert "no current" in failed(tmp_path, data)


# the bench's copy of the bias block's main leg

LEG = ("MR6", "MN6", "MN7", "MP4", "MP5", "MN8", "MN9", "MN10", "MN11")


def leg_devices(text, prefix):
    joined = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in joined.splitlines():
        match = re.match(rf"^{prefix}(M[NPR]\d+) (?:\S+ ){{4}}(\S+) L=(\S+) W=(\S+) nf=(\S+) .*?mult=(\d+)", line,
                         re.IGNORECASE)
        if match:
            name, model, length, width, fingers, mult = match.groups()
            devices[name.upper()] = (model, float(length), float(width), int(fingers), int(mult))
    return devices


def test_bench_tail_leg_matches_the_bias_netlist():
    bias = ROOT / "build" / "netlist" / "bias.spice"
    assert bias.exists(), "make netlist first"
    block = leg_devices(bias.read_text(), "X")
    bench = leg_devices((ROOT / "bench" / "mux4.sp").read_text(), "x")
    for name in LEG:
        assert name in block, f"bias.spice has no {name}"
        assert bench.get(name) == block[name], f"bench/mux4.sp {name} {bench.get(name)} against bias {block[name]}"


def test_leg_devices_reads_size_and_multiplier():
    text = ("xmn9 tail_main tail_gate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.5 nf=2 ad='1'\n"
            "+ pd='2' mult=44 m=44\n")
    assert leg_devices(text, "x") == {"MN9": ("sky130_fd_pr__nfet_01v8", 0.35, 6.5, 2, 44)}
    assert leg_devices(text.replace("mult=44", "mult=22"), "x")["MN9"][4] == 22
