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

    def source(self, gate):
        """|V_S| against the bulk that carries this current at a gate |V_G| against the bulk."""
        return float((gate - self.vt0) / self.n - self.ut * model.f_function(self.level))


def geometry(device):
    return extract.Geometry(device.model, device.width, device.length, device.series)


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
    """Biases keyed by name: M4, M1 and M2 of each generator, and the mirror_sub devices with the cascodes.

    The followers' own devices run on their bias from BN, which the tool does not model.
    """
    mirror = design.mirror
    found = {}
    for prefix, cells, state, digit in (("weak", design.weak, weak, "1"), ("strong", design.strong, strong, "2")):
        _, _, current = state.at(celsius)
        loop = cells.n * current
        found[f"{prefix} M4"] = bias(sweeps, cells.m4, current, celsius, state.fit)
        found[f"{prefix} M1a"] = bias(sweeps, cells.m1a, loop, celsius, cache=cache)
        found[f"{prefix} M1b"] = bias(sweeps, cells.m1b, current, celsius, cache=cache)
        diode = mirror[f"PA{digit}"]
        for name in (f"PA{digit}", f"PC{digit}", f"PO{digit}"):
            found[name] = bias(sweeps, mirror[name], loop * mirror[name].ratio / diode.ratio, celsius, cache=cache)
        found[f"PB{digit}"] = bias(sweeps, mirror[f"PB{digit}"], current, celsius, cache=cache)
        copy = current * mirror[f"PN{digit}"].ratio / mirror[f"PB{digit}"].ratio
        found[f"PN{digit}"] = bias(sweeps, mirror[f"PN{digit}"], copy, celsius, cache=cache)
        found[f"{prefix} M2a"] = bias(sweeps, cells.m2a, copy, celsius, cache=cache)
        found[f"{prefix} M2b"] = bias(sweeps, cells.m2b, copy * cells.m2b.ratio / cells.m2a.ratio, celsius,
                                      cache=cache)
    flip = found["PO1"].current
    found["M5a"] = bias(sweeps, mirror["M5a"], flip, celsius, cache=cache)
    found["M5b"] = bias(sweeps, mirror["M5b"], flip * mirror["M5b"].ratio / mirror["M5a"].ratio, celsius,
                        cache=cache)

    if design.cascode is not None:
        for digit, device in design.cascode.outputs.items():
            found[device.name] = bias(sweeps, device, found[f"PO{digit}"].current, celsius, cache=cache)
    for name, item in found.items():
        if not np.isfinite(item.level) or item.level <= 0.0:
            raise ToolError(f"{name} has no valid inversion level")
    return found
