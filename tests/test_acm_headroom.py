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


def typed_point(pmos_threshold=0.6):
    """n = 1, U_T = 20 mV, i_f = 3: |V_GS| = V_T0 + n V_S, V_DSsat = 100 mV. The cascode's diode PK
    sits 0.3 V above the other PMOS, as a long narrow device in strong inversion does."""
    point = {}
    for name, device in read_design().devices():
        vt0 = pmos_threshold if device.model.startswith("pfet") else 0.45
        point[name] = Bias(device, 1e-7, 1.0, vt0 + (0.3 if name == "PK" else 0.0), 0.020, 3.0)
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
    # VC = 1.4 - 0.9; the cascode's source sits V_T0 + n V_SB = 0.9 from the bulk, so V_SB = 0.3
    assert cold.nodes["VC"] == pytest.approx(0.5)
    assert cold.nodes["P2"] == pytest.approx(1.1)
    assert rows["PO2"].drain_source == pytest.approx(0.3)
    assert rows["PO1"].margin == pytest.approx(0.2)
    # PQ2 from P2 to VREF, PQ1 from P1 to F = 0.45
    assert rows["PQ2"].drain_source == pytest.approx(0.6)
    assert rows["PQ1"].drain_source == pytest.approx(0.65)
    assert rows["M2c"].drain_source == pytest.approx(0.5)
    assert cold.ok


def test_cascode_that_starves_the_output_fails():
    point = typed_point()
    point["PK"] = Bias(point["PK"].device, 1e-7, 1.0, 0.65, 0.020, 3.0)
    cold = headroom.stacks(point, Extractor(0.40), Extractor(0.55), read_design().cascode)
    assert cold.worst.name in ("PO1", "PO2")
    assert cold.worst.margin == pytest.approx(-0.05)
    assert not cold.ok
