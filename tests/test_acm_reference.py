"""Box TC, curvature, K and the strong-unit candidates on typed-in curves."""

import pytest

from acm import extract, reference, suggest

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


def test_strong_units_stay_on_the_grid_and_in_the_bin():
    found = suggest.unit_geometries(0.0761)
    assert {(unit.width, unit.length) for unit in found} == {(0.7, 10.0), (0.75, 10.0), (0.8, 10.0),
                                                          (1.1, 15.0), (1.15, 15.0), (1.2, 15.0),
                                                          (1.5, 20.0), (1.55, 20.0), (1.45, 20.0)}
    assert all(unit.model == "nfet_01v8_lvt" for unit in found)


def test_stacks_near_a_ratio():
    unit = extract.Geometry("nfet_01v8_lvt", 1.5, 20.0)
    # W/L from 0.0874 / 1.5 to 0.0874 * 1.5, each shape once at its fewest units in series
    assert sorted(suggest.stacks(unit, 0.0874)) == [(1, 1), (2, 3), (3, 4), (3, 5)]
    # 7 in parallel by 2 would fit, but lies past the parallel limit
    assert sorted(suggest.stacks(unit, 0.19)) == [(1, 2), (1, 3), (2, 5)]
