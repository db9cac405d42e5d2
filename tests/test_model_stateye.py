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


# 2 and 1 Gb/s: every bit repeated in 2 or 4 windows

STAND_IN_OFFSETS = np.array([[6, 2], [-5, -1], [4, -3], [-7, 4]]) * PS

# Figures of the 4 Gb/s eye on the stand-in, taken from model/stateye.py as it was before the
# rates were added (commit ac571de): pre and post codes, width (UI), height (V), centre (s),
# far_bound (V), and the sums of ber, branch_ber and vertical_ber. They are held to 1e-5, because
# a later NumPy and SciPy install (2.4.6 and 1.17.1) moves them by up to 1.7e-6.
BEFORE_RATES = [
    (3, 20, 0.5412384730164258, 0.09549276866903114, 1.265727654752627e-09, 0.0024127240471320532,
     199.23093965820271, 721.9726109532885, 1120.1379005258882),
    (0, 30, 0.6756740543211444, 0.15260409210945128, 1.2490502994363592e-09, 0.0026276742178447665,
     198.85584617344807, 723.0509984698715, 571.5905407102418),
]


@pytest.fixture(scope="module")
def stand_in_steps():
    import standin
    return link.far_steps(standin.tap_steps())


@pytest.mark.parametrize("options", [{}, {"repeat": 1}])
def test_four_gbps_eye_is_unchanged(stand_in_steps, options):
    model = stateye.StatisticalEye(stand_in_steps, STAND_IN_OFFSETS, **options)
    for pre, post, width, height, centre, far_bound, ber, branch_ber, vertical in BEFORE_RATES:
        eye = model.eye(pre, post)
        assert eye.repeat == 1 and eye.branches == (0, 1, 2, 3)
        got = (eye.width_ui, eye.height, eye.centre, eye.far_bound, eye.ber.sum(), eye.branch_ber.sum(),
               eye.vertical_ber.sum())
        assert got == pytest.approx((width, height, centre, far_bound, ber, branch_ber, vertical), rel=1e-5, abs=0)


def ideal_step(size=0.3, delay=100 * PS):
    """A far-end step that rises within one record step."""
    return link.FarStep(SHORT[0], np.where(SHORT >= delay, size, 0.0))


@pytest.mark.parametrize("repeat", [1, 2, 4])
def test_ideal_channel_loses_only_the_jitter(repeat):
    # Each edge moves with the 2 ps rms jitter, half the bits change there, and so the eye
    # closes by q(2e-12) sigma at each end whatever the rate.
    model = stateye.StatisticalEye(taps(ideal_step()), repeat=repeat)
    eye = model.eye(0, 0)
    closed = 2 * -ndtri(2e-12) * stateye.JITTER
    assert eye.width_ps == pytest.approx((repeat * UI - closed) * 1e12, abs=1.5)
    assert eye.width_ui == pytest.approx(1 - closed / (repeat * UI), abs=1.5 * PS / (repeat * UI))
    assert eye.centre == pytest.approx(100 * PS + repeat * UI / 2, abs=1 * PS)
    assert eye.height == pytest.approx(0.3 - 2 * -ndtri(1e-12) * stateye.NOISE, abs=0.5e-3)


@pytest.mark.parametrize("repeat", [1, 2, 4])
def test_ramp_over_one_window_at_every_rate(repeat):
    # The bit's own ramp crosses zero half a window after each boundary, and only the
    # changing bits (half of them) sit near it: 1 - 2 q sigma / a of one window, in a bit of
    # repeat windows.
    a, noise = 0.2, 1e-3
    model = stateye.StatisticalEye(taps(ramp_step(a)), repeat=repeat)
    eye = model.eye(0, 0, noise=noise, jitter=0)
    assert eye.width_ui == pytest.approx(1 - 2 * -ndtri(2e-12) * noise / (a * repeat), abs=1e-3 / repeat)
    assert eye.centre == pytest.approx((repeat + 1) * UI / 2, abs=0.5 * PS)
    assert eye.height == pytest.approx(a - 2 * -ndtri(1e-12) * noise, abs=0.3e-3)
    assert len(eye.branch_width_ui) == 4 // repeat


def test_long_tail_closes_less_at_lower_rates():
    # The step takes three windows, so a bit at 4 Gb/s leaves two windows of tail on the
    # next bits; at 2 Gb/s a bit ends before its step has, and at 1 Gb/s it has settled.
    tail = link.FarStep(TAU[0], np.interp(TAU, [0, 3 * UI], [0, 0.3], left=0))
    eyes = {repeat: stateye.StatisticalEye(taps(tail), repeat=repeat).eye(0, 0) for repeat in (1, 2, 4)}
    assert eyes[1].width_ui == 0
    assert eyes[2].width_ui > eyes[1].width_ui + 0.3
    assert eyes[4].width_ui > eyes[2].width_ui + 0.1

    # at 2 Gb/s the smallest one at the end of the bit is a whole bit's ramp less half the step
    assert eyes[2].height == pytest.approx(0.3 * (2 / 3 - 1 / 2) * 2 - 2 * -ndtri(1e-12) * stateye.NOISE,
                                           abs=3e-3)


@pytest.mark.parametrize("repeat", [2, 4])
def test_repeated_bits_match_brute_force_with_offsets(repeat):
    steps = {"main": smooth_step(0.4), "pre": smooth_step(-0.06, 170 * PS, 380 * PS),
             "post": smooth_step(-0.12, 140 * PS, 420 * PS)}
    offsets = np.array([[6, 2], [-5, -1], [4, -3], [-7, 4]]) * PS
    model = stateye.StatisticalEye(steps, offsets=offsets, repeat=repeat)
    middle = model.peak + (repeat - 1) * UI / 2
    # phases on both edges of the bit, where the rate is large enough to compare
    edge = repeat * UI / 2
    phases = middle + np.array([-edge - 10 * PS, -edge + 15 * PS, edge - 25 * PS, edge - 10 * PS])
    pre, post, noise = 9, 20, 0.03
    rate = model._zero_threshold(pre, post, noise, phases)
    assert rate.shape == (4 // repeat, phases.size)

    # Changes from before bits ahead of the cursor to after bits behind it reach the sample,
    # and the bit ahead of the first of them sets the level that the earlier ones settled to.
    before, after = model.isi_span
    assert before <= 3 and 1 <= after <= 2
    count = before + 2 + after
    for row, branch in enumerate(model.branches):
        lead = next(lead for lead in range(2, 6) if repeat * (lead + before + 1) % 4 == branch)
        cursor = repeat * (lead + before + 1)
        total = np.zeros(phases.size)
        for pattern in itertools.product((0, 1), repeat=count):
            bits = np.repeat([pattern[0]] * lead + list(pattern), repeat)
            _, y = link.waveform(bits, steps, pre, post, offsets, t=cursor * UI + phases)
            total += ndtr(-y / noise) if pattern[before + 1] else ndtr(y / noise)
        brute = total / 2 ** count
        assert np.all(brute > 1e-9)
        assert rate[row] == pytest.approx(brute, rel=1e-6)


def test_rate_is_named_in_the_summary():
    eye = stateye.StatisticalEye(taps(ramp_step(0.2)), repeat=2).eye()
    assert eye.rate == pytest.approx(2e9) and eye.branches == (0, 2)
    assert "at 2 Gb/s" in eye.summary()
    assert "Gb/s" not in stateye.StatisticalEye(taps(ramp_step(0.2))).eye().summary()


@pytest.mark.parametrize("repeat", [0, 3, 8, -2, 2.0, True, "2", None])
def test_bad_repeat(repeat):
    with pytest.raises(ValueError, match="1, 2 or 4"):
        stateye.StatisticalEye(taps(ramp_step(0.2)), repeat=repeat)
