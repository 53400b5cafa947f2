"""Node voltages and saturation margins of both stacks at the slow corner, cold and at low supply."""

from dataclasses import dataclass, field

SUPPLY = 1.4
TEMPERATURE = -40.0
VREF = 0.5
MARGIN = 0.05
NODE_ROOM = 0.15
# lowest output of a cascode's follower amplifier, where its NMOS pull-down still works
FOLLOWER_FLOOR = 0.1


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
class Floor:
    name: str
    voltage: float
    floor: float = FOLLOWER_FLOOR

    @property
    def ok(self):
        return self.voltage >= self.floor


@dataclass
class Headroom:
    nodes: dict
    rows: list
    floors: list = field(default_factory=list)
    supply: float = SUPPLY

    @property
    def worst(self):
        return min(self.rows, key=lambda row: row.margin)

    @property
    def node_room(self):
        return min(self.supply - self.nodes[name] for name in self.nodes if name[0] in "SG")

    @property
    def lowest_floor(self):
        return min(self.floors, key=lambda item: item.voltage - item.floor) if self.floors else None

    @property
    def ok(self):
        """Every margin and the node room; the followers' outputs are judged apart, since no map axis sets them."""
        return all(row.ok for row in self.rows) and self.node_room >= NODE_ROOM

    @property
    def floors_ok(self):
        return all(item.ok for item in self.floors)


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
    floors = []
    if cascode is None:
        outputs = {digit: supply - load for digit, load in loads.items()}
    else:
        # the follower holds each finger's drain at DA, so V_SD(PO) = V_SG(PA) and PQ takes the rest
        outputs = {}
        for digit, device in cascode.outputs.items():
            drain = nodes[f"DA{digit}"]
            outputs[digit] = supply - drain
            nodes[f"P{digit}"] = drain
            nodes[f"VC{digit}"] = supply - point[device.name].gate(source=supply - drain)
            rows.append(Row(device.name, drain - loads[digit], point[device.name].saturation))
            floors.append(Floor(f"VC{digit}", nodes[f"VC{digit}"]))
    for name, voltage in (("PO1", outputs["1"]), ("PO2", outputs["2"]), ("M5a", flip), ("M5b", vref)):
        rows.append(Row(name, voltage, point[name].saturation))
    return Headroom(nodes, rows, floors, supply)
