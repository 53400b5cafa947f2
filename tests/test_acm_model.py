"""ACM equations against known values."""

import numpy as np
import pytest

from acm import model


def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)
    assert model.thermal_voltage(-40.0) == pytest.approx(0.0200913, rel=1e-5)


def test_f_is_zero_at_three_and_known_elsewhere():
    assert model.f_function(3.0) == pytest.approx(0.0, abs=1e-12)
    assert model.f_function(0.2) == pytest.approx(-3.2538, abs=1e-4)
    assert model.f_function(24.0) == pytest.approx(4.3863, abs=1e-4)


def test_f_inverts():
    levels = np.array([1e-3, 0.2, 3.0, 6.0, 24.0, 500.0])
    assert model.level_from_f(model.f_function(levels)) == pytest.approx(levels, rel=1e-9)


def test_gm_over_id_at_known_points():
    ut = 0.025
    assert model.gm_over_id(3.0, 1.3, ut) == pytest.approx(2.0 / (1.3 * ut * 3.0))
    assert model.gm_over_id(0.0, 1.3, ut) == pytest.approx(1.0 / (1.3 * ut))
    assert model.gm_over_id(8.0, 1.25, ut) == pytest.approx(2.0 / (1.25 * ut * 4.0))


def test_inversion_level_from_gm_over_id_and_back():
    ut = model.thermal_voltage(40.0)
    for level in (0.05, 0.2, 3.0, 24.0, 120.0):
        gm_id = model.gm_over_id(level, 1.22, ut)
        assert model.level_from_gm_over_id(gm_id, 1.22, ut) == pytest.approx(level, rel=1e-9)
    # g_m/I_D of 20 /V at n = 1.25 and U_T = 25 mV: 2 / (1.25 * 0.025 * 20) = 3.2, so i_f = 2.2^2 - 1
    assert model.level_from_gm_over_id(20.0, 1.25, 0.025) == pytest.approx(3.84)


def test_gate_voltage_with_and_without_source():
    assert model.gate_voltage(3.0, 0.45, 1.3, 0.025) == pytest.approx(0.45)
    assert model.gate_voltage(3.0, 0.45, 1.3, 0.025, source=0.5) == pytest.approx(0.45 + 1.3 * 0.5)
    gate = model.gate_voltage(0.2, 0.45, 1.3, 0.025, source=0.3)
    assert model.level_from_gate(gate, 0.45, 1.3, 0.025, source=0.3) == pytest.approx(0.2, rel=1e-9)


def test_saturation_voltage():
    assert model.saturation_voltage(3.0, 0.025) == pytest.approx(0.125)
    assert model.saturation_voltage(0.0, 0.020) == pytest.approx(0.080)


def test_ratio_for_level_meets_the_load_line():
    ut, vt0, n, sheet, load = 0.027, 0.45, 1.22, 1.5e-7, 4 * 216 * 2600.0
    ratio = model.ratio_for_level(6.0, vt0, n, ut, load, sheet)
    # V_G = N R I_SQ (W/L) i_f at the chosen level, so a slip of 2 in I_S or U_T moves it
    assert load * sheet * ratio * 6.0 == pytest.approx(vt0 + n * ut * model.f_function(6.0))
    assert ratio == pytest.approx(0.24122, rel=1e-4)


def test_extractor_level_on_the_upper_branch():
    ut, n, load, specific = 0.027, 1.22, 4 * 216 * 2600.0, 3e-8
    vt0 = load * specific * 5.0 - n * ut * model.f_function(5.0)
    assert model.extractor_level(vt0, n, ut, load, specific) == pytest.approx(5.0, rel=1e-9)
    levels = model.extractor_level(np.array([vt0, vt0]), n, ut, load, np.array([specific, 2 * specific]))
    assert levels[0] == pytest.approx(5.0, rel=1e-9)
    assert levels[1] < 3.0


def test_extractor_without_a_solution_is_refused():
    with pytest.raises(model.NoSolution, match="zero-current"):
        model.extractor_level(-0.2, 1.22, 0.027, 1e6, 1e-5)
    with pytest.raises(model.NoSolution, match="above 1e7"):
        model.extractor_level(0.45, 1.22, 0.027, 1e3, 1e-9)
