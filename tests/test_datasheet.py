from pathlib import Path

import pytest

from jarnic.datasheet import BEGIN, END, fill, read_rows, read_values, table
from jarnic.errors import MeasurementError

CASES = Path(__file__).parent / "cases"


def rows_with_values():
    rows = read_rows(CASES / "datasheet_rows.toml")
    read_values(CASES / "datasheet_values.csv", rows)
    return {row.name: row for row in rows}


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_cells_hold_the_worst_of_temperatures_and_samples():
    rows = rows_with_values()
    text = table(list(rows.values()), "a test run")

    assert "Figures from a test run." in text
    assert line_of(text, "gain_band") == "| gain_band | ≥ 14 dB | 17.95 |  | 16.5 |  |  |  | met | extracted core |"
    assert line_of(text, "nf_900") == "| nf_900 | ≤ 4.5 dB | 3.3 |  |  |  |  | 4.6 | missed | extracted core |"
    assert line_of(text, "iip3").endswith("| met | model |")


def test_missing_values_file(tmp_path):
    rows = read_rows(CASES / "datasheet_rows.toml")
    with pytest.raises(MeasurementError, match="cannot read"):
        read_values(tmp_path / "values.csv", rows)


def test_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text().replace("17.95", "17.9x"))
    with pytest.raises(MeasurementError, match="holds '17.9x'"):
        read_values(path, read_rows(CASES / "datasheet_rows.toml"))


def test_wrong_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,corner\ngain_band,tt\n")
    with pytest.raises(MeasurementError, match="no row, where and value columns"):
        read_values(path, read_rows(CASES / "datasheet_rows.toml"))


def test_table_goes_between_the_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Sheet\n\nbefore\n\n{BEGIN}\nold table\n{END}\n\nafter\n")
    fill(document, "new table")
    text = document.read_text()

    assert "old table" not in text
    assert f"{BEGIN}\nnew table\n{END}" in text
    assert text.startswith("# Sheet\n\nbefore") and text.endswith("after\n")


def test_document_without_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Sheet\n")
    with pytest.raises(MeasurementError, match="table markers"):
        fill(document, "new table")
