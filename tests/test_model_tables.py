"""Skew table: W2-W1 against trim code from two anchor runs, its file and its reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import tables  # noqa: E402

CASES = ROOT / "tests/cases"
PS = 1e-12
DIGEST = "5" * 64
STAMP = ("schematic, mux4 extracted", "make tables", DIGEST)


@pytest.mark.parametrize("far_code", [0, 63])
def test_line_through_the_anchors(far_code):
    before = 3.0 * PS
    far = before - 2.2 * PS * (far_code - 32)
    table = tables.linear_skew_table(before, far_code, far)
    assert table.shape == (64,)
    assert table[32] == pytest.approx(before)
    assert table[0] == pytest.approx(before + 2.2 * PS * 32)
    assert table[63] == pytest.approx(before - 2.2 * PS * 31)
    assert table[40] == pytest.approx(before - 2.2 * PS * 8)


def test_line_keeps_a_wrong_sign():
    # a trim on the wrong phase moves W2-W1 the other way, and the table must show it
    table = tables.linear_skew_table(0.0, 63, 60 * PS)
    assert table[63] > table[32] > table[0]


def test_table_file_text(tmp_path):
    table = tables.linear_skew_table(3.0 * PS, 63, (3.0 - 2 * 1.1 * 31) * PS)
    path = tmp_path / "table.txt"
    tables.write_skew_table(path, table, 0.6e-3 / PS, 0.15e-3, 0.1e-3, 121e-9, "tt_25C_1v80", 0, 0,
                            "lane.py skew (schematic)", *STAMP)
    lines = path.read_text().splitlines()
    assert lines[:10] == ["# skew table, corner tt_25C_1v80, quad_ps 0, sample 0, from lane.py skew (schematic)",
                          "# netlist: schematic, mux4 extracted", "# made by: make tables",
                          f"# clock path digest: {DIGEST} over clkquad clkbuf mux4 mux4_pre mux4_post driver pad_esd dcd_detect",
                          "gain_mv_per_ps 0.600", "offset_mv 0.150", "noise_mv 0.100", "tau_ns 121.0",
                          "code w2_w1_ps", "0 73.40"]
    assert lines[-1] == "63 -65.20" and len(lines) == 73
    assert path.read_text() == (CASES / "model_skew_table.txt").read_text()


def test_round_trip(tmp_path):
    table = np.linspace(40, -40, 64) * PS
    path = tmp_path / "table.txt"
    tables.write_skew_table(path, table, 0.52e-3 / PS, -4.5e-3, 1.2e-3, 60e-9, "ff_n40C_1v89", -15, 3,
                            "lane.py skew (extracted)", "schematic", "bench/lane.py skew", "a" * 64)
    read = tables.read_skew_table(path)
    assert (read.corner, read.quad_ps, read.sample, read.run) == ("ff_n40C_1v89", -15, 3, "lane.py skew (extracted)")
    assert (read.netlist, read.made_by, read.digest) == ("schematic", "bench/lane.py skew", "a" * 64)
    assert read.gain == pytest.approx(0.52e-3 / PS)
    assert (read.offset, read.noise, read.tau) == pytest.approx((-4.5e-3, 1.2e-3, 60e-9))
    assert read.w2_w1 == pytest.approx(table, abs=0.005 * PS)


def test_reads_the_case():
    read = tables.read_skew_table(CASES / "model_skew_table.txt")
    assert read.w2_w1[32] == pytest.approx(3.0 * PS) and read.w2_w1[0] == pytest.approx(73.4 * PS)


# bad input

@pytest.mark.parametrize("name, message", [
    ("missing_row", "lines"), ("bad_header", "header"), ("swapped_codes", "should give code 14"),
    ("nan", "not finite"), ("no_gain", "gain_mv_per_ps"), ("text", "not a number"),
])
def test_garbled_tables(name, message):
    with pytest.raises(ValueError, match=message):
        tables.read_skew_table(CASES / f"model_skew_table_{name}.txt")


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_skew_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("arguments", [
    (0.0, 40, 1e-12),
    (0.0, 32, 1e-12),
    (float("nan"), 63, 1e-12),
    (0.0, 0, float("inf")),
    ("before", 63, 1e-12),
])
def test_bad_anchors(arguments):
    with pytest.raises(ValueError):
        tables.linear_skew_table(*arguments)


@pytest.mark.parametrize("change", [
    {"w2_w1": np.zeros(63)}, {"corner": "tt 25C"}, {"corner": ""}, {"run": "two\nlines"},
    {"gain": -0.6e-3 / PS}, {"tau": 0.0}, {"noise": float("inf")}, {"sample": -1},
    {"netlist": "extracted"}, {"made_by": ""}, {"digest": "5" * 63}, {"digest": "G" * 64},
])
def test_bad_table_values(tmp_path, change):
    values = {"w2_w1": np.zeros(64), "gain": 0.6e-3 / PS, "offset": 0.0, "noise": 0.1e-3, "tau": 100e-9,
              "corner": "tt_25C_1v80", "quad_ps": 0, "sample": 0, "run": "lane.py skew (schematic)",
              "netlist": STAMP[0], "made_by": STAMP[1], "digest": DIGEST}
    values.update(change)
    with pytest.raises(ValueError):
        tables.write_skew_table(tmp_path / "table.txt", **values)
