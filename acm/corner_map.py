"""Curvature, K and box TC over the corners against the strong M4's stack, the weak M4's unit count and the
mirror unit, from the exact-mirror model, with the headroom at slow and cold."""

import itertools
from dataclasses import dataclass, field

import numpy as np

from . import bias, corners, extract, headroom, model, reference
from .ngspice import ToolError
from .sizes import Device, with_mirror_sizes, with_strong_m4

SERIES = (1, 2, 3, 4)
PARALLEL = (1, 2, 3, 4, 5, 6, 8)
WEAK_UNITS = (192, 256, 320, 384, 512)
MIRROR_UNITS = ((40.0, 10.0), (80.0, 10.0), (160.0, 10.0))
# highest i_f of the weak M4, where its g_m/I_D falls to 0.83 of the weak-inversion plateau
WEAK_LEVEL = 1.0
K_WIDTH = 0.15


@dataclass
class Point:
    strong: Device
    weak: Device
    weak_level: float = np.nan
    strong_level: float = np.nan
    curvature: float = np.nan
    slope_ratio: float = np.nan
    corner_k: dict = field(default_factory=dict)
    common_k: float = np.nan
    tc: dict = field(default_factory=dict)
    spread: float = np.nan
    headroom: dict = field(default_factory=dict)
    problem: str = ""

    @property
    def solved(self):
        return not self.problem

    @property
    def worst(self):
        return max(self.tc.values()) if self.tc else np.inf

    @property
    def spread_uv(self):
        """The slope spread in uV/C of VREF at 500 mV."""
        return self.spread * reference.TARGET

    @property
    def weak_ok(self):
        return self.weak_level < WEAK_LEVEL

    def eligible(self, unit):
        return self.solved and self.weak_ok and unit in self.headroom and self.headroom[unit].ok


@dataclass
class Map:
    points: list
    units: list
    present: tuple
    chosen: tuple = None

    def ranked(self):
        return sorted(self.points, key=lambda point: (not point.solved, point.worst))


def strong_devices(design):
    unit = design.strong.m4
    found = [Device("M4", unit.model, unit.width, unit.length, units, series)
             for series, units in itertools.product(SERIES, PARALLEL)]
    return found + [unit] if unit not in found else found


def weak_devices(design):
    unit = design.weak.m4
    found = [Device("M4", unit.model, unit.width, unit.length, units) for units in WEAK_UNITS]
    return found + [unit] if unit not in found else found


def present_unit(design):
    diode = design.mirror["PA1"]
    return diode.width, diode.length


def mirror_units(design):
    return sorted(set(MIRROR_UNITS) | {present_unit(design)}, key=lambda unit: unit[0] / unit[1])


def m4_geometries(design):
    return list(dict.fromkeys(bias.geometry(device) for device in strong_devices(design) + weak_devices(design)))


def geometries(design):
    """Everything the map sweeps at tt and slow; fast needs only the M4 geometries."""
    pmos = design.mirror["PA1"].model
    return m4_geometries(design) + [extract.Geometry(pmos, *unit) for unit in mirror_units(design)]


def attempt(sweep, device, loop, units, resistor, anchor=reference.TRIM_TEMPERATURE):
    try:
        return reference.extractor(sweep, device.ratio, loop, units, resistor, anchor=anchor)
    except (ToolError, model.NoSolution) as problem:
        return str(problem)


def common_k(pairs, centre, width=K_WIDTH, points=1501, rounds=3):
    """K with the least worst-corner box TC over (weak, strong) pairs, searched around a centre."""
    temperatures = pairs[0][0].temperatures
    trim = reference.index_of(temperatures, reference.TRIM_TEMPERATURE)
    for round_index in range(rounds):
        ks = centre * np.linspace(1.0 - width, 1.0 + width, points)
        worst = np.zeros(points)
        for weak, strong in pairs:
            values = ks[:, None] * strong.gate[None, :] - weak.gate[None, :]
            if np.any(values[:, trim] <= 0.0):
                raise ToolError("K V_G2 - V_G1 is not positive near the slope ratio")
            worst = np.maximum(worst, reference.box_tc(temperatures, values))
        best = int(np.argmin(worst))
        if round_index == 0 and best in (0, points - 1):
            raise ToolError(f"the least worst-corner TC lies past {100 * width:.0f} % from the slope ratio")
        centre = ks[best]
        width /= 50.0
    return centre


def evaluate(point, weak, strong):
    """Fills in the TC figures from the extractors of each corner, keyed by corner name."""
    temperatures = weak["tt"].temperatures
    trim = reference.index_of(temperatures, reference.TRIM_TEMPERATURE)
    point.weak_level = float(max(np.max(state.level) for state in weak.values()))
    point.strong_level = float(strong["tt"].at(reference.TRIM_TEMPERATURE)[1])
    point.slope_ratio = float(reference.slope_ratio(weak["tt"], strong["tt"]))
    point.corner_k = {name: float(reference.best_k(weak[name], strong[name])) for name in weak}
    best = reference.combination(weak["tt"], strong["tt"], point.corner_k["tt"])
    point.curvature = float(reference.curvature(temperatures, best))
    point.common_k = float(common_k([(weak[name], strong[name]) for name in weak], point.slope_ratio))
    point.tc = {name: float(reference.box_tc(temperatures, reference.combination(weak[name], strong[name],
                                                                                   point.common_k)))
                for name in weak}

    fast = reference.combination(weak["fast"], strong["fast"], point.corner_k["tt"])
    point.spread = float(np.gradient(fast, temperatures)[trim] / fast[trim] * 1e6)


def cold_headroom(design, strong, weak, unit, states, sweeps, cache):
    changed = with_strong_m4(design, strong, weak)
    if unit != present_unit(design):
        changed = with_mirror_sizes(changed, pmos=unit)
    weak_state, strong_state = states
    point = bias.operating_point(changed, weak_state, strong_state, sweeps, headroom.TEMPERATURE, cache)
    return headroom.stacks(point, weak_state, strong_state, changed.cascode, supply=corners.SLOW.supply)


def survey(design, sweeps, resistors):
    """The map over every strong M4, weak M4 and mirror unit; sweeps and resistors are keyed by corner name."""
    names = [corner.name for corner in corners.ALL]
    strong_list, weak_list, units = strong_devices(design), weak_devices(design), mirror_units(design)
    generators = {"weak": (weak_list, design.weak.n, design.r1_units),
                  "strong": (strong_list, design.strong.n, design.r2_units)}
    states, cold = {}, {}
    for label, (devices, loop, resistor_units) in generators.items():
        for device in devices:
            for name in names:
                states[label, device, name] = attempt(sweeps[name][bias.geometry(device)], device, loop,
                                                      resistor_units, resistors[name])
            cold[label, device] = attempt(sweeps["slow"][bias.geometry(device)], device, loop, resistor_units,
                                          resistors["slow"], anchor=headroom.TEMPERATURE)

    points, cache = [], {}
    for strong, weak in itertools.product(strong_list, weak_list):
        point = Point(strong, weak)
        points.append(point)
        found = {label: {name: states[label, device, name] for name in names}
                 for label, device in (("weak", weak), ("strong", strong))}
        failed = [f"{label} M4 at {name}: {state}" for label, by_corner in found.items()
                  for name, state in by_corner.items() if isinstance(state, str)]
        failed += [f"{label} M4 at slow, -40 C: {cold[label, device]}"
                   for label, device in (("weak", weak), ("strong", strong)) if isinstance(cold[label, device], str)]
        if failed:
            point.problem = failed[0]
            continue
        try:
            evaluate(point, found["weak"], found["strong"])
        except ToolError as problem:
            point.problem = str(problem)
            continue
        for unit in units:
            try:
                point.headroom[unit] = cold_headroom(design, strong, weak, unit,
                                                     (cold["weak", weak], cold["strong", strong]),
                                                     sweeps["slow"], cache)
            except ToolError:
                continue

    unit = present_unit(design)
    present = next(point for point in points if point.strong == design.strong.m4 and point.weak == design.weak.m4)
    return Map(points, units, (present, unit), choose(points, unit))


def choose(points, unit):
    """Least worst-corner TC among the points that keep i_f1 below 1 and every headroom limit at slow.

    The mirror unit does not move the TC, so a tie goes to the present unit, then to the widest margin.
    """
    options = [(point, item) for point in points for item in point.headroom if point.eligible(item)]
    if not options:
        return None
    return min(options, key=lambda option: (option[0].worst, option[1] != unit,
                                            -option[0].headroom[option[1]].worst.margin))
