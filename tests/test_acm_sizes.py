"""Sizes read from the device lists."""

import shutil
from dataclasses import replace

import pytest

from acm import sizes

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_present_design():
    design = sizes.read_design()
    assert (design.weak.m4.ratio, design.strong.m4.ratio) == pytest.approx((19.2, 0.075))
    assert design.weak.n == 4
    assert (design.a1, design.a2) == pytest.approx((1.5, 3.5))
    assert (design.r1_units, design.r2_units, design.output_units) == (274, 245, 298.5)
    assert design.k == pytest.approx(3.5 * 274 / (1.5 * 245))


def test_strong_m4_is_one_unit():
    m4 = sizes.read_design().strong.m4
    assert (m4.series, m4.units) == (1, 1)
    assert m4.ratio == pytest.approx(1.5 / 20)
    assert m4.area == pytest.approx(30.0)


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


def test_cascodes_and_followers_are_found():
    cascode = sizes.read_design().cascode
    assert [device.name for device in cascode.outputs.values()] == ["PQ1", "PQ2"]
    names = {digit: {device.name for device in devices} for digit, devices in cascode.followers.items()}
    assert {"MD1", "MF1"} <= names["1"] and {"MD2", "MF2"} <= names["2"]
    assert not names["1"] & names["2"]


def test_followers_of_a_small_amplifier():
    path = CASES / "mirror_followers.cell"
    cascode = sizes.read_cascode(sizes.read_cell(path), path)
    assert [device.name for device in cascode.followers["1"]] == ["MT1", "MD1", "MF1", "PU1", "PV1"]
    assert [device.name for device in cascode.followers["2"]] == ["MT2", "MD2", "MF2", "PU2", "PV2"]
    assert cascode.outputs["2"].label() == "W=20 L=2 x5"


def test_plain_mirror_has_no_cascode():
    path = CASES / "mirror_plain.cell"
    assert sizes.read_cascode(sizes.read_cell(path), path) is None


@pytest.mark.parametrize("old, new, message", [
    ("PQ2 pfet_01v8_lvt D=VREF G=VC2 S=P2", "PQ2 pfet_01v8_lvt D=VREF G=VC2 S=VREF", "only one output"),
    ("PQ2 pfet_01v8_lvt D=VREF G=VC2", "PQ2 pfet_01v8_lvt D=VREF G=VC1", "one gate"),
    ("MD2 nfet_01v8_lvt D=U2 G=DA2", "MD2 nfet_01v8_lvt D=U2 G=DB2", "senses DA2 and P2"),
    ("MF1 nfet_01v8_lvt D=VC1 G=P1", "MF1 nfet_01v8_lvt D=VC1 G=VC1", "senses DA1 and P1")])
def test_broken_follower_fails(tmp_path, old, new, message):
    text = (CASES / "mirror_followers.cell").read_text()
    assert old in text
    path = tmp_path / "mirror_sub.cell"
    path.write_text(text.replace(old, new))
    with pytest.raises(sizes.SizeError, match=message):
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
    design = sizes.read_design()
    changed = sizes.with_mirror_sizes(design, pmos=(40.0, 10.0), m2=(4.0, 8.0))
    assert changed.mirror["PA2"].label() == "W=40 L=10 x8"
    assert changed.cascode == design.cascode
    assert (changed.weak.m2a.width, changed.weak.m2a.length) == (4.0, 8.0)


def test_garbled_cell_fails(tmp_path):
    for path in (sizes.CELLS).glob("*.cell"):
        shutil.copy(path, tmp_path)
    shutil.copy(CASES / "missing_pin.cell", tmp_path / "mirror_sub.cell")
    with pytest.raises(sizes.SizeError, match="mirror_sub.cell"):
        sizes.read_design(tmp_path)
