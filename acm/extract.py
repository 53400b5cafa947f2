"""ACM parameters n, V_T0 and I_SQ of the kit's devices, from DC sweeps at several temperatures.

The method is the g_m/I_D one of the dissertation cited in reference.py (Section 1.2, eq. 4.2
and Appendix C): n from the weak-inversion plateau of g_m/I_D, then I_S and V_T0 at one
inversion level, with the source at ground and the device in saturation.
"""

from dataclasses import dataclass

import numpy as np

from . import model
from .ngspice import ToolError, run

TEMPERATURES = np.linspace(-40.0, 85.0, 11)
GATE_TOP = 1.4
GATE_STEP = 0.002
DRAIN = 0.5
RESISTOR_BIAS = 0.1
# below this current per square the kit's leakage bends g_m/I_D down from its plateau
FLOOR_PER_SQUARE = 1e-12


class OutputError(ToolError):
    pass


class ExtractionError(ToolError):
    pass


@dataclass(frozen=True)
class Geometry:
    """One unit device, or a chain of `series` units with one gate, swept as one device."""
    model: str
    width: float
    length: float
    series: int = 1

    @property
    def ratio(self):
        return self.width / (self.series * self.length)

    @property
    def pmos(self):
        return self.model.startswith("pfet")

    @property
    def unit(self):
        return Geometry(self.model, self.width, self.length)

    def label(self):
        chain = f", {self.series} in series" if self.series != 1 else ""
        return f"{self.model} W={self.width:g} L={self.length:g}{chain}"


@dataclass
class Sweep:
    geometry: Geometry
    temperatures: np.ndarray
    gate: np.ndarray
    current: np.ndarray


@dataclass
class Fit:
    """Quadratics in temperature (C) of n, V_T0 and I_SQ, anchored at one current per square."""
    geometry: Geometry
    density: float
    temperatures: np.ndarray
    points: np.ndarray
    coefficients: np.ndarray

    def at(self, celsius):
        celsius = np.asarray(celsius, dtype=float)
        return tuple(np.polyval(self.coefficients[k], celsius) for k in range(3))

    def residual(self):
        fitted = np.array([np.polyval(self.coefficients[k], self.temperatures) for k in range(3)])
        return np.max(np.abs(fitted - self.points) / np.abs(self.points), axis=1)


@dataclass
class ResistorFit:
    temperatures: np.ndarray
    values: np.ndarray
    coefficients: np.ndarray

    def at(self, celsius):
        return np.polyval(self.coefficients, np.asarray(celsius, dtype=float))


def quadratic(temperatures, values):
    return np.polyfit(temperatures, values, 2)


def sweep_deck(kit, corner, geometries, temperatures=TEMPERATURES):
    step = (temperatures[-1] - temperatures[0]) / (len(temperatures) - 1)
    lines = [corner.header(kit, f"ACM extraction sweeps, {corner.name}").rstrip(),
             ".options reltol=1e-6 abstol=1e-18 gmin=1e-18",
             "VG gn 0 0", "EP gp 0 gn 0 -1",
             f"VR r 0 {RESISTOR_BIAS}", "XR r 0 0 sky130_fd_pr__res_high_po_1p41 l=10"]
    for index, geometry in enumerate(geometries):
        gate, drain = ("gp", -DRAIN) if geometry.pmos else ("gn", DRAIN)
        lines.append(f"VD{index} d{index} 0 {drain}")
        nodes = [f"d{index}"] + [f"c{index}_{level}" for level in range(1, geometry.series)] + ["0"]
        for level in range(geometry.series):
            lines.append(f"XM{index}_{level} {nodes[level]} {gate} {nodes[level + 1]} 0 "
                         f"sky130_fd_pr__{geometry.model} W={geometry.width:g} L={geometry.length:g} nf=1")
    vectors = " ".join(["i(vr)"] + [f"i(vd{index})" for index in range(len(geometries))])
    lines += [".control", "set num_threads=1",
              f"dc vg 0 {GATE_TOP} {GATE_STEP} temp {temperatures[0]:g} {temperatures[-1]:g} {step:g}",
              f"wrdata sweep.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_grid():
    return np.round(np.arange(0.0, GATE_TOP + GATE_STEP / 2, GATE_STEP), 9)


def parse_table(text, vectors, gate, temperatures):
    """Rows of (sweep value, vector) pairs from wrdata, checked against the sweep that made them."""
    rows = len(gate) * len(temperatures)
    try:
        table = np.array([[float(word) for word in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError:
        raise OutputError("the sweep output holds a word that is not a number") from None
    if table.ndim != 2 or table.shape != (rows, 2 * vectors):
        columns = table.shape[1] if table.ndim == 2 else "?"
        found = "nothing" if table.size == 0 else f"{table.shape[0]} rows of {columns}"
        raise OutputError(f"the sweep output should hold {rows} rows of {2 * vectors} columns, found {found}")
    if not np.all(np.isfinite(table)):
        raise OutputError("the sweep output holds a value that is not finite")
    if not np.allclose(table[:, 0], np.tile(gate, len(temperatures)), atol=1e-6):
        raise OutputError("the sweep output's gate column does not follow the sweep")
    return table[:, 1::2]


def run_sweeps(kit, corner, geometries, temperatures=TEMPERATURES):
    geometries = list(dict.fromkeys(geometries))
    gate = gate_grid()
    text = run(sweep_deck(kit, corner, geometries, temperatures), ["sweep.txt"])["sweep.txt"]
    values = parse_table(text, len(geometries) + 1, gate, temperatures)
    shaped = np.abs(values).reshape(len(temperatures), len(gate), len(geometries) + 1)
    resistance = RESISTOR_BIAS / shaped[:, 0, 0]
    resistor = ResistorFit(temperatures, resistance, quadratic(temperatures, resistance))
    sweeps = {geometry: Sweep(geometry, temperatures, gate, shaped[:, :, index + 1])
              for index, geometry in enumerate(geometries)}
    return sweeps, resistor


def point(gate, current, celsius, ratio, density=None, level=3.0):
    """(n, V_T0, I_SQ) at one temperature, anchored at a current per square or at an inversion level."""
    ut = model.thermal_voltage(celsius)
    above = np.nonzero(current > FLOOR_PER_SQUARE * ratio)[0]
    if len(above) < 3:
        raise ExtractionError("the sweep never leaves the leakage floor")
    gate, current = gate[above[0]:], current[above[0]:]
    log_current = np.log(current)
    if np.any(np.diff(log_current) <= 0.0):
        raise ExtractionError("the drain current does not rise with the gate voltage above the leakage floor")
    gm_id = np.gradient(log_current, gate)
    peak = int(np.argmax(gm_id[:-1]))
    n = 1.0 / (ut * gm_id[peak])

    if density is None:
        target = model.gm_over_id(level, n, ut)
        below = np.nonzero((np.arange(len(gate)) > peak) & (gm_id <= target))[0]
        if len(below) == 0:
            raise ExtractionError(f"g_m/I_D never falls to its value at i_f = {level:g}: the sweep is too short")
        j = below[0]
        share = (gm_id[j - 1] - target) / (gm_id[j - 1] - gm_id[j])
        anchor = gate[j - 1] + share * (gate[j] - gate[j - 1])
    else:
        wanted = np.log(density * ratio)
        if not log_current[peak] <= wanted <= log_current[-1]:
            raise ExtractionError(f"{density * ratio:.3g} A lies outside the swept currents above the plateau")
        anchor = np.interp(wanted, log_current, gate)
        level = float(model.level_from_gm_over_id(np.interp(anchor, gate, gm_id), n, ut))
        if level <= 0.0:
            raise ExtractionError("g_m/I_D at the anchor lies above its weak-inversion plateau")
    specific = np.exp(np.interp(anchor, gate, log_current)) / level
    vt0 = anchor - n * ut * model.f_function(level)
    return n, vt0, specific / ratio


def fit(sweep, density=None, level=3.0):
    points = np.array([point(sweep.gate, sweep.current[k], celsius, sweep.geometry.ratio, density, level)
                       for k, celsius in enumerate(sweep.temperatures)]).T
    coefficients = np.array([quadratic(sweep.temperatures, values) for values in points])
    anchor = density if density is not None else np.nan
    return Fit(sweep.geometry, anchor, sweep.temperatures, points, coefficients)


def gate_error(sweep, fitted, currents):
    """Fit's V_G minus the swept V_G at one current per sweep temperature, in volts."""
    errors = []
    for k, celsius in enumerate(sweep.temperatures):
        n, vt0, sheet = fitted.at(celsius)
        level = currents[k] / (sheet * sweep.geometry.ratio)
        modelled = vt0 + n * model.thermal_voltage(celsius) * model.f_function(level)
        swept = np.interp(np.log(currents[k]), np.log(np.maximum(sweep.current[k], 1e-30)), sweep.gate)
        errors.append(modelled - swept)
    return np.array(errors)
