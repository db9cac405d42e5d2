"""Far end from the pad, tap steps and pulses, waveforms with the W1/W2 edge offsets."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402
import link  # noqa: E402
import standin  # noqa: E402

CASES = ROOT / "tests/cases"
UI = link.UI
PS = 1e-12


# far end against ngspice

@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("far_end")
    channel.write_spice(folder / "channel.spice")
    shutil.copy(CASES / "model_far_end.sp", folder)
    run = subprocess.run(["ngspice", "-b", "model_far_end.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    table = channel.read_table(folder / "pulse.txt", ["time", "near", "far"])
    return table[:, 0], table[:, 1], table[:, 2]


def test_far_end_matches_ngspice(recorded):
    t, near, far = recorded
    t_model, model = link.far_end(t, near, tail=0)
    spice = np.interp(t_model, t, far)
    peak = int(np.argmax(spice))
    assert spice[peak] > 0.1

    cursors = peak + int(round(UI / link.STEP)) * np.arange(-1, 7)
    assert abs(t_model[np.argmax(model)] - t_model[peak]) <= 2 * PS
    assert np.abs(model[cursors] - spice[cursors]).max() <= 0.02 * spice[peak]
    assert np.abs(model - spice).max() <= 0.02 * spice[peak]


def test_side_frame_is_visibly_wrong(recorded):
    t, near, far = recorded
    t_model, model = link.far_end(t, near, tail=0, frame="side")
    spice = np.interp(t_model, t, far)
    assert np.abs(model - spice).max() > 0.2 * spice.max()


def test_far_end_error_of_a_run(recorded):
    t, near, far = recorded
    assert link.far_end_error(t, near, t, far) < 0.02
    assert link.far_end_error(t, near, t, 0.8 * far) > 0.15
    with pytest.raises(ValueError):
        link.far_end_error(t, near, t + 1e-6, far)
    with pytest.raises(ValueError):
        link.far_end_error(t, near, t, np.zeros_like(far))


def test_differential_frame():
    f = np.array([1e8, 2e9])
    a, b, c, d = channel.ladder_abcd(link._ladder(), f)
    da, db, dc, dd = link.channel_abcd(f)
    assert np.allclose([da, dd], [a, d]) and np.allclose(db, 2 * b) and np.allclose(dc, c / 2)
    la, lb, lc, ld = channel.line_abcd(f)
    assert np.allclose(link.channel_abcd(f, "line"), [la, 2 * lb, lc / 2, ld])


def test_netlist_abcd_gives_its_s21():
    f = np.array([1e7, 5e8, 2e9, 6e9])
    ladder = link._ladder()
    a, b, c, d = channel.ladder_abcd(ladder, f)
    s21, _ = channel.ladder_sparams(ladder, f)
    assert 2 / (a + b / 50 + c * 50 + d) == pytest.approx(s21, rel=1e-9)


def test_load_and_dc_gain():
    assert link.load_impedance([0.0])[0] == pytest.approx(100)
    corner = 1 / (2 * np.pi * 100 * 100e-15)
    assert abs(link.load_impedance([corner])[0]) == pytest.approx(100 / np.sqrt(2), rel=1e-9)
    gain, _ = link.far_impulse()
    assert gain == pytest.approx(1 / (1 + 2 * channel.R_DC * channel.LENGTH / 100), rel=1e-6)


def test_far_end_is_causal_and_linear():
    t = np.arange(0, 4e-9, link.STEP)
    v = np.interp(t, [0, 1e-9, 1.05e-9], [0, 0, 0.3])
    t_far, far = link.far_end(t, v)
    assert np.abs(far[t_far < 1.9e-9]).max() < 1e-6
    _, double = link.far_end(t, 2 * v)
    assert double == pytest.approx(2 * far, abs=1e-12)


# pad steps

def pad_step(size=0.6, crossing=1.2e-9, edge=40 * PS, baseline=-0.3, record=16e-9):
    t = np.arange(0, record, link.STEP)
    v = baseline + size * np.clip((t - crossing) / edge + 0.5, 0, 1)
    return link.PadStep(t, v, crossing - 100 * PS)


@pytest.mark.parametrize("size, baseline", [(0.6, -0.3), (-0.33, 0.15)])
def test_pad_crossing(size, baseline):
    t, change, found, crossing = link.pad_crossing(pad_step(size, 1.2037e-9, baseline=baseline))
    assert found == pytest.approx(size)
    assert crossing == pytest.approx(1.2037e-9, abs=0.01 * PS)
    assert change[0] == pytest.approx(0) and change[-1] == pytest.approx(size)


def test_far_steps_take_their_time_from_the_pad_crossing():
    early = {tap: pad_step(crossing=1.1e-9) for tap in link.TAPS}
    late = {tap: pad_step(crossing=1.6137e-9) for tap in link.TAPS}
    a, b = link.far_steps(early), link.far_steps(late)
    tau = np.arange(-0.2e-9, 3e-9, 10 * PS)
    assert b["main"](tau) == pytest.approx(a["main"](tau), abs=2e-4)
    assert 0.8 * 0.6 < a["main"].final < 0.6


def test_pulse_per_code_unit():
    tau = np.arange(-0.2e-9, 1e-9, link.STEP)
    ramp = link.FarStep(tau[0], np.interp(tau, [0, 100 * PS], [0, 0.4]))
    steps = {"main": ramp, "pre": ramp.scaled(-0.25), "post": ramp.scaled(-0.5)}
    grid, pulses = link.pulse_responses(steps)
    middle = np.argmin(np.abs(grid - 200 * PS))
    assert pulses["main"][middle] == pytest.approx(0.4)
    assert pulses["pre"][middle] == pytest.approx(-0.1 / 15)
    assert pulses["post"][middle] == pytest.approx(-0.2 / 31)
    assert pulses["main"][np.argmin(np.abs(grid - 400 * PS))] == pytest.approx(0.0)


# edge offsets and waveforms

def test_planted_offsets_give_their_mismatch():
    assert link.width_mismatch(link.planted_offsets(20 * PS)) == pytest.approx((20 * PS, 20 * PS))
    assert link.width_mismatch(link.planted_offsets(-20 * PS)) == pytest.approx((-20 * PS, -20 * PS))
    offsets = link.edge_offsets(np.arange(8) * PS)
    assert offsets.mean() == pytest.approx(0)
    assert offsets[0, link.FALLING] - offsets[0, link.RISING] == pytest.approx(PS)


def fast_steps(size=0.4, edge=2 * PS):
    tau = np.arange(-0.1e-9, 0.3e-9, link.STEP)
    main = link.FarStep(tau[0], np.interp(tau, [-edge / 2, edge / 2], [0, size]))
    return {"main": main, "pre": main.scaled(-0.25), "post": main.scaled(-0.5)}


@pytest.mark.parametrize("w2_w1", [20 * PS, -20 * PS])
def test_waveform_places_edges_with_offsets(w2_w1):
    bits = [1, 0] * 12
    t, v = link.waveform(bits, fast_steps(), offsets=link.planted_offsets(w2_w1), t=np.arange(0, 6e-9, 0.1 * PS))
    sign = np.sign(v)
    edges = t[1:][sign[1:] != sign[:-1]]
    assert edges.size == len(bits) - 1
    # edges sit at boundaries 1, 2, ..., so the widths are those of windows 1, 2, ...
    widths = np.diff(edges)
    assert np.mean(widths[0::2]) - np.mean(widths[1::2]) == pytest.approx(w2_w1, abs=0.2 * PS)
    assert edges[0] == pytest.approx(UI - w2_w1 / 4, abs=0.2 * PS)


def test_waveform_taps_carry_neighbouring_bits():
    steps = fast_steps()
    bits = [0, 0, 0, 1, 0, 0, 0]
    t = (np.arange(7) + 0.5) * UI
    _, main = link.waveform(bits, steps, t=t)
    _, pre = link.waveform(bits, steps, pre=15, t=t)
    _, post = link.waveform(bits, steps, post=31, t=t)
    assert main == pytest.approx([-0.2, -0.2, -0.2, 0.2, -0.2, -0.2, -0.2])
    assert pre - main == pytest.approx([0.05, 0.05, -0.05, 0.05, 0.05, 0.05, 0.05])
    assert post - main == pytest.approx([0.1, 0.1, 0.1, 0.1, -0.1, 0.1, 0.1])


def test_stand_in_driver_swing():
    gain = 1 / (1 + 2 * channel.R_DC * channel.LENGTH / 100)
    steps = standin.tap_steps()
    z_dc = 1 / (1 / (2 * standin.LOAD) + 1 / (100 + 2 * channel.R_DC * channel.LENGTH))
    for tap, current in (("main", 12e-3), ("pre", -3e-3), ("post", -6.2e-3)):
        _, change, _, _ = link.pad_crossing(steps[tap], tap)
        assert change[-1] == pytest.approx(current * z_dc, rel=0.1)
    far = link.far_steps(steps)
    assert far["post"].final / far["main"].final == pytest.approx(-6.2 / 12, rel=0.01)
    assert 0.8 * 12e-3 * z_dc * gain < far["main"].final < 12e-3 * z_dc * gain


# bad input

def test_bad_pad_steps():
    good = pad_step()
    with pytest.raises(ValueError, match="exactly"):
        link.far_steps({"main": good, "post": good})
    with pytest.raises(ValueError, match="PadStep"):
        link.far_steps({"main": good, "pre": good, "post": (good.t, good.v)})

    cases = {
        "NaN": link.PadStep(good.t, np.where(good.t > 5e-9, np.nan, good.v), good.step_time),
        "ends": pad_step(record=6e-9),
        "before": link.PadStep(good.t, good.v, good.t[10]),
        "no step": link.PadStep(good.t, np.full_like(good.v, 0.2), good.step_time),
        "settled": link.PadStep(good.t, good.v + 0.1 * np.sin(good.t / 1e-10), good.step_time),
        "time": link.PadStep(good.t[::-1], good.v, good.step_time),
        "length": link.PadStep(good.t[:-5], good.v, good.step_time),
        "text": link.PadStep(good.t, ["0.1"] * 3 + ["x"] * (good.t.size - 3), good.step_time),
    }
    for name, step in cases.items():
        with pytest.raises(ValueError):
            link.pad_crossing(step, name)


@pytest.mark.parametrize("values", [[1e-12] * 7, [np.nan] * 8, [0, 0, 0, 0, 0, 0, 0, 80e-12], "offsets"])
def test_bad_offsets(values):
    with pytest.raises(ValueError):
        link.edge_offsets(values)


@pytest.mark.parametrize("bits", [[0, 1, 2], [1], [[0, 1], [1, 0]], "0101", [0.5, 1]])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        link.waveform(bits, fast_steps())


def test_bad_channel_choice():
    with pytest.raises(ValueError):
        link.channel_abcd([1e9], kind="tabulated")
    with pytest.raises(ValueError):
        link.channel_abcd([1e9], frame="common")
