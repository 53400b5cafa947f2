"""The datasheet's electrical table from values.csv files."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import Row  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"

ROWS = (
    Row("gayvar", "vref", "Output voltage", "middle code", "startup"),
    Row("gayvar", "line", "Line regulation", "1.4 to 1.8 V", "line"),
    Row("gayvar", "spread", "Output spread", "mismatch", "trim", unit="%", scale=100),
    Row("gayvar", "ladder_dnl", "Ladder step error", "one code", "model", model=True),
    Row("gayvar", "startup", "Start-up time", "supply ramp", "startup"),
)
CORE = f"{datasheet.SOURCES['gayvar']}, bench startup"


def by_condition(lines):
    return {(line[0], line[1]): line[2:] for line in lines}


def starting(lines, parameter, condition):
    """Min, typ, max, unit and source of the one line whose condition starts so."""
    found = [line[2:] for line in lines if line[0] == parameter and line[1].startswith(condition)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("case", ["good", "reversed"])
def test_min_typ_max_in_either_order(case):
    lines = datasheet.electrical(CASES / case, ROWS)
    assert starting(lines, "Output voltage", "middle code,") == ["480.5", "500", "520.2", "mV", CORE]
    assert starting(lines, "Line regulation", "1.4 to 1.8 V, -40 C,")[:3] == ["1.6", "1.6", "1.8"]
    assert starting(lines, "Line regulation", "1.4 to 1.8 V, 85 C,")[:3] == ["0.4", "0.5", "0.5"]
    assert starting(lines, "Output spread", "mismatch, 40 C, tt, sigma/mean of 40 samples")[:4] == \
        ["0.9", "0.9", "0.9", "%"]


def test_row_with_no_unit_fails():
    rows = ROWS[:2] + (Row("gayvar", "spread", "Output spread", "mismatch", "trim"),) + ROWS[3:]
    with pytest.raises(datasheet.BadValues, match="spread has no unit"):
        datasheet.electrical(CASES / "good", rows)


def test_row_source_replaces_the_configuration_netlist():
    rows = ROWS[:1] + (Row("gayvar", "line", "Line regulation", "1.4 to 1.8 V", "line", source="ladder alone"),) \
        + ROWS[2:]
    line = starting(datasheet.electrical(CASES / "good", rows), "Line regulation", "1.4 to 1.8 V, -40 C,")
    assert line[4] == "ladder alone, bench line"


def test_reversed_file_lists_corners_as_found():
    table = by_condition(datasheet.electrical(CASES / "reversed", ROWS))
    assert ("Output voltage", "middle code, fast, slow and tt, 2 samples each") in table


def test_row_without_typical_corner_has_no_typ():
    table = by_condition(datasheet.electrical(CASES / "good", ROWS))
    assert table[("Start-up time", "supply ramp, -40 C, 1.4 V, slow, 2 samples")][:3] == ["150", "", "155"]


def test_model_row_names_the_model():
    table = by_condition(datasheet.electrical(CASES / "good", ROWS))
    assert table[("Ladder step error", "one code, tt and fast")] == \
        ["0.1", "0.1", "0.3", "LSB", f"{datasheet.MODEL}, bench model"]


def test_every_configuration_has_a_source():
    assert {row.configuration for row in datasheet.ROWS} == set(datasheet.SOURCES)


def rows_of(configuration):
    """Row name to figure, from a configuration and the files it includes."""
    found, files = {}, [ROOT / "signoff" / f"{configuration}.toml"]
    while files:
        settings = tomllib.loads(files.pop().read_text())
        found |= {spec["name"]: spec["figure"] for spec in settings.get("spec", [])}
        if "include" in settings:
            files.append(ROOT / settings["include"])
    return found


def test_each_line_names_the_bench_of_its_row():
    for row in datasheet.ROWS:
        figures = rows_of(row.configuration)
        assert row.name in figures, f"{row.configuration} has no row {row.name}"
        assert figures[row.name].split(".")[0] == row.bench, row.name


def test_every_row_of_a_configuration_has_a_line():
    for configuration in datasheet.SOURCES:
        known = {row.name for row in datasheet.ROWS if row.configuration == configuration}
        assert set(rows_of(configuration)) == known, configuration


def test_missing_row_fails():
    with pytest.raises(datasheet.BadValues, match="no row ladder_dnl"):
        datasheet.electrical(CASES / "missing_row", ROWS)


def test_garbled_value_fails():
    with pytest.raises(datasheet.BadValues, match="'480.5.1' is not a number"):
        datasheet.electrical(CASES / "garbled", ROWS)


def test_row_the_table_does_not_know_fails():
    with pytest.raises(datasheet.BadValues, match="no datasheet line: startup"):
        datasheet.electrical(CASES / "good", ROWS[:-1])


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.BadValues, match="cannot read"):
        datasheet.electrical(tmp_path, ROWS)


def test_document_is_created_and_filled_between_markers(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROWS", ROWS)
    document = tmp_path / "doc" / "datasheet.md"
    assert datasheet.main([str(CASES / "good"), "--doc", str(document)]) == 0
    text = document.read_text()
    assert text.startswith("# Gayvar datasheet\n\n<!-- table: electrical -->\n")
    assert "| Output voltage | middle code, tt, slow and fast, 2 samples each | 480.5 | 500 | 520.2 |" in text
    assert text.endswith("<!-- end table -->\n")


def test_text_outside_markers_is_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROWS", ROWS)
    document = tmp_path / "datasheet.md"
    document.write_text("# Sheet\n\nbefore\n<!-- table: electrical -->\nold table\n<!-- end table -->\nafter\n")
    assert datasheet.main([str(CASES / "good"), "--doc", str(document)]) == 0
    first = document.read_text()
    assert first.startswith("# Sheet\n\nbefore\n<!-- table: electrical -->\n")
    assert first.endswith("<!-- end table -->\nafter\n")
    assert "old table" not in first
    assert datasheet.main([str(CASES / "good"), "--doc", str(document)]) == 0
    assert document.read_text() == first


def test_document_without_markers_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "ROWS", ROWS)
    document = tmp_path / "datasheet.md"
    document.write_text("# Sheet\n\n<!-- table: electrical -->\n")
    assert datasheet.main([str(CASES / "good"), "--doc", str(document)]) == 1
    assert "expected one" in capsys.readouterr().err
    assert document.read_text() == "# Sheet\n\n<!-- table: electrical -->\n"

