"""Sizes read from the device lists."""

import shutil
from dataclasses import replace

import pytest

from acm import sizes

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_present_design():
    design = sizes.read_design()
    assert (design.weak.m4.ratio, design.strong.m4.ratio) == pytest.approx((19.2, 0.1125))
    assert design.weak.n == 4
    assert (design.a1, design.a2) == pytest.approx((1.5, 3.5))
    assert (design.r1_units, design.r2_units, design.output_units) == (261, 221, 278.5)
    assert design.k == pytest.approx(3.5 * 261 / (1.5 * 221))


def test_strong_m4_is_read_as_its_stack():
    m4 = sizes.read_design().strong.m4
    assert (m4.series, m4.units) == (2, 3)
    # 3 x 1.5 / (2 x 20), and six units of 30 um2
    assert m4.ratio == pytest.approx(0.1125)
    assert m4.area == pytest.approx(180.0)


def test_stack_of_three_in_series():
    path = CASES / "stacks.cell"
    m4 = sizes.transistor(sizes.read_cell(path), "M4", path)
    assert (m4.series, m4.units) == (3, 2)
    assert m4.ratio == pytest.approx(2 * 2.0 / (3 * 10.0))
    assert m4.area == pytest.approx(6 * 20.0)
    assert m4.label() == "W=2 L=10, 3 in series by 2"


@pytest.mark.parametrize("name, message", [("MU", "unequal unit counts"), ("MT", "used outside it"),
                                           ("MP", "one series chain"), ("MW", "one series chain"),
                                           ("MX", "no device MX")])
def test_bad_stack_fails(name, message):
    path = CASES / "stacks.cell"
    with pytest.raises(sizes.SizeError, match=message):
        sizes.transistor(sizes.read_cell(path), name, path)


def test_gains_from_unit_counts():
    design = sizes.read_design()
    # an output unit is a quarter of the 8-unit loop diode's N I, so half a generator current
    fewer = replace(design.mirror["PO1"], units=3)
    assert replace(design, mirror={**design.mirror, "PO1": fewer}).a1 == pytest.approx(1.5)
    # the same W/L from a narrower unit
    narrow = replace(design.mirror["PO2"], width=40.0, units=6)
    assert replace(design, mirror={**design.mirror, "PO2": narrow}).a2 == pytest.approx(1.5)


def test_cascode_is_found():
    cascode = sizes.read_design().cascode
    assert [device.name for device in cascode.outputs.values()] == ["PQ1", "PQ2"]
    assert (cascode.diode.name, cascode.sink.name, cascode.copies) == ("PK", "M2c", "1")


def test_plain_mirror_has_no_cascode():
    path = CASES / "mirror_plain.cell"
    assert sizes.read_cascode(sizes.read_cell(path), path) is None


def test_one_cascoded_output_fails(tmp_path):
    text = (sizes.CELLS / "mirror_sub.cell").read_text().replace("PQ2 pfet_01v8_lvt D=VREF G=VC S=P2",
                                                                 "PQ2 pfet_01v8_lvt D=VREF G=VC S=VREF")
    path = tmp_path / "mirror_sub.cell"
    path.write_text(text)
    with pytest.raises(sizes.SizeError, match="only one output"):
        sizes.read_cascode(sizes.read_cell(path), path)


def test_bus_counts():
    assert sizes.bus_count("R1[251:0]") == 252
    assert sizes.bus_count("R0") == 1


def test_output_fingers_must_be_whole():
    design = sizes.read_design()
    changed = sizes.with_ratio(design, a1=2, a2=3.5)
    assert (changed.mirror["PO1"].units, changed.mirror["PO2"].units) == (4, 7)
    with pytest.raises(sizes.SizeError, match="fraction"):
        sizes.with_ratio(design, a2=4.25)


def test_mirror_sizes_keep_the_cascodes():
    design = sizes.with_mirror_sizes(sizes.read_design(), pmos=(40.0, 10.0), m2=(4.0, 8.0))
    assert design.mirror["PA2"].label() == "W=40 L=10 x8"
    assert design.cascode.outputs["2"].label() == "W=80 L=2 x7"
    assert design.cascode.sink.label() == "W=4 L=8"


def test_garbled_cell_fails(tmp_path):
    for path in (sizes.CELLS).glob("*.cell"):
        shutil.copy(path, tmp_path)
    shutil.copy(CASES / "missing_pin.cell", tmp_path / "mirror_sub.cell")
    with pytest.raises(sizes.SizeError, match="mirror_sub.cell"):
        sizes.read_design(tmp_path)
