"""V_G1(T), V_G2(T), K, VREF(T), box TC and curvature, and the strong M4 at the curvature null.

Equations from "Voltage reference in a standard CMOS process based on mutual compensation of
NMOS transistors in different inversion levels", M.Sc. dissertation, COPPE/UFRJ, 2013:
Section 1.2 (eq. 1.1), Section 2.2 (eqs. 2.7 to 2.11) and Section 2.3 (eqs. 2.12 to 2.17).
"""

from dataclasses import dataclass

import numpy as np

from . import extract, model
from .ngspice import ToolError

TEMPERATURES = np.arange(-40.0, 85.5, 1.0)
TRIM_TEMPERATURE = 40.0
TARGET = 0.5
ANCHOR_ROUNDS = 6


@dataclass
class Extractor:
    """One V_T extractor solved over temperature with its M4 fit anchored at its own bias."""
    fit: extract.Fit
    ratio: float
    loop: float
    units: int
    temperatures: np.ndarray
    gate: np.ndarray
    level: np.ndarray
    current: np.ndarray

    def at(self, celsius):
        index = int(np.argmin(np.abs(self.temperatures - celsius)))
        return self.gate[index], self.level[index], self.current[index]

    def gm_over_id(self, celsius):
        n, _, _ = self.fit.at(celsius)
        _, level, _ = self.at(celsius)
        return float(model.gm_over_id(level, n, model.thermal_voltage(celsius)))


def solve(fit, ratio, loop, units, resistor, temperatures):
    n, vt0, sheet = fit.at(temperatures)
    ut = model.thermal_voltage(temperatures)
    resistance = units * resistor.at(temperatures)
    level = model.extractor_level(vt0, n, ut, loop * resistance, model.specific_current(sheet, ratio))
    gate = loop * resistance * model.specific_current(sheet, ratio) * level
    return gate, level, gate / (loop * resistance)


def extractor(sweep, ratio, loop, units, resistor, temperatures=TEMPERATURES, anchor=TRIM_TEMPERATURE):
    """Solves V_G = V_T0 + n U_T F(i_f) with i_f = V_G / (N R I_S), then moves the fit's anchor to
    M4's own current density at the anchor temperature and solves again until the density settles."""
    fit = extract.fit(sweep)
    density = None
    for _ in range(ANCHOR_ROUNDS):
        gate, level, current = solve(fit, ratio, loop, units, resistor, temperatures)
        index = int(np.argmin(np.abs(temperatures - anchor)))
        new = current[index] / ratio
        if density is not None and abs(new / density - 1.0) < 1e-4:
            break
        density = new
        fit = extract.fit(sweep, density)
    else:
        raise ToolError(f"the M4 anchor of {sweep.geometry.label()} does not settle")
    gate, level, current = solve(fit, ratio, loop, units, resistor, temperatures)
    return Extractor(fit, ratio, loop, units, temperatures, gate, level, current)


def index_of(temperatures, celsius):
    return int(np.argmin(np.abs(temperatures - celsius)))


def slope_ratio(weak, strong, at=TRIM_TEMPERATURE):
    """K = (dV_G1/dT) / (dV_G2/dT) at one temperature (eq. 2.15)."""
    index = index_of(weak.temperatures, at)
    return np.gradient(weak.gate, weak.temperatures)[index] / np.gradient(strong.gate, strong.temperatures)[index]


def combination(weak, strong, k):
    """K V_G2 - V_G1, to which VREF is proportional (eq. 2.13)."""
    return k * strong.gate - weak.gate


def box_tc(temperatures, vref, trim=TRIM_TEMPERATURE):
    """Box TC in ppm/C after trimming VREF to its target at one temperature (eq. 2.16)."""
    vref = np.asarray(vref)
    trimmed = vref / vref[..., index_of(temperatures, trim), None]
    span = temperatures[-1] - temperatures[0]
    return (trimmed.max(axis=-1) - trimmed.min(axis=-1)) / span * 1e6


def curvature(temperatures, vref, trim=TRIM_TEMPERATURE):
    """Second derivative of VREF / VREF(trim) in ppm/C^2, from a quadratic over the range."""
    vref = np.asarray(vref)
    return 2.0 * np.polyfit(temperatures, vref / vref[index_of(temperatures, trim)], 2)[0] * 1e6


def best_k(weak, strong, width=0.15, points=3001):
    """K with the least box TC, searched around the slope ratio at the trim temperature."""
    centre = slope_ratio(weak, strong)
    for _ in range(3):
        ks = centre * np.linspace(1.0 - width, 1.0 + width, points)
        values = ks[:, None] * strong.gate[None, :] - weak.gate[None, :]
        if np.any(values[:, index_of(weak.temperatures, TRIM_TEMPERATURE)] <= 0.0):
            raise ToolError("K V_G2 - V_G1 is not positive near the slope ratio")
        tcs = box_tc(weak.temperatures, values)
        centre = ks[int(np.argmin(tcs))]
        width /= 50.0
    return centre


@dataclass
class Prediction:
    weak: Extractor
    strong: Extractor
    k_design: float
    k_slope: float
    k_best: float
    vref: np.ndarray
    tc_design: float
    tc_best: float
    curvature: float

    @property
    def vref_trim(self):
        return self.vref[index_of(self.weak.temperatures, TRIM_TEMPERATURE)]


def scale(design):
    """VREF / (K V_G2 - V_G1) = a1 R3 / (N1 R1) (eq. 2.13), resistors in units."""
    return design.a1 * design.output_units / (design.weak.n * design.r1_units)


def predict(design, weak_sweep, strong_sweep, resistor):
    weak = extractor(weak_sweep, design.weak.m4.ratio, design.weak.n, design.r1_units, resistor)
    strong = extractor(strong_sweep, design.strong.m4.ratio, design.strong.n, design.r2_units, resistor)
    return evaluate(design, weak, strong)


def evaluate(design, weak, strong):
    k_best = best_k(weak, strong)
    temperatures = weak.temperatures
    vref = scale(design) * combination(weak, strong, design.k)
    best = combination(weak, strong, k_best)
    return Prediction(weak, strong, design.k, slope_ratio(weak, strong), k_best, vref,
                      float(box_tc(temperatures, vref)), float(box_tc(temperatures, best)),
                      float(curvature(temperatures, best)))


def strong_curvature(design, weak, sweep, ratio, resistor):
    strong = extractor(sweep, ratio, design.strong.n, design.r2_units, resistor)
    return evaluate(design, weak, strong)


def curvature_null(design, weak, sweep, resistor, low=0.05, high=2.0, points=24, rounds=30):
    """Strong M4 W/L where the curvature at the least-TC K crosses zero, on the per-square fit of the sweep given.

    The search runs from low to high times the present W/L; the crossing nearest the present
    W/L wins. Returns the W/L and its prediction, or None without a crossing.
    """
    present = design.strong.m4.ratio
    ratios = present * np.geomspace(low, high, points)
    values = []
    for ratio in ratios:
        try:
            values.append(strong_curvature(design, weak, sweep, ratio, resistor).curvature)
        except (ToolError, model.NoSolution):
            values.append(np.nan)
    values = np.array(values)
    crossings = [i for i in range(points - 1) if np.isfinite(values[i]) and np.isfinite(values[i + 1])
                 and np.sign(values[i]) != np.sign(values[i + 1])]
    if not crossings:
        return None, ratios, values
    i = min(crossings, key=lambda j: abs(np.log(ratios[j] / present)))
    lower, upper, sign = np.log(ratios[i]), np.log(ratios[i + 1]), np.sign(values[i])
    for _ in range(rounds):
        middle = 0.5 * (lower + upper)
        if np.sign(strong_curvature(design, weak, sweep, np.exp(middle), resistor).curvature) == sign:
            lower = middle
        else:
            upper = middle
    ratio = float(np.exp(0.5 * (lower + upper)))
    return (ratio, strong_curvature(design, weak, sweep, ratio, resistor)), ratios, values

