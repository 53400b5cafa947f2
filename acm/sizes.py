"""Device sizes of the reference, read from the device lists in cells/src."""

import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mkschem  # noqa: E402

CELLS = ROOT / "cells" / "src"


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float
    length: float
    units: int = 1

    @property
    def ratio(self):
        return self.units * self.width / self.length

    @property
    def area(self):
        return self.units * self.width * self.length

    def label(self):
        units = f" x{self.units}" if self.units != 1 else ""
        return f"W={self.width:g} L={self.length:g}{units}"


@dataclass(frozen=True)
class Generator:
    m4: Device
    m1a: Device
    m1b: Device
    m2a: Device
    m2b: Device

    @property
    def n(self):
        return self.m1a.units / self.m1b.units


@dataclass(frozen=True)
class Design:
    weak: Generator
    strong: Generator
    mirror: dict
    r1_units: int
    r2_units: int
    r3_units: int
    ladder_units: int
    resistor_length: float

    @property
    def a1(self):
        return self.mirror["PO1"].units / self.mirror["PA1"].units * self.weak.n

    @property
    def a2(self):
        return self.mirror["PO2"].units / self.mirror["PA2"].units * self.strong.n

    @property
    def k(self):
        """K = a2 R1 N1 / (a1 R2 N2) (eq. 2.15)."""
        return self.a2 * self.r1_units * self.weak.n / (self.a1 * self.r2_units * self.strong.n)

    @property
    def output_units(self):
        """R3 at the middle code, where only the ladder's largest segment is in series."""
        return self.r3_units + self.ladder_units

    def devices(self):
        for prefix, generator in (("weak", self.weak), ("strong", self.strong)):
            for key in ("m4", "m1a", "m1b", "m2a", "m2b"):
                yield f"{prefix} {getattr(generator, key).name}", getattr(generator, key)
        yield from self.mirror.items()


def bus_count(name):
    match = re.fullmatch(r"[^\[]+\[(\d+):(\d+)\]", name)
    if not match:
        return 1
    return abs(int(match.group(1)) - int(match.group(2))) + 1


def base_name(name):
    return name.split("[", 1)[0]


def read_cell(path):
    try:
        _, devices, _ = mkschem.parse(path)
    except (mkschem.BadCell, ValueError, OSError) as problem:
        raise SizeError(f"cannot read {path}: {problem}") from problem
    return {device["name"]: device for device in devices}


def number(device, key, path):
    try:
        return float(device["fields"][key])
    except (KeyError, ValueError):
        raise SizeError(f"{path}: {device['name']} has no numeric {key}") from None


def transistor(devices, name, path):
    if name not in devices:
        raise SizeError(f"{path}: no device {name}")
    device = devices[name]
    if device["kind"] not in ("nmos", "pmos"):
        raise SizeError(f"{path}: {name} is not a transistor")
    units = number(device, "mult", path) if "mult" in device["fields"] else 1
    if units != int(units) or units < 1:
        raise SizeError(f"{path}: {name} has mult={units}, not a whole count")
    return Device(name, device["model"], number(device, "W", path), number(device, "L", path), int(units))


def resistor_units(devices, name, path):
    found = [device for key, device in devices.items() if base_name(key) == name and device["kind"] == "res"]
    if not found:
        raise SizeError(f"{path}: no resistor {name}")
    return sum(bus_count(device["name"]) for device in found), number(found[0], "L", path)


def read_generator(path):
    devices = read_cell(path)
    return Generator(*(transistor(devices, name, path) for name in ("M4", "M1a", "M1b", "M2a", "M2b")))


MIRROR = ("PA1", "PC1", "PB1", "PN1", "PA2", "PC2", "PB2", "PN2", "PO1", "PO2", "M5a", "M5b")


def read_design(cells=CELLS):
    cells = Path(cells)
    weak = read_generator(cells / "ctat_weak.cell")
    strong = read_generator(cells / "ctat_strong.cell")
    path = cells / "mirror_sub.cell"
    devices = read_cell(path)
    mirror = {name: transistor(devices, name, path) for name in MIRROR}

    path = cells / "res_array.cell"
    devices = read_cell(path)
    r1, length = resistor_units(devices, "R1", path)
    r2, _ = resistor_units(devices, "R2", path)
    r3, _ = resistor_units(devices, "R3", path)

    path = cells / "trim_ladder.cell"
    segments = [bus_count(name) for name, device in read_cell(path).items() if device["kind"] == "res"]
    if not segments:
        raise SizeError(f"{path}: no ladder segments")

    design = Design(weak, strong, mirror, r1, r2, r3, max(segments), length)
    for generator, label in ((weak, "ctat_weak"), (strong, "ctat_strong")):
        diode = mirror["PA1" if generator is weak else "PA2"].units
        copy = mirror["PC1" if generator is weak else "PC2"].units
        if diode != generator.n * copy:
            raise SizeError(f"{label}: the loop diode to copy ratio {diode}:{copy} is not N = {generator.n:g}")
    return design


def with_strong_m4(design, m4, weak_m4=None):
    strong = replace(design.strong, m4=m4)
    weak = replace(design.weak, m4=weak_m4) if weak_m4 is not None else design.weak
    return replace(design, strong=strong, weak=weak)


def resized(device, width, length, units=None):
    return replace(device, width=width, length=length, units=device.units if units is None else units)


def with_mirror_sizes(design, pmos=None, m1=None, m2=None, m5=None):
    """All PMOS units, both M1 pairs, both M2 pairs or the M5 pair at a new (W, L), counts kept."""
    mirror = dict(design.mirror)
    if pmos is not None:
        mirror = {name: resized(device, *pmos) if device.model.startswith("pfet") else device
                  for name, device in mirror.items()}
    if m5 is not None:
        mirror.update({name: resized(mirror[name], *m5) for name in ("M5a", "M5b")})
    generators = []
    for generator in (design.weak, design.strong):
        if m1 is not None:
            generator = replace(generator, m1a=resized(generator.m1a, *m1), m1b=resized(generator.m1b, *m1))
        if m2 is not None:
            generator = replace(generator, m2a=resized(generator.m2a, *m2), m2b=resized(generator.m2b, *m2))
        generators.append(generator)
    return replace(design, weak=generators[0], strong=generators[1], mirror=mirror)


def with_ratio(design, a1=None, a2=None, r2_units=None, r3_units=None):
    """Output fingers a1 and a2 (PO units at the loop diode's density), R2 and the fixed part of R3."""
    mirror = dict(design.mirror)
    for name, value, generator in (("1", a1, design.weak), ("2", a2, design.strong)):
        if value is not None:
            units = value * mirror[f"PA{name}"].units / generator.n
            if units != int(units):
                raise SizeError(f"a{name} = {value} needs a fraction of an output unit")
            mirror[f"PO{name}"] = replace(mirror[f"PO{name}"], units=int(units))
    return replace(design, mirror=mirror, r2_units=r2_units or design.r2_units,
                   r3_units=r3_units or design.r3_units)
