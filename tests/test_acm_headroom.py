"""Saturation margins and node room on a typed-in operating point."""

import pytest

from acm import headroom
from acm.bias import Bias
from acm.sizes import read_design


class Extractor:
    def __init__(self, gate):
        self.gate = gate

    def at(self, celsius):
        return self.gate, 1.0, 0.0


def typed_point(pmos_threshold=0.6, cascode_threshold=0.4):
    """n = 1, U_T = 20 mV, i_f = 3: |V_GB| = V_T0 + n V_SB, V_DSsat = 100 mV."""
    point = {}
    for name, device in read_design().devices():
        vt0 = pmos_threshold if device.model.startswith("pfet") else 0.45
        point[name] = Bias(device, 1e-7, 1.0, cascode_threshold if name.startswith("PQ") else vt0, 0.020, 3.0)
    return point


def test_known_margins():
    cold = headroom.stacks(typed_point(), Extractor(0.40), Extractor(0.55))
    rows = {row.name: row for row in cold.rows}
    # DA2 = 1.4 - 0.6 = 0.8, so M1a of the strong generator has 0.25 V against 0.1 V
    assert rows["strong M1a"].margin == pytest.approx(0.15)
    assert rows["weak M1a"].margin == pytest.approx(0.30)
    assert cold.nodes["G2"] == pytest.approx(0.55 + 0.45)
    assert rows["PC2"].margin == pytest.approx(1.4 - 1.0 - 0.1)
    assert cold.node_room == pytest.approx(0.4)
    assert cold.ok


def test_worst_margin_in_both_orders():
    low, high = headroom.Row("strong M1a", 0.12, 0.10), headroom.Row("PC2", 0.30, 0.10)
    assert headroom.Headroom({}, [low, high]).worst.name == "strong M1a"
    assert headroom.Headroom({}, [high, low]).worst.name == "strong M1a"


def test_low_supply_margin_fails():
    cold = headroom.stacks(typed_point(pmos_threshold=0.75), Extractor(0.40), Extractor(0.55))
    assert cold.worst.name in ("strong M1a", "strong M1b")
    assert cold.worst.margin == pytest.approx(0.0)
    assert not cold.ok


def test_cascoded_outputs():
    design = read_design()
    cold = headroom.stacks(typed_point(), Extractor(0.40), Extractor(0.55), design.cascode)
    rows = {row.name: row for row in cold.rows}
    # each finger's drain sits at its loop diode's gate, DA = 1.4 - 0.6
    assert cold.nodes["P2"] == pytest.approx(0.8)
    assert rows["PO2"].drain_source == pytest.approx(0.6)
    assert rows["PO1"].margin == pytest.approx(0.5)
    # PQ2 from DA2 to VREF, PQ1 from DA1 to F = 0.45
    assert rows["PQ2"].drain_source == pytest.approx(0.3)
    assert rows["PQ1"].drain_source == pytest.approx(0.35)
    # VC = VDD - (V_T0 + n V_SB) with V_SB = 0.6: 1.4 - 0.4 - 0.6
    assert cold.nodes["VC1"] == pytest.approx(0.4)
    assert [item.name for item in cold.floors] == ["VC1", "VC2"]
    assert cold.ok and cold.floors_ok


def test_follower_without_room_fails():
    cold = headroom.stacks(typed_point(cascode_threshold=0.75), Extractor(0.40), Extractor(0.55),
                           read_design().cascode)
    assert cold.lowest_floor.voltage == pytest.approx(0.05)
    assert not cold.floors_ok
    # the saturation rows still pass, so only the follower's own check fails
    assert cold.ok


def test_lowest_follower_in_both_orders():
    low, high = headroom.Floor("VC2", 0.03), headroom.Floor("VC1", 0.2)
    assert headroom.Headroom({}, [], [low, high]).lowest_floor.name == "VC2"
    assert headroom.Headroom({}, [], [high, low]).lowest_floor.name == "VC2"


def test_cascode_in_strong_inversion_fails():
    point = typed_point()
    point["PQ2"] = Bias(point["PQ2"].device, 1e-7, 1.0, 0.4, 0.020, 120.0)
    cold = headroom.stacks(point, Extractor(0.40), Extractor(0.55), read_design().cascode)
    # V_DSsat = 20 mV (11 + 3) = 280 mV against the 300 mV from DA2 down to VREF
    assert cold.worst.name == "PQ2"
    assert cold.worst.margin == pytest.approx(0.02)
    assert not cold.ok
