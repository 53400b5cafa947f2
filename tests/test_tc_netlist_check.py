"""The TC bench's check that its core is extracted."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import tc_netlist_check  # noqa: E402

CASES = ROOT / "tests" / "cases"


def folder_with(tmp_path, case, log=None):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_schematic_core_fails_and_reports_figure(tmp_path, capsys):
    folder = folder_with(tmp_path, "core_schematic.spice", "tc_ppm = 7.29e+01\n")
    assert tc_netlist_check.main([str(folder)]) == 1
    message = capsys.readouterr().err
    assert "ctat_weak, ctat_strong, mirror_sub, res_array not extracted" in message
    assert "tc_ppm = 7.29e+01" in message


def test_extracted_core_passes(tmp_path):
    assert tc_netlist_check.main([str(folder_with(tmp_path, "core_extracted.spice"))]) == 0


def test_one_cell_missing_fails(tmp_path, capsys):
    text = (CASES / "core_extracted.spice").read_text()
    cut = text.split(".subckt res_array")[0]
    (tmp_path / "cells.spice").write_text(cut)
    assert tc_netlist_check.main([str(tmp_path)]) == 1
    assert "res_array not extracted" in capsys.readouterr().err


def test_schematic_mirror_fails(tmp_path, capsys):
    text = (CASES / "core_extracted.spice").read_text().replace("C0 VREF VSS 3.4f\n", "")
    (tmp_path / "cells.spice").write_text(text)
    assert tc_netlist_check.main([str(tmp_path)]) == 1
    assert "mirror_sub not extracted" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert tc_netlist_check.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
