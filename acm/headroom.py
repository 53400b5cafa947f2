"""Node voltages and saturation margins of both stacks at the slow corner, cold and at low supply."""

from dataclasses import dataclass

SUPPLY = 1.4
TEMPERATURE = -40.0
VREF = 0.5
MARGIN = 0.05
NODE_ROOM = 0.15


@dataclass
class Row:
    name: str
    drain_source: float
    saturation: float

    @property
    def margin(self):
        return self.drain_source - self.saturation

    @property
    def ok(self):
        return self.margin >= MARGIN


@dataclass
class Headroom:
    nodes: dict
    rows: list

    @property
    def worst(self):
        return min(self.rows, key=lambda row: row.margin)

    @property
    def node_room(self):
        return min(SUPPLY - self.nodes[name] for name in self.nodes if name[0] in "SG")

    @property
    def ok(self):
        return all(row.ok for row in self.rows) and self.node_room >= NODE_ROOM


def stacks(point, weak, strong, cascode=None, supply=SUPPLY, celsius=TEMPERATURE, vref=VREF):
    """Each drain-source voltage from the ACM gate voltages at the currents of `point`."""
    nodes, rows = {}, []
    for prefix, state, digit in (("weak", weak, "1"), ("strong", strong, "2")):
        resistor, _, _ = state.at(celsius)
        gate = point[f"{prefix} M1a"].gate(source=resistor)
        loop_drain = supply - point[f"PA{digit}"].gate()
        side_drain = supply - point[f"PB{digit}"].gate()
        mirror_gate = point[f"{prefix} M2a"].gate()
        nodes.update({f"SR{digit}": resistor, f"G{digit}": gate, f"S{digit}": gate, f"DA{digit}": loop_drain,
                      f"DB{digit}": side_drain, f"NB{digit}": mirror_gate})
        for name, voltage in ((f"{prefix} M4", resistor), (f"{prefix} M1a", loop_drain - resistor),
                              (f"{prefix} M1b", side_drain - resistor), (f"{prefix} M2a", mirror_gate),
                              (f"{prefix} M2b", gate), (f"PA{digit}", supply - loop_drain),
                              (f"PC{digit}", supply - gate), (f"PB{digit}", supply - side_drain),
                              (f"PN{digit}", supply - mirror_gate)):
            rows.append(Row(name, voltage, point[name].saturation))
    flip = point["M5a"].gate()
    nodes["F"] = flip
    loads = {"1": flip, "2": vref}
    if cascode is None:
        outputs = {digit: supply - load for digit, load in loads.items()}
    else:
        # the cascode's source sits where its V_SG, raised by body effect, meets the diode's gate
        diode = point[cascode.diode.name]
        nodes["VC"] = supply - diode.gate()
        outputs = {}
        for digit, device in cascode.outputs.items():
            outputs[digit] = point[device.name].source(diode.gate())
            nodes[f"P{digit}"] = supply - outputs[digit]
            rows.append(Row(device.name, nodes[f"P{digit}"] - loads[digit], point[device.name].saturation))
        rows.append(Row(cascode.diode.name, diode.gate(), diode.saturation))
        rows.append(Row(cascode.sink.name, nodes["VC"], point[cascode.sink.name].saturation))
    for name, voltage in (("PO1", outputs["1"]), ("PO2", outputs["2"]), ("M5a", flip), ("M5b", vref)):
        rows.append(Row(name, voltage, point[name].saturation))
    return Headroom(nodes, rows)
