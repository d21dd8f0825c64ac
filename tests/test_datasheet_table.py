import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402


def values_file(path, skip=()):
    lines = ["row,where,value,unit,netlist"]
    for _, _, row, _, _, corners, _ in datasheet_table.ROWS:
        for index, corner in enumerate(corners):
            if (row, corner) not in skip:
                lines.append(f"{row},{corner},{1.5 + index},x,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def sheet(path):
    path.write_text(f"# title\n\n{datasheet_table.BEGIN}\nSTALE LINE\n{datasheet_table.END}\n\nafter\n")
    return path


def test_table_replaces_the_marked_region_with_each_corner_in_its_column(tmp_path):
    page = sheet(tmp_path / "sheet.md")
    datasheet_table.main(values_file(tmp_path / "values.csv"), "run X", page)
    text = page.read_text()
    assert "STALE LINE" not in text and text.endswith("after\n") and "From run X." in text
    line = next(line for line in text.splitlines() if "| Copy error | 500 uA" in line)
    assert line.split(" | ")[2:6] == ["1.50", "2.50", "3.50", "4.50"]


def test_missing_value_fails(tmp_path):
    page = sheet(tmp_path / "sheet.md")
    with pytest.raises(SystemExit, match="rout at ss_hot"):
        datasheet_table.main(values_file(tmp_path / "values.csv", {("rout", "ss_hot")}), "run", page)


def test_garbled_values_and_missing_markers_fail(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("nothing,here\n1,2\n")
    with pytest.raises(SystemExit):
        datasheet_table.main(garbled, "run", sheet(tmp_path / "sheet.md"))
    bare = tmp_path / "bare.md"
    bare.write_text("# no markers\n")
    with pytest.raises(SystemExit, match="marker"):
        datasheet_table.main(values_file(tmp_path / "values.csv"), "run", bare)
