import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import crossed_report  # noqa: E402

TABLE = ROOT / "tests/cases/crossed_table.md"


def run_folder(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(text)
    return tmp_path


def test_rows_and_misses_reach_the_report(tmp_path):
    rows = crossed_report.read_table(run_folder(tmp_path, TABLE.read_text()) / "spec" / "table.md")
    assert [row["Worst"] for row in rows] == ["1.276", "19.5"]
    text = crossed_report.report([("trim", rows)])
    assert "- trim: trim reach late (19.5 ps at ff_105C_1v71, limit at least 20)" in text
    assert "largest trim step" not in text.split("trim\n----")[0]


@pytest.mark.parametrize("damage", ["missing", "columns", "short row", "empty"])
def test_missing_or_garbled_tables_fail(tmp_path, damage):
    text = TABLE.read_text()
    if damage == "columns":
        text = text.replace("| Worst |", "| Value |")
    elif damage == "short row":
        text = text.replace("| met on the schematic |", "|")
    elif damage == "empty":
        text = "\n".join(text.split("\n")[:2]) + "\n"
    path = tmp_path / "spec" / "table.md"
    if damage != "missing":
        run_folder(tmp_path, text)
    with pytest.raises(ValueError):
        crossed_report.read_table(path)
