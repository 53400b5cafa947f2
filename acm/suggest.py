"""Sizes that the tool proposes: strong M4 at the curvature null, then K, R3 and the mirror devices."""

import itertools
from dataclasses import dataclass

from . import bias, extract, headroom, mismatch, model, reference
from .ngspice import ToolError
from .sizes import Device, with_mirror_sizes, with_ratio, with_strong_m4

GRID = 0.05
UNIT_LENGTHS = (10.0, 15.0, 20.0)
SIGMA_TARGET = (0.010, 0.012)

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


@dataclass
class Candidate:
    unit: extract.Geometry
    weak_units: int
    design: object
    prediction: reference.Prediction


def weak_units_for(design, unit):
    """Weak M4 units that keep its present W/L, so that its inversion level stays."""
    return max(1, int(round(design.weak.m4.ratio / unit.ratio)))


def candidates(design, sweeps, resistor, units):
    found = []
    for unit in units:
        count = weak_units_for(design, unit)
        changed = with_strong_m4(design, Device("M4", unit.model, unit.width, unit.length, 1),
                                 Device("M4", unit.model, unit.width, unit.length, count))
        try:
            prediction = reference.predict(changed, sweeps[unit], sweeps[unit], resistor)
        except (ToolError, model.NoSolution) as problem:
            raise ToolError(f"strong M4 unit {unit.label()} near the null: {problem}") from problem
        found.append(Candidate(unit, count, changed, prediction))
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


def retune(design, present, candidate, sweeps, resistor, outputs=range(1, 9)):
    """a1 and a2 in output fingers, R2 and R3 in units for the candidate, scaled from the present sizes.

    R1 and the loop diodes stay. For each a1, the a2 whose whole R2 lands nearest the present R2
    is taken and R3 is set for 500 mV. The pick keeps R3 nearest its present length, because the
    ladder's unit is one resistor unit and its step is a share of R3.
    """
    k_gain, vref_gain = calibration(design, present)
    target = candidate.prediction.k_best * k_gain
    unit = bias.geometry(candidate.design.strong.m4)
    options = []
    for a1 in outputs:
        changed = with_ratio(candidate.design, a1=a1)
        choices = []
        for a2 in range(a1, 6 * a1 + 1):
            r2 = int(round(a2 * changed.r1_units * changed.weak.n / (a1 * changed.strong.n * target)))
            if r2 > 0:
                choices.append((abs(r2 - design.r2_units), a2, r2))
        _, a2, r2 = min(choices)
        changed = with_ratio(changed, a2=a2, r2_units=r2)
        strong = reference.extractor(sweeps[unit], changed.strong.m4.ratio, changed.strong.n, r2, resistor)
        vref = vref_gain * modelled_vref(changed, candidate.prediction.weak, strong, k_gain)
        output = int(round(changed.output_units * reference.TARGET / vref))
        vref *= output / changed.output_units
        options.append(Ratio(with_ratio(changed, r3_units=output - changed.ladder_units), vref))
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
    return sum(device.area for _, device in design.devices() if not _.endswith("M4"))


def mirror_options(design, tt, tt_resistor, ss, ss_resistor):
    """Every combination of the mirror options, with its sigma at tt, 40 C and headroom at ss, -40 C."""
    weak_unit, strong_unit = bias.geometry(design.weak.m4), bias.geometry(design.strong.m4)
    states = {}
    for name, sweeps, resistor, anchor in (("tt", tt, tt_resistor, reference.TRIM_TEMPERATURE),
                                           ("ss", ss, ss_resistor, headroom.TEMPERATURE)):
        states[name] = (reference.extractor(sweeps[weak_unit], design.weak.m4.ratio, design.weak.n,
                                            design.r1_units, resistor, anchor=anchor),
                        reference.extractor(sweeps[strong_unit], design.strong.m4.ratio, design.strong.n,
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
                            mismatch.total(shares), shares, headroom.stacks(point, weak, strong),
                            gate_area(changed)))
    return found


def pick(options):
    """Least gate area among the options that meet both; without one, the widest headroom."""
    passing = [option for option in options if option.ok]
    if passing:
        return min(passing, key=lambda option: option.area), True
    return max(options, key=lambda option: (option.headroom.worst.margin, -option.sigma)), False
