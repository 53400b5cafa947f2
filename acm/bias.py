"""Currents, inversion levels and gate voltages of every device of the core at one temperature."""

from dataclasses import dataclass

import numpy as np

from . import extract, model
from .ngspice import ToolError
from .sizes import Device


@dataclass
class Bias:
    device: Device
    current: float
    n: float
    vt0: float
    ut: float
    level: float

    @property
    def gm_over_id(self):
        return float(model.gm_over_id(self.level, self.n, self.ut))

    @property
    def saturation(self):
        return float(model.saturation_voltage(self.level, self.ut))

    def gate(self, source=0.0):
        """|V_G| against the bulk with the source at |V_S| (eq. 1.1 with V_S)."""
        return float(model.gate_voltage(self.level, self.vt0, self.n, self.ut, source))


def geometry(device):
    return extract.Geometry(device.model, device.width, device.length)


def bias(sweeps, device, current, celsius, fit=None, cache=None):
    if fit is None:
        key = geometry(device)
        if key not in sweeps:
            raise ToolError(f"no sweep of {key.label()}")
        density = current / device.ratio
        memo = (id(sweeps), key, round(float(density), 18))
        fit = cache.get(memo) if cache is not None else None
        if fit is None:
            fit = extract.fit(sweeps[key], density)
            if cache is not None:
                cache[memo] = fit
    n, vt0, sheet = (float(value) for value in fit.at(celsius))
    return Bias(device, current, n, vt0, float(model.thermal_voltage(celsius)),
                current / (sheet * device.ratio))


def operating_point(design, weak, strong, sweeps, celsius, cache=None):
    """Biases keyed by name: M4, M1 and M2 of each generator, and the mirror_sub devices."""
    mirror = design.mirror
    found = {}
    for prefix, cells, state, digit in (("weak", design.weak, weak, "1"), ("strong", design.strong, strong, "2")):
        _, _, current = state.at(celsius)
        loop = cells.n * current
        found[f"{prefix} M4"] = bias(sweeps, cells.m4, current, celsius, state.fit)
        found[f"{prefix} M1a"] = bias(sweeps, cells.m1a, loop, celsius, cache=cache)
        found[f"{prefix} M1b"] = bias(sweeps, cells.m1b, current, celsius, cache=cache)
        found[f"{prefix} M2a"] = bias(sweeps, cells.m2a, current, celsius, cache=cache)
        found[f"{prefix} M2b"] = bias(sweeps, cells.m2b, current * cells.m2b.ratio / cells.m2a.ratio, celsius,
                                      cache=cache)
        diode = mirror[f"PA{digit}"]
        for name, share in ((f"PA{digit}", 1.0), (f"PC{digit}", mirror[f"PC{digit}"].units / diode.units),
                            (f"PO{digit}", mirror[f"PO{digit}"].units / diode.units)):
            found[name] = bias(sweeps, mirror[name], loop * share, celsius, cache=cache)
        found[f"PB{digit}"] = bias(sweeps, mirror[f"PB{digit}"], current, celsius, cache=cache)
        copy = current * mirror[f"PN{digit}"].units / mirror[f"PB{digit}"].units
        found[f"PN{digit}"] = bias(sweeps, mirror[f"PN{digit}"], copy, celsius, cache=cache)
    flip = found["PO1"].current
    found["M5a"] = bias(sweeps, mirror["M5a"], flip, celsius, cache=cache)
    found["M5b"] = bias(sweeps, mirror["M5b"], flip * mirror["M5b"].ratio / mirror["M5a"].ratio, celsius,
                        cache=cache)
    for name, item in found.items():
        if not np.isfinite(item.level) or item.level <= 0.0:
            raise ToolError(f"{name} has no valid inversion level")
    return found
