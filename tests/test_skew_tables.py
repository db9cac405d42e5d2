"""Clock-path digests of the skew tables, and the committed tables against today's build."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import tables  # noqa: E402

CASES = ROOT / "tests/cases"
CORNERS = ("tt_25C_1v80", "ss_105C_1v71", "ff_n40C_1v89")


def cell(name, width="1"):
    return (f"** sch_path: {name}.sch\n.subckt {name} a b vdd vss\n*.PININFO a:I b:O\n"
            f"XM1 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={width}\n+ nf=1 m=1\n.ends\n")


def clock_path(**widths):
    return "".join(cell(name, widths.get(name, "1")) for name in tables.DIGEST_CELLS)


def test_digest_ignores_comments_blanks_and_line_breaks():
    text = clock_path()
    moved = text.replace("** sch_path: mux4.sch", "* made by the skew bench on another day\n\n")
    moved = moved.replace("W=1\n+ nf=1 m=1", "W=1 nf=1\n+ m=1")
    assert tables.clock_path_digest(moved) == tables.clock_path_digest(text)


@pytest.mark.parametrize("name", tables.DIGEST_CELLS)
def test_digest_follows_every_clock_path_cell(name):
    assert tables.clock_path_digest(clock_path(**{name: "2"})) != tables.clock_path_digest(clock_path())


def test_digest_leaves_other_cells_out():
    assert tables.clock_path_digest(clock_path() + cell("ser16to8")) == tables.clock_path_digest(clock_path())


def test_digest_needs_every_clock_path_cell():
    with pytest.raises(ValueError, match="mux4"):
        tables.clock_path_digest(clock_path().replace(".subckt mux4", ".subckt mux4_old"))


def test_digest_from_several_files_is_that_of_one():
    text = clock_path()
    half = text.index(".subckt driver")
    assert tables.clock_path_digest(text[:half], text[half:]) == tables.clock_path_digest(text)


def fake_build(root, mux4_width="1"):
    for name in tables.DIGEST_CELLS:
        folder = root / ("build/extracted" if name == "mux4" else "build/netlist")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.spice").write_text(cell(name, mux4_width if name == "mux4" else "1"))
    return tables.build_digest(root)


def test_build_digest_reads_the_extracted_mux4(tmp_path):
    assert fake_build(tmp_path) == tables.clock_path_digest(clock_path())
    assert fake_build(tmp_path, mux4_width="6") != tables.clock_path_digest(clock_path())


def test_build_digest_without_the_extraction_fails(tmp_path):
    fake_build(tmp_path)
    (tmp_path / "build/extracted/mux4.spice").unlink()
    with pytest.raises(FileNotFoundError, match="mux4"):
        tables.build_digest(tmp_path)


def stamped(tmp_path, digest):
    path = tmp_path / "table.csv"
    lines = (CASES / "model_skew_table.txt").read_text().splitlines()
    lines[3] = lines[3].replace("5" * 64, digest)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_stale_table_fails_and_current_one_passes(tmp_path):
    today = fake_build(tmp_path)
    tables.check_digest(tables.read_skew_table(stamped(tmp_path, today)), tmp_path)
    with pytest.raises(ValueError, match="make tables"):
        tables.check_digest(tables.read_skew_table(stamped(tmp_path, "0" * 64)), tmp_path)


def test_header_without_a_digest_fails(tmp_path):
    path = tmp_path / "table.csv"
    lines = (CASES / "model_skew_table.txt").read_text().splitlines()
    path.write_text("\n".join(lines[:3] + ["# clock path digest: none"] + lines[4:]) + "\n")
    with pytest.raises(ValueError, match="digest"):
        tables.read_skew_table(path)
    path.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    with pytest.raises(ValueError):
        tables.read_skew_table(path)


def test_publish_refuses_a_stale_table(tmp_path, monkeypatch):
    root = tmp_path / "root"
    today = fake_build(root)
    monkeypatch.setattr(tables, "ROOT", root)
    source = stamped(tmp_path, today)
    assert tables.main([str(source), str(tmp_path / "out.csv"), "--made-by", "make tables"]) == 0
    published = tables.read_skew_table(tmp_path / "out.csv")
    assert (published.made_by, published.digest) == ("make tables", today)
    assert tables.main([str(stamped(tmp_path, "0" * 64)), str(tmp_path / "stale.csv"), "--made-by", "make tables"]) == 1
    assert not (tmp_path / "stale.csv").exists()


# The committed tables must come from today's netlists with mux4 extracted
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_table_matches_todays_build(corner):
    table = tables.read_skew_table(CASES / f"skew_table_{corner}.csv")
    assert table.corner == corner
    assert table.netlist == "schematic, mux4 extracted"
    assert table.made_by == "make tables"
    tables.check_digest(table)
