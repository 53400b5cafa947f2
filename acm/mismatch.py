"""Share of each device in the untrimmed VREF sigma, by Pelgrom's law through g_m/I_D.

Each device's V_T shifts by sigma_VT = A_VT / sqrt(W L units) (dissertation cited in
reference.py, Section 3.4 and Appendix A). A copy's current moves by g_m/I_D times the V_T
difference to its diode. A generator's own devices move its V_R, and so its current, through
the loop (Section 3.4.1.2, eq. 3.32). The output copies weigh in with a_k I_k R3 / VREF.
"""

import re
from dataclasses import dataclass

import numpy as np

from .ngspice import run

# A_VT of one device in mV um, so sigma_VT = A_VT / sqrt(W L units). The kit draws each device's V_T
# shift with its sw_mm_vth0 (10.89, 3.356 and 5.456 mV um). The pair run of measure(), 150 pairs a
# device with seed 1 at 100 nA in diode connection, reads 9.4, 3.3 and 5.3 with about 6 % sampling error.
MATCHING = {
    # design review of the plan, finding 6
    "pfet_01v8_lvt": 10.9,
    # design review of the plan, finding 6
    "nfet_01v8": 3.4,
    # not in the review: from the pair run, typed in at the kit's own figure, which it matches
    "nfet_01v8_lvt": 5.46,
}
# res_high_po body in % um over sqrt(W L); the kit adds a head term, so the pair run reads 2.3 a unit
RESISTOR_MATCHING = 2.06
UNIT_WIDTH = 1.41


@dataclass
class Share:
    name: str
    sigma: float
    share: float = 0.0


def transistor_sigma(device):
    # a stack counts the area of all its units, as one device of the same W/L would
    return MATCHING[device.model] * 1e-3 / np.sqrt(device.area)


def resistor_sigma(units, length):
    return RESISTOR_MATCHING * 1e-2 / np.sqrt(units * UNIT_WIDTH * length)


def coefficients(design, point, weak, strong, celsius):
    """d(VREF)/VREF per volt of each device's V_T and per unit of each resistor's relative error."""
    terms = {}

    def add(name, value):
        terms[name] = terms.get(name, 0.0) + value

    # VREF = R3 (I_PO2 - I_M5b) with ideal mirrors, so each branch weighs a_k I_k R3 / VREF
    branch = {"1": point["M5b"].current, "2": point["PO2"].current}
    difference = branch["2"] - branch["1"]
    for prefix, state, digit, sign in (("weak", weak, "1", -1.0), ("strong", strong, "2", 1.0)):
        gate, _, _ = state.at(celsius)
        weight = sign * branch[digit] / difference
        m4, m1 = point[f"{prefix} M4"].gm_over_id, point[f"{prefix} M1b"].gm_over_id

        # extractor: dI_A/I_A = (dV_T4 + dV_T1b - dV_T1a + (1/gm4 + 1/gm1) delta - V_R dR/R) / (V_R - 1/gm4)
        gain = 1.0 / (gate - 1.0 / m4)
        loop = (1.0 / m4 + 1.0 / m1) * gain
        copy, flip = point[f"PC{digit}"].gm_over_id, point[f"PN{digit}"].gm_over_id
        sink = point[f"{prefix} M2b"].gm_over_id
        for name, value in ((f"{prefix} M4", gain), (f"{prefix} M1b", gain), (f"{prefix} M1a", -gain),
                            (f"PA{digit}", copy * loop), (f"PC{digit}", -copy * loop),
                            (f"PB{digit}", -flip * loop), (f"PN{digit}", flip * loop),
                            (f"{prefix} M2a", -sink * loop), (f"{prefix} M2b", sink * loop),
                            (f"R{digit}", -gate * gain)):
            add(name, weight * value)

        output = point[f"PO{digit}"].gm_over_id
        add(f"PA{digit}", weight * output)
        add(f"PO{digit}", -weight * output)

    flip = point["M5b"].gm_over_id
    weight = -branch["1"] / difference
    add("M5a", weight * flip)
    add("M5b", -weight * flip)
    add("R3", 1.0)
    return terms


def shares(design, point, weak, strong, celsius):
    terms = coefficients(design, point, weak, strong, celsius)
    devices = dict(design.devices())
    items = []
    for name, value in terms.items():
        if name in ("R1", "R2", "R3"):
            units = {"R1": design.r1_units, "R2": design.r2_units, "R3": design.output_units}[name]
            sigma = resistor_sigma(units, design.resistor_length)
        else:
            sigma = transistor_sigma(devices[name])
        items.append(Share(name, abs(value) * sigma))
    return ranked(items)


def ranked(items):
    total = sum(item.sigma ** 2 for item in items)
    if total <= 0.0:
        raise ValueError("no device carries any share of the sigma")
    for item in items:
        item.share = item.sigma ** 2 / total
    return sorted(items, key=lambda item: item.share, reverse=True)


def total(items):
    return float(np.sqrt(sum(item.sigma ** 2 for item in items)))


def worst(items):
    return max(items, key=lambda item: item.sigma)


def group(items, names):
    return sum(item.share for item in items if item.name in names)


# pair run
PAIR_DEVICES = (("nfet_01v8_lvt", 3.0, 10.0), ("nfet_01v8", 4.0, 8.0), ("pfet_01v8_lvt", 20.0, 20.0))
PAIR_CURRENT = 100e-9
RESISTOR_CURRENT = 1e-6


def pair_deck(kit, pairs, seed):
    lines = [kit.header("tt_mm", f"V_T matching from {pairs} pairs a device, seed {seed}").rstrip(),
             f".option seed={seed}"]
    vectors = []
    for kind, (model_name, width, length) in enumerate(PAIR_DEVICES):
        pmos = model_name.startswith("pfet")
        for index in range(2 * pairs):
            node = f"n{kind}_{index}"
            if pmos:
                lines.append(f"I{node} {node} 0 {PAIR_CURRENT:g}")
                lines.append(f"X{node} {node} {node} 0 0 sky130_fd_pr__{model_name} W={width:g} L={length:g} nf=1")
            else:
                lines.append(f"I{node} 0 {node} {PAIR_CURRENT:g}")
                lines.append(f"X{node} {node} {node} 0 0 sky130_fd_pr__{model_name} W={width:g} L={length:g} nf=1")
            vectors.append(f"v({node})")
    for index in range(2 * pairs):
        node = f"r_{index}"
        lines.append(f"I{node} 0 {node} {RESISTOR_CURRENT:g}")
        lines.append(f"X{node} {node} 0 0 sky130_fd_pr__res_high_po_1p41 l=10")
        vectors.append(f"v({node})")
    lines += [".control", "set num_threads=1", "op", "set width=200"]
    for start in range(0, len(vectors), 50):
        target = " >> pairs.txt" if start else " > pairs.txt"
        lines.append("print " + " ".join(vectors[start:start + 50]) + target)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def parse_prints(text, vectors):
    found = dict(re.findall(r"^(v\([^)]+\))\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    missing = [name for name in vectors if name not in found]
    if missing:
        raise ValueError(f"the pair run printed no {missing[0]} ({len(missing)} missing)")
    try:
        return np.array([float(found[name]) for name in vectors])
    except ValueError:
        raise ValueError("the pair run printed a value that is not a number") from None


def measure(kit, pairs=150, seed=1):
    """A_VT in mV um of each PAIR_DEVICES entry and the unit resistor's sigma in % um, from pairs."""
    deck, vectors = pair_deck(kit, pairs, seed)
    values = parse_prints(run(deck, ["pairs.txt"])["pairs.txt"], vectors)
    found = {}
    for kind, (model_name, width, length) in enumerate(PAIR_DEVICES):
        block = np.abs(values[kind * 2 * pairs:(kind + 1) * 2 * pairs])
        spread = np.std(block[0::2] - block[1::2], ddof=1) / np.sqrt(2.0)
        found[model_name] = spread * 1e3 * np.sqrt(width * length)
    block = values[len(PAIR_DEVICES) * 2 * pairs:]
    spread = np.std((block[0::2] - block[1::2]) / block[1::2], ddof=1) / np.sqrt(2.0)
    found["res_high_po_1p41"] = spread * 1e2 * np.sqrt(UNIT_WIDTH * 10.0)
    return found
