"""Device counts and added capacitance of scripts/extraction_summary.py on a known pair of netlists."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import extraction_summary as summary  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "extraction_schematic.spice"
EXTRACTED = CASES / "extraction_extracted.spice"


def counts(path):
    _, ports, devices, _ = summary.read_cell(path.read_text())
    instances, units = summary.device_counts(devices, ports)
    return {key[::2]: (instances[key], units[key]) for key in units}


def rows(text, title):
    lines = text.split(title)[1].strip().split("\n\n")[0].splitlines()[2:]
    return {cells[0]: cells[1:] for cells in (re.split(r"\s{2,}", line) for line in lines)}


def test_known_counts():
    assert counts(SCHEMATIC) == {
        ("nfet_01v8", "active"): (1, 3),
        ("res_high_po_1p41", "A-B"): (2, 2),
        ("res_high_po_1p41", "dummy"): (1, 1),
    }
    assert counts(EXTRACTED) == {
        ("nfet_01v8", "active"): (3, 3),
        ("nfet_01v8", "dummy"): (1, 1),
        ("res_high_po_1p41", "A-B"): (2, 2),
        ("res_high_po_1p41", "dummy"): (2, 2),
    }


def test_known_added_capacitance():
    text = summary.summary(SCHEMATIC.read_text(), EXTRACTED.read_text())
    table = rows(text, "capacitance added by extraction (fF)")
    assert table["A"] == ["7.5", "3.4", "10.9", "B 3.0"]
    assert table["B"] == ["2.2", "3.0", "5.2", "A 3.0"]
    assert table["inside A-B"] == ["1.1", "0.4", "1.5", "A 0.4"]


def test_largest_neighbour_in_either_order():
    forward = [("A", "B", 3e-15), ("A", "N1", 0.4e-15)]
    for capacitors in (forward, forward[::-1]):
        _, coupling = summary.net_capacitance(capacitors, {"A"}, "VSS")
        assert max(coupling.items(), key=lambda item: item[1])[0] == "B"


def test_spice_numbers():
    assert summary.spice_number("2.5716e-16") == pytest.approx(2.5716e-16)
    assert summary.spice_number("15f") == pytest.approx(15e-15)
    assert summary.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(summary.NetlistError):
        summary.spice_number("2.2x-15")


def test_garbled_netlist_fails(capsys):
    assert summary.main([str(SCHEMATIC), str(CASES / "extraction_garbled.spice")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert summary.main([str(SCHEMATIC), str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_other_ports_fail(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(EXTRACTED.read_text().replace(".subckt pair A B VSS", ".subckt pair B A VSS"))
    assert summary.main([str(SCHEMATIC), str(other)]) == 1
    assert "ports differ" in capsys.readouterr().err


def test_truncated_netlist_fails(tmp_path, capsys):
    cut = tmp_path / "cut.spice"
    cut.write_text(EXTRACTED.read_text().split("Cw2")[0])
    assert summary.main([str(SCHEMATIC), str(cut)]) == 1
    assert "no .ends" in capsys.readouterr().err
