"""The corner map's common K, slope spread and rule on typed-in curves."""

import numpy as np
import pytest

from acm import corner_map, headroom, reference
from acm.ngspice import ToolError
from acm.sizes import Device, read_design

T = reference.TEMPERATURES
UNIT = (80.0, 10.0)


class Curve:
    """A straight V_G through its 40 C value, with a constant inversion level."""

    def __init__(self, at_trim, slope, level=0.5):
        self.temperatures = T
        self.gate = at_trim + slope * (T - 40.0)
        self.level = np.full_like(T, level)

    def at(self, celsius):
        index = reference.index_of(T, celsius)
        return self.gate[index], self.level[index], 0.0


def corners(weak_slopes, strong_slope=-0.6e-3, level=0.5):
    weak = {name: Curve(0.27, slope, level) for name, slope in zip(("tt", "slow", "fast"), weak_slopes)}
    strong = {name: Curve(0.557, strong_slope, 13.0) for name in weak}
    return weak, strong


def test_common_k_splits_two_slopes():
    # lines that pivot at 40 C: the worst of |b - K d| is least halfway between the two corners' K
    weak, strong = corners((-1.45e-3, -1.4e-3, -1.5e-3))
    pairs = [(weak[name], strong[name]) for name in weak]
    k = corner_map.common_k(pairs, 1.45 / 0.6)
    assert k == pytest.approx(2.9 / 1.2, rel=1e-5)
    point = corner_map.Point(None, None)
    corner_map.evaluate(point, weak, strong)
    assert point.common_k == pytest.approx(2.9 / 1.2, rel=1e-5)
    assert point.tc["slow"] == pytest.approx(point.tc["fast"], rel=1e-3)
    assert point.tc["tt"] < point.tc["slow"]


def test_common_k_far_from_the_slope_ratio_fails():
    weak, strong = corners((-1.4e-3, -1.4e-3, -1.4e-3))
    with pytest.raises(ToolError, match="past 15 %"):
        corner_map.common_k([(weak["tt"], strong["tt"])], 1.4 / 0.6 * 1.5)


def test_spread_is_the_fast_slope_at_the_tt_k():
    weak, strong = corners((-1.4e-3, -1.4e-3, -1.5e-3))
    point = corner_map.Point(None, None)
    corner_map.evaluate(point, weak, strong)
    k = 1.4 / 0.6
    assert point.corner_k["tt"] == pytest.approx(k, rel=1e-5)
    # fast's weak V_G falls 0.1 mV/C faster, so VREF rises by that over K 0.557 - 0.27
    expected = 0.1e-3 / (k * 0.557 - 0.27) * 1e6
    assert point.spread == pytest.approx(expected, rel=1e-3)
    assert point.spread_uv == pytest.approx(expected * 0.5, rel=1e-3)
    assert point.curvature == pytest.approx(0.0, abs=1e-6)
    assert point.weak_level == pytest.approx(0.5)


def cold(margin):
    return headroom.Headroom({"S1": 1.0}, [headroom.Row("strong M1a", 0.1 + margin, 0.1)])


def point(worst, weak_level=0.5, margins=None):
    item = corner_map.Point(None, None, weak_level=weak_level, tc={"tt": worst - 5.0, "slow": worst, "fast": worst})
    item.headroom = {unit: cold(margin) for unit, margin in (margins or {UNIT: 0.08}).items()}
    return item


def test_rule_takes_the_least_worst_tc_that_keeps_the_limits():
    low_headroom = point(20.0, margins={UNIT: 0.03})
    strong_inversion = point(25.0, weak_level=1.1)
    good, other = point(32.0), point(40.0)
    for points in ([low_headroom, strong_inversion, good, other], [other, good, strong_inversion, low_headroom]):
        chosen, unit = corner_map.choose(points, UNIT)
        assert chosen is good and unit == UNIT


def test_rule_keeps_the_present_mirror_unit_on_a_tie():
    wide = (160.0, 10.0)
    item = point(30.0, margins={UNIT: 0.06, wide: 0.09})
    assert corner_map.choose([item], UNIT) == (item, UNIT)
    item = point(30.0, margins={UNIT: 0.04, wide: 0.09})
    assert corner_map.choose([item], UNIT) == (item, wide)


def test_rule_without_a_passing_point():
    assert corner_map.choose([point(20.0, margins={UNIT: 0.01}), point(25.0, weak_level=1.0)], UNIT) is None


def test_grid_holds_the_present_sizes():
    design = read_design()
    assert design.strong.m4 in corner_map.strong_devices(design)
    assert design.weak.m4 in corner_map.weak_devices(design)
    assert corner_map.present_unit(design) in corner_map.mirror_units(design)
    stacks = {(device.series, device.units) for device in corner_map.strong_devices(design)}
    assert {(1, 1), (4, 1), (4, 8)} <= stacks
    assert Device("M4", "nfet_01v8_lvt", 1.5, 20.0, 192) in corner_map.weak_devices(design)
