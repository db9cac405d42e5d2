"""Statistical eye: closed forms, brute force over bit patterns, the W1/W2 offsets and bad input."""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import link  # noqa: E402
import stateye  # noqa: E402

UI = link.UI
PS = 1e-12
TAU = np.arange(-0.5e-9, 2e-9, link.STEP)
SHORT = np.arange(-0.5e-9, 0.7e-9, link.STEP)


def ramp_step(a, b=0.0):
    """Step rising linearly to a over one UI, then by b over the next: cursors a and b at one UI."""
    v = np.interp(TAU, [0, UI, 2 * UI], [0, a, a + b], left=0)
    return link.FarStep(TAU[0], v)


def smooth_step(size, delay=150 * PS, rise=400 * PS):
    x = np.clip((SHORT - delay) / rise, 0, 1)
    return link.FarStep(SHORT[0], size * (0.5 - 0.5 * np.cos(np.pi * x)))


def taps(main, pre=None, post=None):
    return {"main": main, "pre": pre or main.scaled(-0.25), "post": post or main.scaled(-0.5)}


def levels_rate(y, cursors, noise):
    """Zero-threshold style rate at threshold y for cursors [bit k, bit k-1, ...], 0/1 bits."""
    total = sum(cursors)
    rate = 0.0
    patterns = list(itertools.product((0, 1), repeat=len(cursors) - 1))
    for pattern in patterns:
        isi = float(np.dot(pattern, cursors[1:]))
        one = -total / 2 + cursors[0] + isi
        zero = -total / 2 + isi
        rate += 0.5 * ndtr((y - one) / noise) + 0.5 * ndtr((zero - y) / noise)
    return rate / len(patterns)


def closed_height(cursors, noise, target=1e-12):
    """Range of thresholds with a rate at or below target, for cursors [bit k, bit k-1, ...]."""
    total = sum(cursors)
    isi = [float(np.dot(p, cursors[1:])) for p in itertools.product((0, 1), repeat=len(cursors) - 1)]
    centre = 0.5 * (min(isi) + cursors[0] + max(isi)) - total / 2

    def excess(y):
        return np.log(max(levels_rate(y, cursors, noise), 1e-300)) - np.log(target)

    return brentq(excess, centre, 1.0) - brentq(excess, -1.0, centre)


# closed forms

def test_single_cursor_width_and_height():
    a, noise = 0.2, 1e-3
    model = stateye.StatisticalEye(taps(ramp_step(a)))
    eye = model.eye(0, 0, noise=noise, jitter=0)

    q = -ndtri(2e-12)
    assert eye.width_ui == pytest.approx(1 - 2 * q * noise / a, abs=1e-3)
    assert eye.centre == pytest.approx(UI, abs=0.5 * PS)
    assert eye.height == pytest.approx(a - 2 * q * noise, abs=0.2e-3)
    assert np.allclose(eye.branch_width_ui, eye.width_ui)


@pytest.mark.parametrize("jitter", [2 * PS, 4 * PS])
def test_jitter_adds_in_quadrature_on_a_linear_edge(jitter):
    a, noise = 0.2, 1e-3
    model = stateye.StatisticalEye(taps(ramp_step(a)))
    eye = model.eye(0, 0, noise=noise, jitter=jitter)

    effective = np.hypot(noise, a * jitter / UI)
    assert eye.width_ui == pytest.approx(1 - 2 * -ndtri(2e-12) * effective / a, abs=1.5e-3)


def test_cursor_and_post_cursor_height():
    a, b = 0.2, 0.06
    model = stateye.StatisticalEye(taps(ramp_step(a, b)))
    heights = {}
    for noise in (1e-3, 2e-3):
        voltage, rate = model.vertical(0, 0, UI, noise=noise, jitter=0)
        heights[noise] = stateye._opening(voltage, rate, 1e-12)[0]
        assert heights[noise] == pytest.approx(closed_height([a, b], noise), abs=0.2e-3)

    # h0 - |h1| less about 7 sigma each side, so doubling the noise costs about 14 mV
    assert heights[1e-3] - heights[2e-3] == pytest.approx(2 * 6.85e-3, abs=0.5e-3)


def test_post_tap_sign():
    a, b = 0.2, 0.06
    main = ramp_step(a, b)
    right = stateye.StatisticalEye(taps(main, post=main.scaled(-b / a)))
    swapped = stateye.StatisticalEye(taps(main, post=main.scaled(b / a)))

    voltage, rate = right.vertical(0, 31, UI, noise=1e-3, jitter=0)
    height = stateye._opening(voltage, rate, 1e-12)[0]
    assert height == pytest.approx(closed_height([a, 0.0, -b * b / a], 1e-3), abs=0.2e-3)

    voltage, rate = swapped.vertical(0, 31, UI, noise=1e-3, jitter=0)
    wrong = stateye._opening(voltage, rate, 1e-12)[0]
    assert wrong == pytest.approx(closed_height([a, 2 * b, b * b / a], 1e-3), abs=0.2e-3)
    assert height - wrong > 0.1


def test_pre_tap_acts_one_bit_early():
    a, b = 0.2, 0.06
    main = ramp_step(a, b)
    model = stateye.StatisticalEye(taps(main, pre=main.scaled(-b / a)))
    voltage, rate = model.vertical(15, 0, UI, noise=1e-3, jitter=0)

    # bit k+1 reaches the sample through the pre tap at full weight, bit k at the post-cursor's
    expected = closed_height([a - b * b / a, b, -b], 1e-3)
    assert stateye._opening(voltage, rate, 1e-12)[0] == pytest.approx(expected, abs=0.2e-3)


# exact against every bit pattern

def test_matches_brute_force_with_offsets():
    steps = {"main": smooth_step(0.4), "pre": smooth_step(-0.06, 170 * PS, 380 * PS),
             "post": smooth_step(-0.12, 140 * PS, 420 * PS)}
    offsets = np.array([[6, 2], [-5, -1], [4, -3], [-7, 4]]) * PS
    model = stateye.StatisticalEye(steps, offsets=offsets)
    phases = model.peak + np.array([-120, -100, -90, 80, 100]) * PS
    pre, post, noise = 9, 20, 0.01
    rate = model._zero_threshold(pre, post, noise, phases)

    # Bits from 6 before to 2 after the cursor reach the sample; earlier bits are held.
    assert model.isi_span[0] <= 6 and model.isi_span[1] <= 2
    for branch in range(4):
        first = (branch - 6) % 4 + 4
        cursor = first + 6
        total = np.zeros(phases.size)
        for pattern in itertools.product((0, 1), repeat=9):
            bits = [pattern[0]] * first + list(pattern)
            _, y = link.waveform(bits, steps, pre, post, offsets, t=cursor * UI + phases)
            total += ndtr(-y / noise) if pattern[6] else ndtr(y / noise)
        brute = total / 2 ** 9
        assert np.all(brute > 1e-9)
        assert rate[branch] == pytest.approx(brute, rel=1e-6)


def test_far_region_is_exact_without_offsets():
    tail = link.FarStep(TAU[0], np.interp(TAU, [0, UI, 1.9e-9], [0, 0.3, 0.4], left=0))
    steps = taps(tail)
    short = stateye.StatisticalEye(steps, near=2)
    long = stateye.StatisticalEye(steps, near=64)
    assert short.far_index.size > 3 and long.far_index.size == 0

    a = short._zero_threshold(4, 12, 2e-3)
    b = long._zero_threshold(4, 12, 2e-3)
    resolved = b > 1e-13
    assert resolved.sum() > 20
    assert a[resolved] == pytest.approx(b[resolved], rel=1e-6)


# W1/W2 offsets

@pytest.fixture(scope="module")
def offset_eyes():
    steps = taps(smooth_step(0.3, rise=300 * PS))
    eyes = {}
    for name, w2_w1 in (("lti", 0.0), ("plus", 20 * PS), ("minus", -20 * PS)):
        model = stateye.StatisticalEye(steps, offsets=link.planted_offsets(w2_w1))
        eyes[name] = model.eye(0, 10)
    return eyes


def test_offsets_narrow_the_w1_bits(offset_eyes):
    lti, plus = offset_eyes["lti"], offset_eyes["plus"]
    assert np.allclose(lti.branch_width_ui, lti.width_ui, atol=1e-4)

    # W2 - W1 = +20 ps: B0 and B2 lose about 10 ps of their eye, B1 and B3 gain it
    assert plus.branch_width_ui[[0, 2]] == pytest.approx(lti.width_ui - 0.04, abs=0.015)
    assert plus.branch_width_ui[[1, 3]] == pytest.approx(lti.width_ui + 0.04, abs=0.015)
    assert plus.width_ui < lti.width_ui - 0.02


def test_swapped_offsets_swap_the_branches(offset_eyes):
    plus, minus = offset_eyes["plus"], offset_eyes["minus"]
    assert minus.branch_width_ui[[1, 3]] == pytest.approx(plus.branch_width_ui[[0, 2]], abs=2e-3)
    assert minus.branch_width_ui[[0, 2]] == pytest.approx(plus.branch_width_ui[[1, 3]], abs=2e-3)


@pytest.mark.parametrize("name, worst", [("plus", [0, 2]), ("minus", [1, 3])])
def test_worst_branch_sets_the_eye(offset_eyes, name, worst):
    eye = offset_eyes[name]
    assert np.array_equal(eye.ber, eye.branch_ber.max(axis=0))
    assert eye.width_ui == pytest.approx(eye.branch_width_ui[worst].min(), abs=1e-3)
    assert eye.width_ui < eye.branch_width_ui.max() - 0.05


def test_far_bound_counts_the_offsets_left_out():
    tail = link.FarStep(TAU[0], np.interp(TAU, [0, UI, 1.9e-9], [0, 0.3, 0.4], left=0))
    plain = stateye.StatisticalEye(taps(tail), near=2)
    shifted = stateye.StatisticalEye(taps(tail), offsets=link.planted_offsets(20 * PS), near=2)
    assert plain.far_bound(0, 0) == 0

    # every far boundary on the slow slope moves by up to 5 ps
    slope = 0.1 / (1.9e-9 - UI)
    count = shifted.far_index.size
    assert 0.5 * count * slope * 5 * PS < shifted.far_bound(0, 0) <= 1.01 * count * slope * 5 * PS


# polarity, reports

def test_crossed_link_is_judged_on_its_own_eye():
    steps = taps(smooth_step(0.3))
    inverted = {tap: step.scaled(-1) for tap, step in steps.items()}
    a = stateye.StatisticalEye(steps).eye(0, 10)
    b = stateye.StatisticalEye(inverted).eye(0, 10)
    assert a.width_ui > 0.3
    assert b.width_ui == pytest.approx(a.width_ui, abs=1e-6)


def test_summary_states_the_assumptions():
    eye = stateye.StatisticalEye(taps(ramp_step(0.2))).eye()
    text = eye.summary()
    assert "estimate" in text and "2 ps rms random jitter" in text and "1 mV rms noise" in text
    assert "1e-12" in text


# bad input

@pytest.mark.parametrize("options", [
    {"noise": 0}, {"noise": -1e-3}, {"noise": float("nan")}, {"jitter": -1e-12}, {"jitter": 10e-12},
    {"target": 0.7}, {"target": 1e-20}, {"noise": "one"},
])
def test_bad_eye_options(options):
    model = stateye.StatisticalEye(taps(ramp_step(0.2)))
    with pytest.raises(ValueError):
        model.eye(0, 0, **options)


@pytest.mark.parametrize("codes", [(16, 0), (0, 32), (-1, 0), (1.5, 0), (True, 0)])
def test_bad_codes(codes):
    model = stateye.StatisticalEye(taps(ramp_step(0.2)))
    with pytest.raises(ValueError):
        model.eye(*codes)


def test_bad_steps():
    steps = taps(ramp_step(0.2))
    with pytest.raises(ValueError, match="exactly"):
        stateye.StatisticalEye({"main": steps["main"], "post": steps["post"]})
    with pytest.raises(ValueError, match="FarStep"):
        stateye.StatisticalEye({**steps, "pre": np.zeros(10)})
    with pytest.raises(ValueError, match="offsets"):
        stateye.StatisticalEye(steps, offsets=[1e-12] * 7)
    with pytest.raises(ValueError):
        stateye.StatisticalEye(steps, near=0)
