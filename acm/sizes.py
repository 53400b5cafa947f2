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
    """One transistor of `units` parallel unit devices, or a stack of `series` such levels."""
    name: str
    model: str
    width: float
    length: float
    units: int = 1
    series: int = 1

    @property
    def ratio(self):
        return self.units * self.width / (self.series * self.length)

    @property
    def area(self):
        return self.units * self.series * self.width * self.length

    def label(self):
        if self.series != 1:
            return f"W={self.width:g} L={self.length:g}, {self.series} in series by {self.units}"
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
        return self.m1a.ratio / self.m1b.ratio


@dataclass(frozen=True)
class Cascode:
    """Cascodes of the output fingers, each gate driven by a follower amplifier that holds its
    finger's drain at the loop diode's gate."""
    outputs: dict
    followers: dict

    def devices(self):
        yield from ((device.name, device) for device in self.outputs.values())
        for digit in sorted(self.followers):
            yield from ((device.name, device) for device in self.followers[digit])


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
    cascode: Cascode = None
    half_units: float = 0.0

    def gain(self, digit):
        """Output finger over the generator current, the loop diode carrying N times that current."""
        generator = self.weak if digit == "1" else self.strong
        return self.mirror[f"PO{digit}"].ratio / (self.mirror[f"PA{digit}"].ratio / generator.n)

    @property
    def a1(self):
        return self.gain("1")

    @property
    def a2(self):
        return self.gain("2")

    @property
    def k(self):
        """K = a2 R1 N1 / (a1 R2 N2) (eq. 2.15)."""
        return self.a2 * self.r1_units * self.weak.n / (self.a1 * self.r2_units * self.strong.n)

    @property
    def output_units(self):
        """R3 at the middle code, where the ladder's largest segment and its half segment are in series."""
        return self.r3_units + self.ladder_units + self.half_units

    def devices(self):
        for prefix, generator in (("weak", self.weak), ("strong", self.strong)):
            for key in ("m4", "m1a", "m1b", "m2a", "m2b"):
                yield f"{prefix} {getattr(generator, key).name}", getattr(generator, key)
        yield from self.mirror.items()
        if self.cascode is not None:
            yield from self.cascode.devices()


def bus_count(name):
    match = re.fullmatch(r"[^\[]+\[(\d+):(\d+)\]", name)
    if not match:
        return 1
    return abs(int(match.group(1)) - int(match.group(2))) + 1


def base_name(name):
    return name.split("[", 1)[0]


def read_cell(path):
    try:
        ports, devices, _ = mkschem.parse(path)
    except (mkschem.BadCell, ValueError, OSError) as problem:
        raise SizeError(f"cannot read {path}: {problem}") from problem
    return set(ports), {device["name"]: device for device in devices}


def number(device, key, path):
    try:
        return float(device["fields"][key])
    except (KeyError, ValueError):
        raise SizeError(f"{path}: {device['name']} has no numeric {key}") from None


def count(device, path):
    units = number(device, "mult", path) if "mult" in device["fields"] else 1
    if units != int(units) or units < 1:
        raise SizeError(f"{path}: {device['name']} has mult={units}, not a whole count")
    return int(units)


def transistor(cell, name, path):
    """A device by name, or the stack of NAMEa, NAMEb, ... when NAME itself is not in the cell."""
    ports, devices = cell
    if name in devices:
        device = devices[name]
        if device["kind"] not in ("nmos", "pmos"):
            raise SizeError(f"{path}: {name} is not a transistor")
        return Device(name, device["model"], number(device, "W", path), number(device, "L", path),
                      count(device, path))
    parts = [device for key, device in devices.items() if re.fullmatch(re.escape(name) + r"[a-z]", key)]
    if not parts:
        raise SizeError(f"{path}: no device {name}")
    return stack(name, parts, cell, path)


def stack(name, parts, cell, path):
    """Series levels of parallel units with one gate, joined by nets that nothing else touches."""
    ports, devices = cell
    names = ", ".join(part["name"] for part in parts)
    shape = {(part["kind"], part["model"], number(part, "W", path), number(part, "L", path), part["fields"]["G"])
             for part in parts}
    if len(shape) != 1 or parts[0]["kind"] not in ("nmos", "pmos"):
        raise SizeError(f"{path}: {names} differ in model, size or gate, so they are not one stack")

    levels = {}
    for part in parts:
        key = frozenset((part["fields"]["D"], part["fields"]["S"]))
        levels[key] = levels.get(key, 0) + count(part, path)
    uses = {}
    for key in levels:
        for net in key:
            uses[net] = uses.get(net, 0) + 1
    ends = [net for net, used in uses.items() if used == 1]
    if len(ends) != 2 or any(used > 2 for used in uses.values()) or any(len(key) != 2 for key in levels):
        raise SizeError(f"{path}: {names} do not form one series chain")

    # walk the chain from one end, so that a chain with a separate loop beside it is refused
    net, seen = ends[0], set()
    while net != ends[1]:
        step = [key for key in levels if net in key and key not in seen]
        seen.add(step[0])
        net = next(iter(step[0] - {net}))
    if len(seen) != len(levels):
        raise SizeError(f"{path}: {names} do not form one series chain")

    inner = set(uses) - set(ends)
    others = [device for device in devices.values() if device not in parts]
    touched = {device["fields"].get(pin) for device in others for pin in ("D", "G", "S")}
    if inner & (ports | touched):
        raise SizeError(f"{path}: a net inside the stack {names} is used outside it")
    if len(set(levels.values())) != 1:
        raise SizeError(f"{path}: {names} hold unequal unit counts in series, not a uniform stack")
    model, width, length = parts[0]["model"], *(number(parts[0], key, path) for key in ("W", "L"))
    return Device(name, model, width, length, next(iter(levels.values())), len(levels))


def resistor_units(cell, name, path):
    _, devices = cell
    found = [device for key, device in devices.items() if base_name(key) == name and device["kind"] == "res"]
    if not found:
        raise SizeError(f"{path}: no resistor {name}")
    return sum(bus_count(device["name"]) for device in found), number(found[0], "L", path)


def read_generator(path):
    cell = read_cell(path)
    return Generator(*(transistor(cell, name, path) for name in ("M4", "M1a", "M1b", "M2a", "M2b")))


MIRROR = ("PA1", "PC1", "PB1", "PN1", "PA2", "PC2", "PB2", "PN2", "PO1", "PO2", "M5a", "M5b")


def read_cascode(cell, path):
    """The PMOS on each output finger's drain with the follower amplifier on its gate, or None."""
    _, devices = cell
    outputs = {}
    for digit in "12":
        finger = devices[f"PO{digit}"]["fields"]
        drain = finger["D"]
        # a device gated by the loop diode itself (the follower's slew aid) is no cascode
        found = [device for device in devices.values()
                 if device["kind"] == "pmos" and device["fields"]["S"] == drain and device["fields"]["G"] != finger["G"]]
        if len(found) > 1:
            raise SizeError(f"{path}: more than one device cascodes PO{digit}")
        if found:
            outputs[digit] = found[0]
    if not outputs:
        return None
    if len(outputs) != 2:
        raise SizeError(f"{path}: only one output finger is cascoded")
    if outputs["1"]["fields"]["G"] == outputs["2"]["fields"]["G"]:
        raise SizeError(f"{path}: both cascodes hang on one gate, so no finger's drain follows its loop diode")
    skip = set(MIRROR) | {device["name"] for device in outputs.values()}
    followers = {digit: follower(cell, device, digit, skip, path) for digit, device in outputs.items()}
    return Cascode({digit: transistor(cell, device["name"], path) for digit, device in outputs.items()},
                   followers)


def follower(cell, cascode, digit, skip, path):
    """The amplifier on the cascode's gate: every transistor reached from it through inner nets."""
    ports, devices = cell
    drain = cascode["fields"]["S"]
    stops = set(ports) | {drain}
    found, nets, queue = {}, set(), [cascode["fields"]["G"]]
    while queue:
        net = queue.pop()
        nets.add(net)
        for device in devices.values():
            if device["kind"] not in ("nmos", "pmos") or device["name"] in skip or device["name"] in found:
                continue
            pins = {device["fields"][pin] for pin in ("D", "G", "S")}
            if net in pins:
                found[device["name"]] = device
                queue += [other for other in pins - stops - nets if other not in queue]
    gates = {device["fields"]["G"] for device in found.values()}
    if not {f"DA{digit}", drain} <= gates:
        raise SizeError(f"{path}: the gate of {cascode['name']} is not driven by an amplifier that senses "
                        f"DA{digit} and {drain}")
    return tuple(transistor(cell, name, path) for name in devices if name in found)


def read_design(cells=CELLS):
    cells = Path(cells)
    weak = read_generator(cells / "ctat_weak.cell")
    strong = read_generator(cells / "ctat_strong.cell")
    path = cells / "mirror_sub.cell"
    cell = read_cell(path)
    mirror = {name: transistor(cell, name, path) for name in MIRROR}
    cascode = read_cascode(cell, path)

    path = cells / "res_array.cell"
    cell = read_cell(path)
    r1, length = resistor_units(cell, "R1", path)
    r2, _ = resistor_units(cell, "R2", path)
    r3, _ = resistor_units(cell, "R3", path)

    path = cells / "trim_ladder.cell"
    ladder = {name: device for name, device in read_cell(path)[1].items() if device["kind"] == "res"}
    # the half segment is two units in parallel
    half = {base_name(name): bus_count(name) for name in ladder}.get("RH")
    segments = [bus_count(name) for name in ladder if base_name(name) != "RH"]
    if not segments:
        raise SizeError(f"{path}: no ladder segments")

    design = Design(weak, strong, mirror, r1, r2, r3, max(segments), length, cascode, 1.0 / half if half else 0.0)
    for generator, digit, label in ((weak, "1", "ctat_weak"), (strong, "2", "ctat_strong")):
        diode, copy = mirror[f"PA{digit}"].ratio, mirror[f"PC{digit}"].ratio
        if abs(diode / copy - generator.n) > 1e-9:
            raise SizeError(f"{label}: the loop diode to copy ratio {diode / copy:g} is not N = {generator.n:g}")
    return design


def with_strong_m4(design, m4, weak_m4=None):
    strong = replace(design.strong, m4=m4)
    weak = replace(design.weak, m4=weak_m4) if weak_m4 is not None else design.weak
    return replace(design, strong=strong, weak=weak)


def resized(device, width, length, units=None):
    return replace(device, width=width, length=length, units=device.units if units is None else units)


def with_mirror_sizes(design, pmos=None, m1=None, m2=None, m5=None):
    """All PMOS units, both M1 pairs, both M2 pairs or the M5 pair at a new (W, L), counts kept.

    The cascodes and their followers keep their sizes.
    """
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
    """Output gains a1 and a2 in whole PO units, R2 and the fixed part of R3."""
    mirror = dict(design.mirror)
    for name, value, generator in (("1", a1, design.weak), ("2", a2, design.strong)):
        if value is not None:
            output = mirror[f"PO{name}"]
            units = round(value * mirror[f"PA{name}"].ratio / generator.n * output.length / output.width, 9)
            if units != int(units):
                raise SizeError(f"a{name} = {value} needs a fraction of an output unit")
            mirror[f"PO{name}"] = replace(mirror[f"PO{name}"], units=int(units))
    return replace(design, mirror=mirror, r2_units=r2_units or design.r2_units,
                   r3_units=r3_units or design.r3_units)
