"""Known-answer tests of the mux4 bench's post-processing on synthetic waveforms."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "mux4_post.py"

PS = 1e-12
NS = 1e-9
VDD = 1.8
RAMP = 83.3 * PS
STOP = 8.7 * NS
SWING = 0.85
TAIL = 2e-3
NAMES = ("v(vdd)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(out_p)", "v(out_n)", "i(vtail)")


def clock(t, phase):
    """Pin waveform of a phase as bench/mux4.sp drives it, rising at 0.25 ns + phase * 0.25 ns mod 1 ns."""
    rise = 0.25 * NS * (phase + 1)
    position = np.mod(t - rise + RAMP / 2, NS)
    up = np.clip(position / RAMP, 0, 1)
    down = np.clip((position - 0.5 * NS) / RAMP, 0, 1)
    return VDD * (up - down)


def waves(delays_ps, skip=(), glitch=None):
    """Output crossings at each opening edge plus its branch's delay, 1010 on B0 to B3.

    skip drops the crossings at the given (cycle, branch) by holding the level through them.
    glitch = (start, stop, level) forces the differential output to a level for a while.
    """
    t = np.arange(0, STOP + 0.5 * PS, 0.5 * PS)
    times, levels = [0.0], [-1.0]
    for cycle in range(9):
        for branch in range(4):
            edge = 0.25 * NS * (branch + 1) + cycle * NS + delays_ps[branch] * PS
            if edge > STOP or (cycle, branch) in skip:
                continue
            level = 1.0 if branch % 2 == 0 else -1.0
            times += [edge - 20 * PS, edge + 20 * PS]
            levels += [-level, level]
    vdiff = SWING * np.interp(t, times, levels)
    if glitch:
        start, stop, level = glitch
        vdiff = np.where((t > start) & (t < stop), level * SWING, vdiff)
    common = VDD - SWING
    data = {
        "time": t,
        "v(vdd)": np.full(t.size, VDD),
        "v(out_p)": common + vdiff / 2,
        "v(out_n)": common - vdiff / 2,
        "i(vtail)": np.full(t.size, TAIL),
    }
    for phase, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        data[f"v({name})"] = clock(t, phase)
    return data


def write_raw(path, data):
    names = ["time", *NAMES]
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
