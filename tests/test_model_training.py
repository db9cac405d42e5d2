"""FFE training: coordinate ascent against exhaustive search, its trace, and the crossed main pair."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import link  # noqa: E402
import standin  # noqa: E402
import stateye  # noqa: E402
import training  # noqa: E402

UI = link.UI


def step_from_cursors(cursors, lead=2):
    """Far-end step whose pulse passes through the cursors (the first lead of them precursors)."""
    tau = np.arange(-1e-9, (len(cursors) + 2) * UI, link.STEP)
    knots = UI * np.arange(-lead, len(cursors) - lead + 1)
    pulse = np.interp(tau, knots, np.concatenate((cursors, [0.0])), left=0, right=0)
    reach = int(np.ceil((tau[-1] - tau[0]) / UI)) + 1
    step = sum(np.interp(tau - j * UI, tau, pulse, left=0, right=0) for j in range(reach))
    return link.FarStep(tau[0], step)


@pytest.fixture(scope="module")
def synthetic():
    # a precursor and a long post-cursor tail, so that the best codes are inside both ranges
    main = step_from_cursors(np.array([0.01, 0.03, 0.20, 0.08, 0.05, 0.03, 0.01]))
    steps = {"main": main, "pre": main.scaled(-3.0 / 12), "post": main.scaled(-6.2 / 12)}
    return stateye.StatisticalEye(steps, phase_step=25e-12, near=16)


@pytest.fixture(scope="module")
def trained(synthetic):
    return training.train(synthetic, noise=4e-3)


@pytest.mark.xdist_group("synthetic_training")
def test_ascent_finds_the_exhaustive_optimum(synthetic, trained):
    pre, post, eye = training.exhaustive(synthetic, noise=4e-3)
    assert 0 < pre < 15 and 0 < post < 31
    assert (trained.pre, trained.post) == (pre, post)
    assert trained.eye.width_ui == pytest.approx(eye.width_ui)


@pytest.mark.xdist_group("synthetic_training")
def test_trace_records_every_eye(trained):
    trace = trained.trace
    assert (trace[0].tap, trace[0].pre, trace[0].post, trace[0].kept) == ("start", 0, 0, True)

    sweeps = sorted({step.sweep for step in trace[1:]})
    assert sweeps == list(range(1, len(sweeps) + 1)) and len(sweeps) % 2 == 0
    for sweep in sweeps:
        steps = [step for step in trace if step.sweep == sweep]
        tap = "post" if sweep % 2 else "pre"
        assert all(step.tap == tap for step in steps)
        assert [getattr(step, tap) for step in steps] == list(range(32 if tap == "post" else 16))
        assert sum(step.kept for step in steps) == 1

    # the last two sweeps leave the codes where they are
    last = [step for step in trace if step.kept][-2:]
    assert all((step.pre, step.post) == (trained.pre, trained.post) for step in last)

    seen = set()
    for step in trace:
        assert step.repeated == ((step.pre, step.post) in seen)
        seen.add((step.pre, step.post))
    assert trained.evaluations == len(seen)


@pytest.mark.xdist_group("synthetic_training")
def test_kept_codes_only_improve(trained):
    kept = [step for step in trained.trace if step.kept]
    scores = [(round(step.width_ui / training.WIDTH_RESOLUTION), step.height) for step in kept]
    assert scores == sorted(scores)


def test_ties_go_to_height():
    narrow = SimpleNamespace(width_ui=0.4000, height=0.05, repeat=1)
    same_taller = SimpleNamespace(width_ui=0.4000 + 0.2 * training.WIDTH_RESOLUTION, height=0.06, repeat=1)
    wider = SimpleNamespace(width_ui=0.4000 + 2 * training.WIDTH_RESOLUTION, height=0.01, repeat=1)
    assert training.score(same_taller) > training.score(narrow)
    assert training.score(wider) > training.score(same_taller)


@pytest.mark.parametrize("repeat", [2, 4])
def test_ties_are_the_same_time_at_every_rate(repeat):
    # A tie is 0.25 ps of width at every rate, so 0.1 ps wider ties and 0.2 ps wider does not.
    ps = 1e-12 / (repeat * UI)
    base = SimpleNamespace(width_ui=0.6, height=0.05, repeat=repeat)
    taller = SimpleNamespace(width_ui=0.6 + 0.1 * ps, height=0.06, repeat=repeat)
    wider = SimpleNamespace(width_ui=0.6 + 0.2 * ps, height=0.01, repeat=repeat)
    assert training.score(taller) > training.score(base)
    assert training.score(wider) > training.score(taller)


# codes at the ends of their ranges

def test_codes_inside_their_ranges_are_not_flagged(trained):
    assert trained.ranges == {"pre": (0, 15), "post": (0, 31)}
    assert trained.range_ends() == []


def test_codes_held_at_a_range_end_are_flagged_with_the_end(synthetic, trained):
    # The best codes lie outside the cut ranges, so pre stops at its lowest and post at its highest.
    pre_codes, post_codes = range(trained.pre + 2, 16), range(trained.post - 1)
    cut = training.train(synthetic, pre_codes=pre_codes, post_codes=post_codes, noise=4e-3)
    assert cut.range_ends() == [("pre", trained.pre + 2, "lowest"), ("post", trained.post - 2, "highest")]


def test_a_training_without_its_ranges_cannot_be_flagged(trained):
    bare = training.Training(pre=trained.pre, post=trained.post, eye=trained.eye)
    with pytest.raises(ValueError, match="no pre range"):
        bare.range_ends()


# the crossed main pair on stand-in responses at 14 dB

@pytest.fixture(scope="module")
def stand_in():
    results = {}
    for name, sign in (("normal", 1.0), ("crossed", -1.0)):
        steps = link.far_steps(standin.tap_steps(main_sign=sign))
        model = stateye.StatisticalEye(steps, phase_step=12.5e-12, near=32)
        results[name] = training.train(model)
    return results


@pytest.mark.xdist_group("stand_in_training")
def test_normal_driver_trains_an_open_eye(stand_in):
    result = stand_in["normal"]
    assert result.post > 15
    assert result.eye.width_ui >= 0.15


@pytest.mark.xdist_group("stand_in_training")
def test_crossed_main_pair_turns_ffe_off_and_closes(stand_in):
    result = stand_in["crossed"]
    assert (result.pre, result.post) == (0, 0)
    assert result.range_ends() == [("pre", 0, "lowest"), ("post", 0, "lowest")]
    assert result.eye.width_ui < 0.15
    assert max(step.width_ui for step in result.trace) < 0.15


# bad input

@pytest.mark.parametrize("codes", [{"pre_codes": range(17)}, {"post_codes": [0, 32]}, {"post_codes": []},
                                   {"pre_codes": [0.5]}])
def test_bad_codes(synthetic, codes):
    with pytest.raises(ValueError):
        training.train(synthetic, **codes)


def test_needs_a_statistical_eye():
    with pytest.raises(ValueError):
        training.train(object())
