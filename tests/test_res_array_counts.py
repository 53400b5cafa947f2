"""Unit counts of res_array in the device list, the layout script and the ratio bench."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STRINGS = {"R1", "R2", "R3"}


def cell_counts(text):
    found = re.findall(r"^(R[123])\[(\d+):0\]\s", text, re.M)
    return {name: int(top) + 1 for name, top in found}


def layout_counts(text):
    return {name: int(value) for name, value in re.findall(r"^set count\((R[123])\) (\d+)\s*$", text, re.M)}


def bench_counts(text):
    return {f"R{index}": int(value) for index, value in re.findall(r"^let units([123]) = (\d+)\s*$", text, re.M)}


def test_counts_agree():
    cell = cell_counts((ROOT / "cells/src/res_array.cell").read_text())
    assert set(cell) == STRINGS
    assert layout_counts((ROOT / "layout/res_array.tcl").read_text()) == cell
    assert bench_counts((ROOT / "benches/res_array_ratio.sp").read_text()) == cell


def test_known_counts():
    text = "R1[209:0] res_high_po_1p41 P=SR1\nR2[215:0] res_high_po_1p41 P=SR2\nRD[7:0] res_high_po_1p41 P=VSS\n"
    assert cell_counts(text) == {"R1": 210, "R2": 216}
    assert layout_counts("set count(R1) 211\nset count(R2) 216\n") == {"R1": 211, "R2": 216}
    assert bench_counts("let units1 = 216\nlet units2 = 210\n") == {"R1": 216, "R2": 210}


def test_garbled_or_missing_lines_are_not_counted():
    assert cell_counts("R1[209] res_high_po_1p41\nR2[x:0] res_high_po_1p41\n") == {}
    assert layout_counts("set count(R1) 21O\n# set count(R2) 216\n") == {}
    assert set(bench_counts("let units1 = 210\n")) != STRINGS
