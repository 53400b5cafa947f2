"""Sizes that the tool proposes: K and R3 for the corner map's chosen point, then the mirror devices."""

import itertools
from dataclasses import dataclass

from . import bias, extract, headroom, mismatch, reference
from .ngspice import ToolError
from .sizes import with_mirror_sizes, with_ratio, with_strong_m4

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


def modelled_vref(design, weak, strong):
    """VREF at 40 C of the sizes, with the mirrors exact, so that the sizes' K is the model's K."""
    celsius = reference.TRIM_TEMPERATURE
    return reference.scale(design) * (design.k * strong.at(celsius)[0] - weak.at(celsius)[0])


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


def retune(design, survey, sweeps, resistor, outputs=range(1, 17)):
    """a1 and a2 in output units, R2 and R3 in resistor units for the map's chosen point (or the present
    one, where no point meets the rule), with K at the point's least worst-corner K.

    R1 and the loop diodes stay. For each PO1 count, the PO2 count whose whole R2 lands nearest the
    present R2 is taken and R3 is set for 500 mV. The pick keeps R3 nearest its present length, because
    the ladder's unit is one resistor unit and its step is a share of R3.
    """
    point, unit = survey.chosen or survey.present
    candidate = with_strong_m4(design, point.strong, point.weak)
    if unit != (design.mirror["PA1"].width, design.mirror["PA1"].length):
        candidate = with_mirror_sizes(candidate, pmos=unit)
    target = point.common_k
    weak = reference.extractor(sweeps[bias.geometry(point.weak)], point.weak.ratio, candidate.weak.n,
                               candidate.r1_units, resistor)
    steps = {digit: candidate.gain(digit) / candidate.mirror[f"PO{digit}"].units for digit in "12"}
    options = []
    for units in outputs:
        a1 = units * steps["1"]
        changed = with_ratio(candidate, a1=a1)
        choices = []
        for count in range(units, 6 * units + 1):
            a2 = count * steps["2"]
            r2 = int(round(a2 * changed.r1_units * changed.weak.n / (a1 * changed.strong.n * target)))
            if r2 > 0:
                choices.append((abs(r2 - design.r2_units), a2, r2))
        _, a2, r2 = min(choices)
        changed = with_ratio(changed, a2=a2, r2_units=r2)
        strong = reference.extractor(sweeps[bias.geometry(point.strong)], point.strong.ratio, changed.strong.n, r2,
                                     resistor)
        vref = modelled_vref(changed, weak, strong)
        if vref <= 0.0:
            continue
        fixed = int(round(changed.output_units * reference.TARGET / vref - changed.ladder_units - changed.half_units))
        if fixed < 1:
            continue
        output = fixed + changed.ladder_units + changed.half_units
        vref *= output / changed.output_units
        options.append(Ratio(with_ratio(changed, r3_units=fixed), vref))
    if not options:
        raise ToolError("no output gains give a positive R3 at the map's K")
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


def mirror_options(design, tt, tt_resistor, slow, slow_resistor):
    """Every combination of the mirror options, with its sigma at tt, 40 C and headroom at slow, -40 C."""
    weak_geometry, strong_geometry = bias.geometry(design.weak.m4), bias.geometry(design.strong.m4)
    states = {}
    for name, sweeps, resistor, anchor in (("tt", tt, tt_resistor, reference.TRIM_TEMPERATURE),
                                           ("slow", slow, slow_resistor, headroom.TEMPERATURE)):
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
        weak, strong = states["slow"]
        point = bias.operating_point(changed, weak, strong, slow, headroom.TEMPERATURE, cache)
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
