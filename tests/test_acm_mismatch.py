"""Pelgrom shares: the worst device, the sum and the propagation through the circuit."""

import pytest

from acm import mismatch
from acm.bias import Bias
from acm.sizes import read_design


def test_worst_device_in_both_orders():
    small, large = mismatch.Share("PA1", 0.002), mismatch.Share("PO2", 0.005)
    assert mismatch.worst([small, large]).name == "PO2"
    assert mismatch.worst([large, small]).name == "PO2"


def test_shares_rank_and_add_up():
    items = mismatch.ranked([mismatch.Share("M5a", 0.003), mismatch.Share("PA2", 0.004)])
    assert [item.name for item in items] == ["PA2", "M5a"]
    assert items[0].share == pytest.approx(0.64)
    assert items[1].share == pytest.approx(0.36)
    assert mismatch.total(items) == pytest.approx(0.005)


def test_pelgrom_sigma_of_a_device():
    design = read_design()
    # 10.9 mV um over sqrt(80 * 10 * 8)
    assert mismatch.transistor_sigma(design.mirror["PA1"]) == pytest.approx(10.9e-3 / 80.0)
    # the strong M4: 5.46 mV um over sqrt(1.5 * 20)
    assert mismatch.transistor_sigma(design.strong.m4) == pytest.approx(5.46e-3 / 30.0 ** 0.5)
    assert mismatch.resistor_sigma(210, 10.0) == pytest.approx(0.0206 / (210 * 14.1) ** 0.5)


class Extractor:
    def __init__(self, gate):
        self.gate = gate

    def at(self, celsius):
        return self.gate, 1.0, 0.0


def typed_point(design):
    """Every device at g_m/I_D = 2 / (n U_T (1 + sqrt(1 + i_f))) = 20 /V (n = 1, U_T = 25 mV, i_f = 8)."""
    point = {}
    for name, device in design.devices():
        point[name] = Bias(device, 1e-7, 1.0, 0.4, 0.025, 8.0)
    point["PO2"].current, point["M5b"].current = 3e-7, 1e-7
    return point


def test_propagation_known_answer():
    design = read_design()
    point = typed_point(design)
    terms = mismatch.coefficients(design, point, Extractor(0.3), Extractor(0.5), 40.0)
    # branch weights a_k I_k R3 / VREF: 3 / (3 - 1) and -1 / (3 - 1)
    assert terms["PO2"] == pytest.approx(-1.5 * 20.0)
    assert terms["PO1"] == pytest.approx(0.5 * 20.0)
    assert terms["M5b"] == pytest.approx(0.5 * 20.0)
    # through the extractor: 1 / (V_R - 1 / gm4) = 1 / (0.5 - 0.05)
    assert terms["strong M4"] == pytest.approx(1.5 / 0.45)
    assert terms["weak M1a"] == pytest.approx(0.5 / 0.25)
    assert terms["R2"] == pytest.approx(-1.5 * 0.5 / 0.45)
    assert terms["R3"] == pytest.approx(1.0)
    assert not {name for name, _ in design.cascode.devices()} & set(terms)
