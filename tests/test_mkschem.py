"""Schematic generator on small device lists and on the committed cells."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mkschem  # noqa: E402

CASES = ROOT / "tests" / "cases"


def instances(text):
    return [line for line in text.splitlines() if line.startswith("C {sky130_fd_pr/")]


def labels(text):
    return [line.split("lab=")[1].rstrip("}") for line in text.splitlines() if line.startswith("C {lab_pin.sym}")]


def test_divider_devices_and_nets(tmp_path):
    assert mkschem.main([str(CASES / "divider.cell"), "--out", str(tmp_path)]) == 0
    schematic = (tmp_path / "divider.sch").read_text()
    assert len(instances(schematic)) == 2
    assert "name=R1[1:0] L=10 mult=1 model=res_high_po_1p41" in schematic
    assert "W=1 L=0.15 nf=1 mult=1 ad=" in schematic
    assert sorted(labels(schematic)) == sorted(["r[0:0],MID", "TOP,r[0:0]", "VSS", "MID", "EN", "VSS", "VSS"])
    assert "shorts the lower half" in schematic


def test_symbol_pins_in_port_order(tmp_path):
    mkschem.main([str(CASES / "divider.cell"), "--out", str(tmp_path)])
    symbol = (tmp_path / "divider.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert pins == ["TOP", "MID", "VSS", "EN"]


def test_missing_pin_is_refused(tmp_path, capsys):
    assert mkschem.main([str(CASES / "missing_pin.cell"), "--out", str(tmp_path)]) == 1
    assert "no net on B" in capsys.readouterr().err
    assert not (tmp_path / "missing_pin.sch").exists()


@pytest.mark.parametrize("source", sorted((ROOT / "cells" / "src").glob("*.cell")), ids=lambda path: path.stem)
def test_committed_schematic_is_generated(tmp_path, source):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "mkschem.py"), str(source.relative_to(ROOT)),
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for suffix in (".sch", ".sym"):
        committed = (ROOT / "cells" / f"{source.stem}{suffix}").read_text()
        assert (tmp_path / f"{source.stem}{suffix}").read_text() == committed


def test_names_differing_in_case_are_refused(tmp_path, capsys):
    assert mkschem.main([str(CASES / "case_clash.cell"), "--out", str(tmp_path)]) == 1
    assert "T4 and t4 differ only in case" in capsys.readouterr().err
