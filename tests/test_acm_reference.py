"""Box TC, curvature and K on typed-in curves."""

import pytest

from acm import reference

T = reference.TEMPERATURES


class Curve:
    def __init__(self, gate):
        self.temperatures = T
        self.gate = gate


def test_box_tc_and_curvature_of_a_parabola():
    vref = 0.5 * (1.0 + 2e-6 * (T - 22.0) ** 2)
    at_trim = 1.0 + 2e-6 * 18.0 ** 2
    assert reference.curvature(T, vref) == pytest.approx(4.0 / at_trim, rel=1e-6)
    assert reference.box_tc(T, vref) == pytest.approx(2e-6 * 63.0 ** 2 / 125.0 * 1e6 / at_trim, rel=1e-6)


def test_box_tc_of_a_slope():
    vref = 0.5 + 1e-5 * (T - 40.0)
    assert reference.box_tc(T, vref) == pytest.approx(1e-5 / 0.5 * 1e6)
    assert reference.curvature(T, vref) == pytest.approx(0.0, abs=1e-9)


def test_k_of_two_straight_lines():
    weak, strong = Curve(0.40 - 1.0e-3 * (T + 40.0)), Curve(0.53 - 0.7e-3 * (T + 40.0))
    assert reference.slope_ratio(weak, strong) == pytest.approx(1.0 / 0.7)
    assert reference.best_k(weak, strong) == pytest.approx(1.0 / 0.7, rel=1e-5)


def test_best_k_centres_a_bow():
    weak = Curve(0.40 - 1.0e-3 * (T + 40.0))
    strong = Curve(0.53 - 0.7e-3 * (T + 40.0) + 2e-7 * (T - 22.5) ** 2)
    k = reference.best_k(weak, strong)
    values = k * strong.gate - weak.gate
    assert values[0] == pytest.approx(values[-1], abs=2e-6)
