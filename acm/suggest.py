"""Sizes that the tool proposes: strong M4 at the curvature null, then K, R3 and the mirror devices."""

import itertools
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from . import bias, extract, headroom, mismatch, model, reference
from .ngspice import ToolError
from .sizes import Device, with_mirror_sizes, with_ratio, with_strong_m4

GRID = 0.05
UNIT_LENGTHS = (10.0, 15.0, 20.0)
SIGMA_TARGET = (0.010, 0.012)
MAX_SERIES = 3
MAX_PARALLEL = 6
STACK_SPAN = 1.5

# mirror options: every PMOS unit, the M1 pairs, the M2 pairs and the M5 pair
PMOS_UNITS = [(width, length) for width in (20.0, 40.0, 80.0, 160.0, 240.0, 320.0)
              for length in (10.0, 15.0, 20.0)]
M1_SIZES = [(10.0, 4.0), (20.0, 4.0), (40.0, 4.0), (80.0, 4.0)]
M2_SIZES = [(4.0, 8.0), (8.0, 16.0), (16.0, 16.0)]
M5_SIZES = [(20.0, 10.0), (40.0, 20.0)]


def mirror_geometries():
    return ([extract.Geometry("pfet_01v8_lvt", *size) for size in PMOS_UNITS]
            + [extract.Geometry("nfet_01v8_lvt", *size) for size in M1_SIZES]
            + [extract.Geometry("nfet_01v8", *size) for size in M2_SIZES + M5_SIZES])


def unit_geometries(ratio):
    """One whole unit of the strong M4 near a W/L, for each long L, with its grid neighbours."""
    found = []
    for length in UNIT_LENGTHS:
        centre = round(ratio * length / GRID)
        for step in (-1, 0, 1):
            width = round((centre + step) * GRID, 3)
            if 0.42 <= width < 7.0:
                found.append(extract.Geometry("nfet_01v8_lvt", width, length))
    return found


def stacks(unit, ratio, span=STACK_SPAN):
    """Series-parallel stacks of one unit within a factor `span` of a W/L, the least area for each W/L."""
    found = {}
    for series in range(1, MAX_SERIES + 1):
        for units in range(1, MAX_PARALLEL + 1):
            shape = Fraction(units, series)
            if abs(np.log(float(shape) * unit.ratio / ratio)) <= np.log(span) and shape not in found:
                found[shape] = (series, units)
    return [(series, units) for series, units in found.values()]


def arrangements(design, ratio):
    """(strong M4, weak M4) pairs near a strong W/L: stacks of the present unit with the weak M4 kept,
    and one whole unit of each grid geometry with the weak M4 at the count that keeps its W/L."""
    unit = design.strong.m4
    found = [(Device("M4", unit.model, unit.width, unit.length, units, series), design.weak.m4)
             for series, units in stacks(bias.geometry(unit).unit, ratio)]
    for geometry in unit_geometries(ratio):
        strong = Device("M4", geometry.model, geometry.width, geometry.length)
        if all(strong != item for item, _ in found):
            weak = Device("M4", geometry.model, geometry.width, geometry.length, weak_units_for(design, geometry))
            found.append((strong, weak))
    return found


@dataclass
class Candidate:
    strong: Device
    weak: Device
    design: object
    prediction: reference.Prediction


def weak_units_for(design, unit):
    """Weak M4 units that keep its present W/L, so that its inversion level stays."""
    return max(1, int(round(design.weak.m4.ratio / unit.ratio)))


def candidates(design, sweeps, resistor, pairs):
    found = []
    for strong, weak in pairs:
        changed = with_strong_m4(design, strong, weak)
        try:
            prediction = reference.predict(changed, sweeps[bias.geometry(weak)], sweeps[bias.geometry(strong)],
                                           resistor)
        except (ToolError, model.NoSolution) as problem:
            raise ToolError(f"strong M4 {strong.label()} near the null: {problem}") from problem
        found.append(Candidate(strong, weak, changed, prediction))
    return sorted(found, key=lambda item: abs(item.prediction.curvature))


def calibration(design, prediction):
    """Transistor K over model K, and transistor VREF over model VREF, of the present sizes.

    The present a2, R2 and R3 came from transistor sweeps (least box TC, 500 mV at 40 C), so
    these two ratios carry the mirrors' systematic gain errors, which the ideal-mirror model
    leaves out.
    """
    k_gain = design.k / prediction.k_best
    return k_gain, reference.TARGET / modelled_vref(design, prediction.weak, prediction.strong, k_gain)


def modelled_vref(design, weak, strong, k_gain):
    """VREF at 40 C of the sizes, with the K of the sizes read back into the model's K."""
    celsius = reference.TRIM_TEMPERATURE
    return reference.scale(design) * (design.k / k_gain * strong.at(celsius)[0] - weak.at(celsius)[0])


@dataclass
class Ratio:
    design: object
    vref: float

    @property
    def step(self):
        """Largest nominal trim step: one ladder unit against R3 at the lowest code."""
        return 1.0 / self.design.r3_units

    @property
    def reach(self):
        """R3 at the lowest and highest codes against R3 at the middle code."""
        total = self.design.output_units
        return self.design.r3_units / total, (self.design.r3_units + 2 * self.design.ladder_units - 1) / total


@dataclass
class Retune:
    k_target: float
    options: list
    chosen: Ratio


def retune(design, present, candidate, sweeps, resistor, outputs=range(1, 17)):
    """a1 and a2 in output units, R2 and R3 in resistor units for the candidate, scaled from the present sizes.

    R1 and the loop diodes stay. For each PO1 count, the PO2 count whose whole R2 lands nearest the
    present R2 is taken and R3 is set for 500 mV. The pick keeps R3 nearest its present length, because
    the ladder's unit is one resistor unit and its step is a share of R3.
    """
    k_gain, vref_gain = calibration(design, present)
    target = candidate.prediction.k_best * k_gain
    geometry = bias.geometry(candidate.design.strong.m4)
    steps = {digit: design.gain(digit) / design.mirror[f"PO{digit}"].units for digit in "12"}
    options = []
    for units in outputs:
        a1 = units * steps["1"]
        changed = with_ratio(candidate.design, a1=a1)
        choices = []
        for count in range(units, 6 * units + 1):
            a2 = count * steps["2"]
            r2 = int(round(a2 * changed.r1_units * changed.weak.n / (a1 * changed.strong.n * target)))
            if r2 > 0:
                choices.append((abs(r2 - design.r2_units), a2, r2))
        _, a2, r2 = min(choices)
        changed = with_ratio(changed, a2=a2, r2_units=r2)
        strong = reference.extractor(sweeps[geometry], changed.strong.m4.ratio, changed.strong.n, r2, resistor)
        vref = vref_gain * modelled_vref(changed, candidate.prediction.weak, strong, k_gain)
        fixed = int(round(changed.output_units * reference.TARGET / vref - changed.ladder_units - changed.half_units))
        output = fixed + changed.ladder_units + changed.half_units
        vref *= output / changed.output_units
        options.append(Ratio(with_ratio(changed, r3_units=fixed), vref))
    chosen = min(options, key=lambda option: abs(option.design.output_units - design.output_units))
    return Retune(target, options, chosen)


@dataclass
class Option:
    sizes: dict
    design: object
    sigma: float
    shares: list
    headroom: headroom.Headroom
    area: float

    @property
    def ok(self):
        return self.headroom.ok and self.sigma <= SIGMA_TARGET[1]


def gate_area(design):
    return sum(device.area for name, device in design.devices() if not name.endswith("M4"))


def mirror_options(design, tt, tt_resistor, ss, ss_resistor):
    """Every combination of the mirror options, with its sigma at tt, 40 C and headroom at ss, -40 C."""
    weak_geometry, strong_geometry = bias.geometry(design.weak.m4), bias.geometry(design.strong.m4)
    states = {}
    for name, sweeps, resistor, anchor in (("tt", tt, tt_resistor, reference.TRIM_TEMPERATURE),
                                           ("ss", ss, ss_resistor, headroom.TEMPERATURE)):
        states[name] = (reference.extractor(sweeps[weak_geometry], design.weak.m4.ratio, design.weak.n,
                                            design.r1_units, resistor, anchor=anchor),
                        reference.extractor(sweeps[strong_geometry], design.strong.m4.ratio, design.strong.n,
                                            design.r2_units, resistor, anchor=anchor))
    cache = {}
    found = []
    for pmos, m1, m2, m5 in itertools.product(PMOS_UNITS, M1_SIZES, M2_SIZES, M5_SIZES):
        changed = with_mirror_sizes(design, pmos, m1, m2, m5)
        weak, strong = states["tt"]
        point = bias.operating_point(changed, weak, strong, tt, reference.TRIM_TEMPERATURE, cache)
        shares = mismatch.shares(changed, point, weak, strong, reference.TRIM_TEMPERATURE)
        weak, strong = states["ss"]
        point = bias.operating_point(changed, weak, strong, ss, headroom.TEMPERATURE, cache)
        found.append(Option({"PMOS unit": pmos, "M1": m1, "M2": m2, "M5": m5}, changed,
                            mismatch.total(shares), shares, headroom.stacks(point, weak, strong, changed.cascode),
                            gate_area(changed)))
    return found


def pick(options):
    """Least gate area among the options that meet both; without one, the widest headroom."""
    passing = [option for option in options if option.ok]
    if passing:
        return min(passing, key=lambda option: option.area), True
    return max(options, key=lambda option: (option.headroom.worst.margin, -option.sigma)), False
