"""Sizes read from the device lists."""

import shutil

import pytest

from acm import sizes

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_present_design():
    design = sizes.read_design()
    assert (design.weak.m4.ratio, design.strong.m4.ratio) == pytest.approx((7.2, 0.3))
    assert design.weak.n == 4
    assert (design.a1, design.a2) == (4, 6)
    assert (design.r1_units, design.r2_units, design.output_units) == (210, 216, 277)
    assert design.k == pytest.approx(6 * 210 / (4 * 216))


def test_bus_counts():
    assert sizes.bus_count("R1[209:0]") == 210
    assert sizes.bus_count("R0") == 1


def test_output_fingers_must_be_whole():
    design = sizes.read_design()
    assert sizes.with_ratio(design, a1=2, a2=5).mirror["PO2"].units == 5
    with pytest.raises(sizes.SizeError, match="fraction"):
        sizes.with_ratio(design, a2=4.5)


def test_garbled_cell_fails(tmp_path):
    for path in (sizes.CELLS).glob("*.cell"):
        shutil.copy(path, tmp_path)
    shutil.copy(CASES / "missing_pin.cell", tmp_path / "mirror_sub.cell")
    with pytest.raises(sizes.SizeError, match="mirror_sub.cell"):
        sizes.read_design(tmp_path)
