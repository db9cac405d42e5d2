"""The model bench's figures and codes at 4, 2 and 1 Gb/s."""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import lane  # noqa: E402
import training  # noqa: E402


def trained(pre, post, width_ui, repeat, height=0.1):
    eye = SimpleNamespace(width_ui=width_ui, width_ps=width_ui * repeat * 250.0, height=height, repeat=repeat)
    return SimpleNamespace(pre=pre, post=post, eye=eye)


@pytest.fixture
def found():
    rates = {4: trained(3, 24, 0.71, 1), 2: trained(9, 30, 0.86, 2, 0.08), 1: trained(15, 31, 0.93, 4, 0.06)}
    return {"training": rates[4], "rates": rates, "calibration": {"loop": {"code": 33}},
            "tap_spacing": {"pre": 1.25, "post": -0.5}}


def test_codes_at_each_rate(found):
    assert lane.rate_codes(found, 4) == {"pre": 3, "post": 24}
    assert lane.rate_codes(found, 2) == {"pre": 9, "post": 30}
    assert lane.rate_codes(found, 1) == {"pre": 15, "post": 31}


@pytest.mark.parametrize("gbps", [3, 0, "2", None])
def test_codes_at_a_rate_not_trained(found, gbps):
    with pytest.raises(lane.BenchError, match="no FFE codes"):
        lane.rate_codes(found, gbps)


def test_codes_from_a_run_that_trained_only_4_gbps(found):
    del found["rates"][1]
    with pytest.raises(lane.BenchError, match="only at 4, 2 Gb/s"):
        lane.rate_codes(found, 1)
    with pytest.raises(lane.BenchError):
        lane.rate_codes({"training": found["training"]}, 2)


def test_printed_figures_keep_their_names_and_add_the_rates(found, capsys):
    lane.print_model(found)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert figures == {
        "stat_width_ui": "0.7100", "stat_height_mv": "100.00", "pre_code": "3", "post_code": "24",
        "post_fraction": "0.7742", "trim_code": "33",
        "tap_spacing_pre_ps": "1.25", "tap_spacing_post_ps": "-0.50",
        "stat_width_2g_ui": "0.8600", "stat_width_2g_ps": "430.0", "stat_height_2g_mv": "80.00",
        "pre_code_2g": "9", "post_code_2g": "30",
        "stat_width_1g_ui": "0.9300", "stat_width_1g_ps": "930.0", "stat_height_1g_mv": "60.00",
        "pre_code_1g": "15", "post_code_1g": "31",
    }


@pytest.mark.parametrize("post, fraction", [(31, "1.0000"), (0, "0.0000"), (13, "0.4194")])
def test_post_fraction_is_the_code_over_31(found, capsys, post, fraction):
    found["training"].post = post
    lane.print_model(found)
    assert re.search(r"^post_fraction = (\S+)$", capsys.readouterr().out, re.M)[1] == fraction


def test_flag_lines_name_the_tap_the_code_and_the_end():
    result = training.Training(pre=0, post=31, eye=None, ranges={"pre": (0, 15), "post": (0, 31)})
    assert lane.range_flags(result, " at 2 Gb/s") == [
        "training at 2 Gb/s: flag: pre code 0 is the lowest of its range (0 to 15)",
        "training at 2 Gb/s: flag: post code 31 is the highest of its range (0 to 31)",
    ]
    inside = training.Training(pre=15, post=12, eye=None, ranges={"pre": (0, 15), "post": (0, 31)})
    assert lane.range_flags(inside) == ["training: flag: pre code 15 is the highest of its range (0 to 15)"]


def test_flag_lines_need_the_ranges():
    with pytest.raises(ValueError, match="no post range"):
        lane.range_flags(training.Training(pre=3, post=31, eye=None, ranges={"pre": (0, 15)}))


@pytest.mark.parametrize("rates", [(2, 1), (4, 3), (4, 2, 2), ()])
def test_model_trains_at_4_gbps_first_and_at_known_rates(rates):
    # the rates are checked before any simulation starts
    with pytest.raises(lane.BenchError, match="4 Gb/s first"):
        lane.model({}, lane.CpuLog(), rates=rates)
