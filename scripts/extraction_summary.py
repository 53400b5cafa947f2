"""Device counts and added port capacitance of one cell, schematic netlist against extracted."""

import argparse
import re
import shlex
import sys
from collections import Counter, defaultdict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_cell(text, cell=None):
    """Ports, devices and capacitors of one subcircuit; net names are upper-cased."""
    ports, body, name, ended = None, None, None, False
    for line in logical_lines(text):
        words = shlex.split(line)
        keyword = words[0].lower()
        if keyword == ".subckt" and body is None and (cell is None or words[1].lower() == cell.lower()):
            name = words[1]
            ports = [word.upper() for word in words[2:] if "=" not in word]
            body = []
        elif keyword == ".ends" and body is not None:
            ended = True
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise NetlistError(f"no subcircuit {cell or ''}".rstrip())
    if not ended:
        raise NetlistError(f"subcircuit {name} has no .ends")

    devices, capacitors = [], []
    for words in body:
        letter = words[0][0].lower()
        if letter == "c" and len(words) >= 4:
            capacitors.append((words[1].upper(), words[2].upper(), spice_number(words[3])))
        elif letter == "x":
            devices.append(device(words))
        elif letter == ".":
            continue
        else:
            raise NetlistError(f"can't read element: {' '.join(words)}")
    return name, ports, devices, capacitors


def device(words):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"device without model: {' '.join(words)}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    model = positional[-1].lower().replace("sky130_fd_pr__", "")
    try:
        size = tuple(spice_number(params[key]) if key in params else None for key in ("w", "l"))
        units = int(round(spice_number(params.get("m", "1"))))
    except NetlistError as error:
        raise NetlistError(f"{error} in {words[0]}") from None
    return {"model": model, "nets": [net.upper() for net in positional[:-1]], "size": size, "units": units}


def is_dummy(item):
    return len(set(item["nets"])) == 1


def resistor_strings(devices, ports):
    """Each resistor's string, named by the ports it reaches through non-port nets, and each string's inner nets."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    resistors = [item for item in devices if item["model"].startswith("res") and not is_dummy(item)]
    for item in resistors:
        first, second = item["nets"][:2]
        if first not in ports and second not in ports:
            parent[root(first)] = root(second)

    reach = defaultdict(set)
    for item in resistors:
        for net in item["nets"][:2]:
            if net not in ports:
                reach[root(net)].update(end for end in item["nets"][:2] if end in ports)

    names, inner = {}, defaultdict(set)
    for item in resistors:
        touched = {net for net in item["nets"][:2] if net in ports}
        for net in item["nets"][:2]:
            if net not in ports:
                touched |= reach[root(net)]
        name = "-".join(port for port in ports if port in touched) or "floating"
        names[id(item)] = name
        inner[name].update(net for net in item["nets"][:2] if net not in ports)
    return names, inner


def device_counts(devices, ports):
    """Instances and units for each (model, W, L, role); role is the string's ends, dummy or active."""
    strings, _ = resistor_strings(devices, ports)
    instances, units = Counter(), Counter()
    for item in devices:
        role = "dummy" if is_dummy(item) else strings.get(id(item), "active")
        key = (item["model"], item["size"], role)
        instances[key] += 1
        units[key] += item["units"]
    return instances, units


def net_capacitance(capacitors, nets, ground):
    """Capacitance from a group of nets to ground and to each net outside the group."""
    to_ground, coupling = 0.0, Counter()
    for first, second, value in capacitors:
        if (first in nets) == (second in nets):
            continue
        other = second if first in nets else first
        if other == ground:
            to_ground += value
        else:
            coupling[other] += value
    return to_ground, coupling


def size_text(size):
    width, length = size
    if width is None and length is None:
        return "-"
    return f"{width:g} x {length:g}" if width is not None else f"L {length:g}"


def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def summary(schematic_text, extracted_text, cell=None, ground="VSS", nets=()):
    name, ports, schematic_devices, schematic_caps = read_cell(schematic_text, cell)
    _, extracted_ports, extracted_devices, extracted_caps = read_cell(extracted_text, name)
    if ports != extracted_ports:
        raise NetlistError(f"ports differ: schematic {' '.join(ports)}, extracted {' '.join(extracted_ports)}")
    ground = ground.upper()
    if ground not in ports:
        raise NetlistError(f"{ground} is not a port of {name}")

    schematic_instances, schematic_units = device_counts(schematic_devices, ports)
    extracted_instances, extracted_units = device_counts(extracted_devices, ports)
    device_rows = []
    for key in sorted(set(schematic_units) | set(extracted_units), key=lambda key: (key[0], str(key[1]), key[2])):
        model, size, role = key
        device_rows.append([model, size_text(size), role, schematic_instances[key], schematic_units[key],
                            extracted_instances[key], extracted_units[key]])

    wanted = [(port, {port}) for port in ports if port != ground] + [(net.upper(), {net.upper()}) for net in nets]
    _, inner = resistor_strings(extracted_devices, ports)
    wanted += [(f"inside {string}", inner[string]) for string in sorted(inner) if inner[string]]
    known = {net for first, second, _ in extracted_caps for net in (first, second)} | set(ports)
    known |= {net for item in extracted_devices for net in item["nets"]}
    capacitance_rows = []
    for label, group in wanted:
        if not group <= known:
            raise NetlistError(f"no net {label} in the extracted {name}")
        before_ground, before_coupling = net_capacitance(schematic_caps, group, ground)
        after_ground, after_coupling = net_capacitance(extracted_caps, group, ground)
        added_ground = after_ground - before_ground
        added_coupling = sum(after_coupling.values()) - sum(before_coupling.values())
        largest = max(after_coupling.items(), key=lambda item: item[1], default=None)
        capacitance_rows.append([label, f"{added_ground * 1e15:.1f}", f"{added_coupling * 1e15:.1f}",
                                 f"{(added_ground + added_coupling) * 1e15:.1f}",
                                 f"{largest[0]} {largest[1] * 1e15:.1f}" if largest else "-"])

    return "\n\n".join([
        f"{name} devices",
        table(["model", "W x L", "role", "sch inst", "sch units", "ext inst", "ext units"], device_rows),
        f"{name} capacitance added by extraction (fF)",
        table(["net", f"to {ground}", "coupling", "total", "largest neighbour"], capacitance_rows),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--cell", help="subcircuit name (default the schematic's first)")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--net", action="append", default=[], help="an internal net to add to the table")
    options = parser.parse_args(argv)

    try:
        text = summary(options.schematic.read_text(), options.extracted.read_text(),
                       options.cell, options.ground, options.net)
    except (OSError, NetlistError, ValueError, IndexError) as error:
        print(f"extraction_summary: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
