"""PRBS31 long run on the link model: bits, samples, errors, margins and the rate estimate."""

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import link  # noqa: E402
import long_run  # noqa: E402
import standin  # noqa: E402

CASES = ROOT / "tests/cases"
UI = link.UI
PS = 1e-12


# PRBS31

# First 40 bits of prbs_gen's PRBS31 (bit 0 of the first word first): 31 ones from the seed,
# then x^31 + x^28 + 1 gives zeros until bit 58.
RTL_FIRST_BITS = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1,
                  1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0]

# The generator's first three words, bit 0 first, as its first31 and next31 functions give them
RTL_WORDS = [0x7FFF_FFFF, 0x3800_0000, 0x1F80_0000]


def test_prbs31_starts_as_the_rtl_sends_it():
    assert list(long_run.prbs31(40)) == RTL_FIRST_BITS
    bits = long_run.prbs31(96)
    words = [int("".join(str(bit) for bit in bits[32 * n:32 * n + 32][::-1]), 2) for n in range(3)]
    assert words == RTL_WORDS


def test_prbs31_follows_its_recurrence_in_every_block():
    bits = long_run.prbs31(5000)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    assert np.array_equal(long_run.prbs31(100), bits[:100])
    assert abs(bits.mean() - 0.5) < 0.03


def test_the_bits_before_the_seed_continue_the_sequence():
    history = long_run.prbs31_before(300)
    bits = np.concatenate((history, long_run.prbs31(300)))
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    assert np.array_equal(long_run.prbs31_before(40), history[-40:])
    assert long_run.prbs31_before(0).size == 0


@pytest.mark.parametrize("count", [0, -3, 2.5, True])
def test_prbs31_needs_a_positive_count(count):
    with pytest.raises(ValueError, match="bit count"):
        long_run.prbs31(count)


# synthetic responses: a step of 2 x cursor at time 0, a second step of 2 x isi one UI later

def far_steps(cursor, isi=0.0, main_only=True):
    tau = np.arange(-2e-9, 6e-9, link.STEP)
    main = 2 * cursor * np.clip(tau / PS, 0, 1) + 2 * isi * np.clip((tau - UI) / PS, 0, 1)
    quiet = np.zeros(tau.size)
    steps = {"main": link.FarStep(tau[0], main)}
    for tap in ("pre", "post"):
        steps[tap] = link.FarStep(tau[0], quiet if main_only else main.copy())
    return steps


def found(steps, noise=0.0, jitter=0.0, centre=UI / 2, pre=0, post=0, offsets=None):
    return long_run.Found(corner="synthetic", netlist="none", trim=32, pre=pre, post=post,
                          offsets=link.edge_offsets(offsets), centre=centre, jitter=jitter, noise=noise,
                          target=1e-12, steps=steps)


def test_no_isi_and_no_noise_gives_no_errors_and_the_cursor_as_margin():
    result = long_run.long_run(found(far_steps(0.1)), count=4000)
    assert result.bits == 4000
    assert result.errors == 0
    assert result.worst_margin == pytest.approx(0.1, abs=1e-12)
    assert result.q == math.inf


@pytest.mark.parametrize("isi", [0.03, -0.03])
def test_one_post_cursor_takes_its_size_off_the_margin(isi):
    # PRBS31 holds every pair of bits, so the worst is cursor - |isi|
    result = long_run.long_run(found(far_steps(0.1, isi)), count=4000)
    assert result.errors == 0
    assert result.worst_margin == pytest.approx(0.07, abs=1e-12)


def test_jitter_on_a_flat_pulse_top_moves_nothing():
    result = long_run.long_run(found(far_steps(0.1, 0.02), jitter=2 * PS), count=4000)
    assert result.worst_margin == pytest.approx(0.08, abs=1e-12)


def test_a_crossed_main_pair_is_read_by_its_polarity():
    result = long_run.long_run(found(far_steps(-0.1, 0.03)), count=4000)
    assert result.errors == 0
    assert result.worst_margin == pytest.approx(0.07, abs=1e-12)


def test_noise_that_closes_the_eye_gives_errors_at_the_gaussian_rate():
    count = 40000
    result = long_run.long_run(found(far_steps(0.01), noise=0.01), count=count)
    assert result.worst_margin < 0
    assert result.errors / count == pytest.approx(ndtr(-1.0), abs=0.006)
    assert result.q == pytest.approx(1.0)


def test_the_run_is_repeatable_with_its_seed():
    case = found(far_steps(0.01, 0.004), noise=0.008, jitter=2 * PS)
    first = long_run.long_run(case, count=20000)
    assert long_run.long_run(case, count=20000) == first
    assert long_run.long_run(case, count=20000, seed=5) != first


# samples against the model's own waveform

@pytest.fixture(scope="module")
def standin_steps():
    return link.far_steps(standin.tap_steps())


@pytest.mark.parametrize("pre, post, phase", [(0, 0, 100 * PS), (3, 7, 137.3 * PS), (15, 31, 180 * PS)])
def test_samples_match_link_waveform(standin_steps, pre, post, phase):
    offsets = [[3 * PS, -2 * PS], [-4 * PS, 1 * PS], [2 * PS, 5 * PS], [-1 * PS, -3 * PS]]
    bits = long_run.prbs31(300)
    bits[:40] = np.random.default_rng(1).integers(0, 2, 40)
    t = np.arange(bits.size) * UI + phase
    _, expected = link.waveform(bits, standin_steps, pre, post, offsets, t=t)
    samples = long_run.samples_at(bits, standin_steps, pre, post, offsets, phase)
    assert np.abs(samples - expected).max() < 1e-6


def test_counted_bits_are_the_stream_after_the_seed_with_bit_0_in_b0(standin_steps):
    # the previous period's end before the seed, and bit 0 of the seed's word in B0
    offsets = [[3 * PS, -2 * PS], [-4 * PS, 1 * PS], [2 * PS, 5 * PS], [-1 * PS, -3 * PS]]
    case = found(standin_steps, centre=1280 * PS, pre=1, post=12, offsets=offsets)
    count = 400
    result = long_run.long_run(case, count=count)

    history = 4 * 80
    sent = np.concatenate((long_run.prbs31_before(history), long_run.prbs31(count + 40)))
    t = (history + np.arange(count)) * UI + case.centre
    _, v = link.waveform(sent, standin_steps, 1, 12, offsets, t=t)
    margin = long_run.margins(long_run.prbs31(count), v)
    assert result.worst_margin == pytest.approx(margin.min(), abs=1e-6)
    assert result.worst_bit == int(np.argmin(margin))


def test_jittered_samples_interpolate_between_phases(standin_steps):
    bits = long_run.prbs31(200)
    shifts = np.array([-3.5, 0.0, 2.25, 7.0] * 50) * PS
    samples = long_run.jittered_samples(bits, standin_steps, 2, 9, None, 110 * PS, shifts)
    t = np.arange(bits.size) * UI + 110 * PS + shifts
    _, expected = link.waveform(bits, standin_steps, 2, 9, None, t=t)
    assert np.abs(samples - expected).max() < 20e-6


# decisions, worst values and the estimate

@pytest.mark.parametrize("values, worst, index", [([0.1, 0.05], 0.05, 1), ([0.05, 0.1], 0.05, 0)])
def test_the_worst_margin_is_the_smaller_in_either_order(values, worst, index):
    errors, margin, at = long_run.count_errors([1, 1], values)
    assert (errors, margin, at) == (0, worst, index)


def test_errors_count_samples_on_the_wrong_side():
    errors, margin, at = long_run.count_errors([1, 0, 1, 0], [0.1, -0.2, -0.01, 0.03])
    assert (errors, at) == (2, 3)
    assert margin == pytest.approx(-0.03)
    assert long_run.count_errors([1, 0], [-0.1, 0.1], polarity=-1.0)[0] == 0


def test_estimate_of_one_bit_at_a_known_q():
    q, log10_rate = long_run.gaussian_estimate([7.034e-3], 0.0, 1e-3, 2 * PS)
    assert q == pytest.approx(7.034)
    assert log10_rate == pytest.approx(math.log10(ndtr(-7.034)))
    assert log10_rate == pytest.approx(-12.0, abs=0.01)


def test_jitter_adds_through_the_slope():
    # 3 mV/ps with 2 ps rms is 6 mV, and with 8 mV of noise 10 mV rms
    q, _ = long_run.gaussian_estimate([0.05], [3e9], 8e-3, 2 * PS)
    assert q == pytest.approx(5.0)


def test_a_large_q_keeps_a_finite_logarithm():
    q_value = 40.0
    assert ndtr(-q_value) == 0.0
    q, log10_rate = long_run.gaussian_estimate([q_value * 1e-3] * 3, 0.0, 1e-3, 0.0)
    series = 1 - q_value ** -2 + 3 * q_value ** -4 - 15 * q_value ** -6
    expected = (-q_value ** 2 / 2 - math.log(q_value * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)
    assert q == pytest.approx(q_value)
    assert math.isfinite(log10_rate)
    assert log10_rate == pytest.approx(expected, abs=1e-6)
    assert log10_rate == pytest.approx(-349.43, abs=0.01)


@pytest.mark.parametrize("margins", [[5e-3, 7e-3], [7e-3, 5e-3]])
def test_the_estimate_averages_the_rate_and_keeps_the_worst_q(margins):
    q, log10_rate = long_run.gaussian_estimate(margins, 0.0, 1e-3, 0.0)
    assert q == pytest.approx(5.0)
    assert log10_rate == pytest.approx(math.log10((ndtr(-5.0) + ndtr(-7.0)) / 2))


def test_no_errors_in_a_million_bits_bound_the_rate_only_to_three_in_a_million():
    assert long_run.rate_bound(0, 10 ** 6) == pytest.approx(-math.log(0.05) / 10 ** 6)
    assert f"{long_run.rate_bound(0, 10 ** 6):.1e}" == "3.0e-06"
    assert long_run.rate_bound(1, 10 ** 6) > long_run.rate_bound(0, 10 ** 6)


# run folders

def write_raw(path, t, names_values):
    names = ["time", *names_values]
    header = ["Title: long run test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {t.size}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([t, *names_values.values()]).astype("<f8")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_run")
    shutil.copy(CASES / "long_run_found.json", folder / "model_found.json")
    for tap, step in standin.tap_steps().items():
        write_raw(folder / f"clock/{tap}_step.raw", step.t, {"v(padp)": step.v / 2, "v(padn)": -step.v / 2})
    return folder


def copy_of(run_folder, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    return folder


def test_a_run_folder_is_read(run_folder, standin_steps):
    case = long_run.read_found(run_folder)
    assert (case.corner, case.trim, case.pre, case.post) == ("tt_25C_1v80", 31, 1, 12)
    assert case.centre == pytest.approx(1280 * PS)
    assert (case.jitter, case.noise) == pytest.approx((2 * PS, 1e-3))
    assert case.offsets[1] == pytest.approx([-2 * PS, 2.5 * PS])
    for tap in link.TAPS:
        assert case.steps[tap].final == pytest.approx(standin_steps[tap].final, rel=1e-6)


def test_the_command_prints_the_figures_and_the_bound(run_folder, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["long_run.py", str(run_folder), "--bits", "3000"])
    assert long_run.main() == 0
    text = capsys.readouterr().out
    assert "bits = 3000\n" in text
    assert "errors = 0\n" in text
    margin = float(text.split("worst_margin_mv = ")[1].split()[0])
    assert 0 < margin < 200
    assert "Gaussian estimate at the eye centre with 2 ps rms random jitter and 1 mV rms noise" in text
    assert "0 errors in 3000 bits bound the rate below 1.0e-03 at 95 % confidence and prove no lower rate" in text


def test_a_missing_folder_fails_the_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["long_run.py", str(tmp_path / "none")])
    assert long_run.main() == 2
    assert "model_found.json is missing" in capsys.readouterr().err


def test_missing_or_garbled_found_file_fails(run_folder, tmp_path):
    folder = copy_of(run_folder, tmp_path)
    (folder / "model_found.json").unlink()
    with pytest.raises(long_run.LongRunError, match="is missing"):
        long_run.read_found(folder)
    shutil.copy(CASES / "long_run_garbled.json", folder / "model_found.json")
    with pytest.raises(long_run.LongRunError, match="not readable JSON"):
        long_run.read_found(folder)
    (folder / "model_found.json").write_text("[1, 2]")
    with pytest.raises(long_run.LongRunError, match="JSON object"):
        long_run.read_found(folder)


@pytest.mark.parametrize("change, message", [
    (lambda found: found["eye"].pop("centre_ps"), "no eye.centre_ps"),
    (lambda found: found["eye"].update(noise_mv_rms="1"), "eye.noise_mv_rms is not a finite number"),
    (lambda found: found["eye"].update(noise_mv_rms=0), "positive noise"),
    (lambda found: found.update(post_code=32), "post code"),
    (lambda found: found.update(pre_code=1.0), "pre code"),
    (lambda found: found.update(trim_code=64), "trim_code"),
    (lambda found: found["edge_offsets_ps"]["rising"].pop(), "4 numbers"),
    (lambda found: found["edge_offsets_ps"]["falling"].__setitem__(2, None), r"falling\[2\]"),
    (lambda found: found["edge_offsets_ps"]["falling"].__setitem__(2, 80.0), "not an offset"),
    (lambda found: found["steps"].pop("pre"), "no steps.pre"),
])
def test_bad_entries_fail(run_folder, tmp_path, change, message):
    folder = copy_of(run_folder, tmp_path)
    found = json.loads((folder / "model_found.json").read_text())
    change(found)
    (folder / "model_found.json").write_text(json.dumps(found))
    with pytest.raises(long_run.LongRunError, match=message):
        long_run.read_found(folder)


def test_a_missing_or_cut_waveform_fails(run_folder, tmp_path):
    folder = copy_of(run_folder, tmp_path)
    raw = folder / "clock/post_step.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(long_run.LongRunError, match="post_step.raw is unreadable"):
        long_run.read_found(folder)
    raw.unlink()
    with pytest.raises(long_run.LongRunError, match="post_step.raw is missing"):
        long_run.read_found(folder)
