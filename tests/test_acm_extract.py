"""Extraction of n, V_T0 and I_SQ from sweeps with a known answer, and the sweep output's checks."""

import numpy as np
import pytest

from acm import corners, extract, model

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
GEOMETRY = extract.Geometry("nfet_01v8_lvt", 3.0, 10.0)
SLOPE = (2.0e-7, -5.0e-5, 1.22)
THRESHOLD = (1.0e-6, -4.7e-4, 0.47)
SHEET = (9.0e-13, 6.0e-10, 1.25e-7)


def acm_sweep(geometry=GEOMETRY):
    """Drain current of an ideal three-parameter ACM device whose parameters are known quadratics."""
    gate = extract.gate_grid()
    temperatures = extract.TEMPERATURES
    current = np.empty((len(temperatures), len(gate)))
    for k, celsius in enumerate(temperatures):
        n, vt0, sheet = (np.polyval(p, celsius) for p in (SLOPE, THRESHOLD, SHEET))
        level = model.level_from_gate(gate, vt0, n, model.thermal_voltage(celsius))
        current[k] = sheet * geometry.ratio * level
    return extract.Sweep(geometry, temperatures, gate, current)


def test_quadratic_is_recovered():
    temperatures = np.linspace(-40.0, 85.0, 11)
    values = np.polyval(THRESHOLD, temperatures)
    assert extract.quadratic(temperatures, values) == pytest.approx(THRESHOLD, rel=1e-6)


@pytest.mark.parametrize("density", [None, 7e-7, 2e-8])
def test_fit_recovers_the_device(density):
    fit = extract.fit(acm_sweep(), density)
    for celsius in (-40.0, 40.0, 85.0):
        n, vt0, sheet = fit.at(celsius)
        assert n == pytest.approx(np.polyval(SLOPE, celsius), rel=2e-4)
        assert vt0 == pytest.approx(np.polyval(THRESHOLD, celsius), abs=3e-4)
        assert sheet == pytest.approx(np.polyval(SHEET, celsius), rel=3e-3)


def test_fit_scales_with_the_unit():
    wide = extract.Geometry("nfet_01v8_lvt", 6.0, 10.0)
    assert extract.fit(acm_sweep(wide)).at(40.0)[2] == pytest.approx(np.polyval(SHEET, 40.0), rel=3e-3)


def test_sweep_output_is_read():
    table = extract.parse_table((CASES / "acm_sweep_good.txt").read_text(), 2, np.array([0.0, 0.002, 0.004]),
                                np.array([-40.0, 85.0]))
    assert table.shape == (6, 2)
    assert table[4, 1] == pytest.approx(-6e-12)


@pytest.mark.parametrize("case, message", [("acm_sweep_truncated.txt", "should hold 6 rows of 4 columns, found 4"),
                                           ("acm_sweep_garbled.txt", "not a number")])
def test_bad_sweep_output_fails(case, message):
    with pytest.raises(extract.OutputError, match=message):
        extract.parse_table((CASES / case).read_text(), 2, np.array([0.0, 0.002, 0.004]), np.array([-40.0, 85.0]))


def test_empty_sweep_output_fails():
    with pytest.raises(extract.OutputError, match="found nothing"):
        extract.parse_table("", 2, np.array([0.0, 0.002, 0.004]), np.array([-40.0, 85.0]))


def test_sweep_of_another_grid_fails():
    with pytest.raises(extract.OutputError, match="gate column"):
        extract.parse_table((CASES / "acm_sweep_good.txt").read_text(), 2, np.array([0.0, 0.001, 0.002]),
                            np.array([-40.0, 85.0]))


def test_falling_current_fails():
    sweep = acm_sweep()
    sweep.current[3, 400:] = sweep.current[3, 400]
    with pytest.raises(extract.ExtractionError, match="does not rise"):
        extract.fit(sweep)


class Kit:
    def header(self, section, title, resistors=None):
        return f"* {title}\n.lib \"models\" {section} {resistors}\n"


def test_stack_is_swept_as_a_chain():
    stack = extract.Geometry("nfet_01v8_lvt", 1.5, 20.0, 2)
    assert stack.ratio == pytest.approx(1.5 / 40.0)
    assert stack.unit == extract.Geometry("nfet_01v8_lvt", 1.5, 20.0)
    deck = extract.sweep_deck(Kit(), corners.TT, [GEOMETRY, stack]).splitlines()
    devices = [line.split()[:5] for line in deck if line.startswith("XM")]
    assert devices == [["XM0_0", "d0", "gn", "0", "0"], ["XM1_0", "d1", "gn", "c1_1", "0"],
                       ["XM1_1", "c1_1", "gn", "0", "0"]]


def test_slow_sweep_asks_for_the_high_resistors():
    deck = extract.sweep_deck(Kit(), corners.SLOW, [GEOMETRY]).splitlines()
    assert deck[1] == '.lib "models" ss high'
