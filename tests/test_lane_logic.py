"""lane_cosim through d_cosim into the transistor output register, tt."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/lane_cosim.sp"
FILE_LIST = ROOT / "rtl/spindle_logic.f"
WRAPPER = ROOT / "tb/lane_cosim.sv"

VDD = 1.8
CKLD_PERIOD = 4e-9
SAMPLE_AFTER_EDGE = 3e-9

# CKLD edges at k * 4 ns with rst_n released at 6 ns. The logic raises bias_en after edge 4,
# run_d and the trim codes after edge 7, and pre and post one word later, after edge 9.
# outreg launches run after edge 8 and the first half-word after edge 11, so the divider
# captures an idle word (1010 at the pad) first.
BIAS_EDGE = 4
TRIM_EDGE = 7
TAP_EDGE = 9
RUN_LAUNCH_EDGE = 8
DATA_LAUNCH_EDGE = 11
LAST_EDGE = 16
IDLE_WORD = 0x5555

# Codes given to the wrapper as plusargs in the deck
LANE_CODES = {"pre": 3, "post": 28, "trim90": 29, "trim270": 35}
RESET_CODES = {"pre": 0, "post": 0, "trim90": 32, "trim270": 32}
BUS_WIDTHS = {"pre": 4, "post": 5, "trim90": 6, "trim270": 6}

class CosimError(RuntimeError):
    pass


def prbs7(count):
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def half_words(count):
    bits = prbs7(16 * count)
    return [sum(bits[16 * index + bit] << bit for bit in range(16)) for index in range(count)]


def columns():
    names = ["time", "v(ckld)", "v(run)"] + [f"v(hw{bit})" for bit in range(16)] + ["v(bias_en)"]
    for bus, width in BUS_WIDTHS.items():
        separator = "_" if bus.startswith("trim") else ""
        names += [f"v({bus}{separator}{bit})" for bit in range(width)]
    return names + ["v(data_take)"]


def build(folder, with_logic=True):
    (folder / "build/rtl").mkdir(parents=True, exist_ok=True)
    (folder / "build/netlist").mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    if with_logic:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", "lane_cosim", "-o", str(folder / "build/rtl/lane_cosim.vvp"),
             "-c", str(FILE_LIST), str(WRAPPER)],
            cwd=ROOT, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise CosimError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # xschem's temporary folder in the test's own folder, as the Makefile gives each schematic
    (folder / "xschem_tmp").mkdir(parents=True, exist_ok=True)
    netlisted = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
         "--tcl", f"set top_is_subckt 1; set undo_type memory; set XSCHEM_TMP_DIR {folder / 'xschem_tmp'}",
         "-o", str(folder / "build/netlist"), "xschem/outreg.sch"],
        cwd=ROOT, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True)
    if netlisted.returncode != 0 or not (folder / "build/netlist/outreg.spice").exists():
        raise CosimError(f"xschem did not netlist outreg:\n{netlisted.stdout}{netlisted.stderr}")


def run_deck(folder, deck_text=None):
    deck = str(DECK)
    if deck_text is not None:
        deck = "lane_cosim.sp"
    try:
        spice.run(folder, deck, deck_text, ["lane_cosim.txt"], ["Cannot open"])
    except spice.SpiceError as error:
        log = (folder / "lane_cosim.log").read_text(errors="replace")
        raise CosimError(f"{error}\n{log[-2000:]}") from None

    table = folder / "lane_cosim.txt"
    with open(table) as handle:
        names = handle.readline().split()
    if names != columns():
        raise CosimError(f"unexpected columns in the waveform table: {names}")
    return np.loadtxt(table, skiprows=1)


def levels_at(data, when, first, count, names):
    time = data[:, 0]
    if when > time[-1]:
        raise CosimError(f"waveform ends at {time[-1] * 1e9:.1f} ns, before {when * 1e9:.1f} ns")
    levels = [np.interp(when, time, data[:, column]) for column in range(first, first + count)]
    for name, level in zip(names, levels):
        if 0.2 * VDD < level < 0.8 * VDD:
            raise CosimError(f"{name} is at {level:.2f} V at {when * 1e9:.1f} ns")
    return [int(level > VDD / 2) for level in levels]


def decode(data, edges):
    """Run bit and hw word after each CKLD edge, read 3 ns after it at full swing."""
    words = []
    names = ["run"] + [f"hw[{bit}]" for bit in range(16)]
    for edge in edges:
        bits = levels_at(data, edge * CKLD_PERIOD + SAMPLE_AFTER_EDGE, 2, 17, names)
        words.append((bits[0], sum(bit << index for index, bit in enumerate(bits[1:]))))
    return words


def codes(data, when):
    """bias_en and the four code buses from the logic at one instant."""
    values = {"bias_en": levels_at(data, when, 19, 1, ["bias_en"])[0]}
    column = 20
    for bus, width in BUS_WIDTHS.items():
        bits = levels_at(data, when, column, width, [f"{bus}[{bit}]" for bit in range(width)])
        values[bus] = sum(bit << index for index, bit in enumerate(bits))
        column += width
    return values


def first_rise(data, column):
    time, level = data[:, 0], data[:, column]
    above = np.nonzero(level > VDD / 2)[0]
    if len(above) == 0 or above[0] == 0:
        raise CosimError(f"column {column} never rises through mid-swing")
    i = above[0]
    return time[i - 1] + (VDD / 2 - level[i - 1]) * (time[i] - time[i - 1]) / (level[i] - level[i - 1])


# The tests on one run share an xdist group, so that make test runs the deck once, not once a worker.
@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    build(folder)
    return run_deck(folder)


@pytest.mark.xdist_group("lane_cosim_4g")
def test_prbs_half_words_leave_the_flops_in_order(waveforms):
    edges = range(1, LAST_EDGE + 1)
    words = decode(waveforms, edges)
    expected = half_words(LAST_EDGE + 1 - DATA_LAUNCH_EDGE)
    for edge, (run, word) in zip(edges, words):
        assert run == int(edge >= RUN_LAUNCH_EDGE), f"run wrong after edge {edge}"
        want = expected[edge - DATA_LAUNCH_EDGE] if edge >= DATA_LAUNCH_EDGE else IDLE_WORD
        assert word == want, f"hw after edge {edge} is {word:04x}, expected {want:04x}"


@pytest.mark.xdist_group("lane_cosim_4g")
def test_launch_edges(waveforms):
    # run and hw[1] (0 in the idle word, 1 in the first PRBS7 half-word) rise one clock-to-Q
    # after their launch edges
    run_rise = first_rise(waveforms, 2)
    data_rise = first_rise(waveforms, 4)
    assert 0.1e-9 < run_rise - RUN_LAUNCH_EDGE * CKLD_PERIOD < 1e-9
    assert 0.1e-9 < data_rise - DATA_LAUNCH_EDGE * CKLD_PERIOD < 1e-9


@pytest.mark.xdist_group("lane_cosim_4g")
def test_take_strobe_marks_the_edges_that_take_words(waveforms):
    # high through each cycle that ends on a take edge, read mid-cycle: every other edge from
    # the first data edge at 4 Gb/s
    column = columns().index("v(data_take)")
    high = [edge for edge in range(1, LAST_EDGE + 1)
            if levels_at(waveforms, (edge - 0.5) * CKLD_PERIOD, column, 1, ["data_take"])[0]]
    assert high == list(range(DATA_LAUNCH_EDGE, LAST_EDGE + 1, 2))


@pytest.fixture(scope="module")
def waveforms_2g(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim_2g")
    build(folder)
    text = DECK.read_text()
    assert '"+trim270=35"' in text
    return run_deck(folder, text.replace('"+trim270=35"', '"+trim270=35" "+rate=2"'))


def test_rate_2_takes_later_and_launches_through_the_held_path(waveforms_2g):
    # MODE lands before data mode, the first word is taken two edges later than at 4 Gb/s and
    # leaves one edge after its take edge, each bit twice
    take_edge = DATA_LAUNCH_EDGE + 2
    column = columns().index("v(data_take)")
    high = [edge for edge in range(1, LAST_EDGE + 1)
            if levels_at(waveforms_2g, (edge - 0.5) * CKLD_PERIOD, column, 1, ["data_take"])[0]]
    assert high == [take_edge]
    doubled = [bit for bit in prbs7(24) for _ in range(2)]
    expected = [sum(doubled[16 * index + bit] << bit for bit in range(16)) for index in range(3)]
    words = [word for _, word in decode(waveforms_2g, range(1, LAST_EDGE + 1))]
    assert words[:take_edge] == [IDLE_WORD] * take_edge
    assert words[take_edge:] == expected[:LAST_EDGE - take_edge]


@pytest.mark.xdist_group("lane_cosim_4g")
def test_bias_and_codes_follow_the_bring_up(waveforms):
    bias_rise = first_rise(waveforms, 19)
    assert 0.3e-9 < bias_rise - BIAS_EDGE * CKLD_PERIOD < 0.8e-9
    before = codes(waveforms, TRIM_EDGE * CKLD_PERIOD - 0.5e-9)
    trims = codes(waveforms, TRIM_EDGE * CKLD_PERIOD + 1.5e-9)
    after = codes(waveforms, TAP_EDGE * CKLD_PERIOD + 1.5e-9)
    assert before == {"bias_en": 1, **RESET_CODES}
    assert trims == {"bias_en": 1, **RESET_CODES, "trim90": LANE_CODES["trim90"], "trim270": LANE_CODES["trim270"]}
    assert after == {"bias_en": 1, **LANE_CODES}


def short_deck(text):
    assert "tran 5p 68n" in text
    return text.replace("tran 5p 68n", "tran 5p 2n")


def test_missing_logic_fails_clearly(tmp_path):
    build(tmp_path, with_logic=False)
    with pytest.raises(CosimError, match="lane_cosim.vvp"):
        run_deck(tmp_path, short_deck(DECK.read_text()))


def test_missing_code_fails_clearly(tmp_path):
    build(tmp_path)
    text = DECK.read_text()
    assert '"+post=28"' in text
    with pytest.raises(CosimError, match=r"\+post=N is missing"):
        run_deck(tmp_path, short_deck(text.replace(' "+post=28"', "")))


def synthetic(words, runs, bus_values=None, stop=52e-9, step=0.1e-9):
    time = np.arange(0.0, stop, step)
    data = np.zeros((len(time), len(columns())))
    data[:, 0] = time
    for edge, (word, run) in enumerate(zip(words, runs)):
        window = (time >= edge * CKLD_PERIOD + 0.5e-9) & (time < (edge + 1) * CKLD_PERIOD + 0.5e-9)
        data[window, 2] = VDD * run
        for bit in range(16):
            data[window, 3 + bit] = VDD * ((word >> bit) & 1)
    if bus_values is not None:
        data[:, 19] = VDD * bus_values["bias_en"]
        column = 20
        for bus, width in BUS_WIDTHS.items():
            for bit in range(width):
                data[:, column + bit] = VDD * ((bus_values[bus] >> bit) & 1)
            column += width
    return data


def test_decode_known_answer():
    words = [0, 0x0001, 0x8000, 0x207F, 0x8A18]
    data = synthetic(words, [0, 0, 1, 1, 1])
    assert decode(data, range(5)) == [(0, 0), (0, 0x0001), (1, 0x8000), (1, 0x207F), (1, 0x8A18)]
    assert half_words(2) == [0x207F, 0x8A18]


def test_codes_known_answer():
    # unequal codes on every bus, so a swapped bus or bit order shows
    values = {"bias_en": 1, "pre": 0b0011, "post": 0b10110, "trim90": 0b000101, "trim270": 0b110000}
    data = synthetic([0] * 4, [0] * 4, values)
    assert codes(data, 5e-9) == values


def test_decode_refuses_mid_swing_and_short_waveforms():
    data = synthetic([0x1234] * 13, [1] * 13)
    data[:, 7] = VDD / 2
    with pytest.raises(CosimError, match=r"hw\[4\]"):
        decode(data, range(3))
    with pytest.raises(CosimError, match="waveform ends"):
        decode(synthetic([0] * 4, [0] * 4, stop=16e-9), range(5))
