"""Unit counts and sizes of mirror_sub in the device list, the layout script and the matching bench."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# layout variables of each device's size
SIZE_GROUPS = {
    "unit": ["PA1", "PC1", "PB1", "PN1", "PA2", "PC2", "PB2", "PN2", "PO1", "PO2"],
    "cascode": ["PQ1", "PQ2"],
    "m5": ["M5a", "M5b"],
    "mc": ["MCa", "MCb"],
    "input": ["MD1", "MF1", "MD2", "MF2"],
    "load": ["PU1", "PW1", "PV1", "PX1", "PU2", "PW2", "PV2", "PX2"],
    "sink": ["MX1", "MY1", "MX2", "MY2"],
    "tail": ["MT1", "MT2"],
    "clamp": ["PZ1", "PZ2"],
}
COUNTED = SIZE_GROUPS["unit"] + SIZE_GROUPS["cascode"]
CAPS = ["CC1", "CC2"]
BENCH_DEVICES = {"PA1", "PO1", "PA2", "PO2"}


def cell_devices(text):
    # a device without mult= is one device
    pattern = r"^(\w+)\s+[np]fet_\w+\s[^#\n]*?\bW=([\d.]+)\s+L=([\d.]+)(?:\s+mult=(\d+))?\s*(?:#.*)?$"
    found = re.findall(pattern, text, re.M)
    return {name: (float(w), float(l), int(mult or 1)) for name, w, l, mult in found}


def cell_caps(text):
    pattern = r"^(\w+)\s+cap_mim_m3_1\s[^#\n]*?\bW=([\d.]+)\s+L=([\d.]+)\s+MF=(\d+)\s*(?:#.*)?$"
    found = re.findall(pattern, text, re.M)
    return {name: (float(w), float(l), int(mf)) for name, w, l, mf in found}


def layout_counts(text):
    return {name: int(value) for name, value in re.findall(r"^set units\((\w+)\) (\d+)\s*$", text, re.M)}


def layout_sizes(text):
    found = re.findall(r"^set (\w+)_([wl]) ([\d.]+)\s*$", text, re.M)
    sizes = {}
    for group, side, value in found:
        sizes.setdefault(group, {})[side] = float(value)
    return {group: (size["w"], size["l"]) for group, size in sizes.items() if set(size) == {"w", "l"}}


def bench_counts(text):
    return {name.upper(): int(value) for name, value in re.findall(r"^let units_(\w+) = (\d+)\s*$", text, re.M)}


def test_counts_and_sizes_agree():
    cell = (ROOT / "cells/src/mirror_sub.cell").read_text()
    devices = cell_devices(cell)
    script = (ROOT / "layout/mirror_sub.tcl").read_text()
    assert set(devices) == {name for names in SIZE_GROUPS.values() for name in names}

    counts = layout_counts(script)
    assert counts == {name: devices[name][2] for name in COUNTED}

    # the script draws one of each other device
    assert all(devices[name][2] == 1 for name in devices if name not in COUNTED)

    sizes = layout_sizes(script)
    for group, names in SIZE_GROUPS.items():
        for name in names:
            assert sizes[group] == devices[name][:2], name

    # the script draws one MIM of the cap size for each
    caps = cell_caps(cell)
    assert set(caps) == set(CAPS)
    for name in CAPS:
        assert caps[name] == sizes["cap"] + (1,), name

    bench = bench_counts((ROOT / "benches/mirror_sub.sp").read_text())
    assert bench == {name: devices[name][2] for name in BENCH_DEVICES}


def test_known_counts():
    text = (
        "PA1 pfet_01v8_lvt D=DA1 G=DA1 S=VDD B=VDD W=80 L=10 mult=8   # loop diode\n"
        "PO2 pfet_01v8_lvt D=P2 G=DA2 S=VDD B=VDD W=80 L=10 mult=7    # a2\n"
        "M5a nfet_01v8 D=ZA G=F S=VSS B=VSS W=40 L=20 mult=1          # flip\n"
        "MT1 nfet_01v8 D=T1 G=BN S=VSS B=VSS W=0.5 L=8                # tail\n"
        "PU1 pfet_01v8_lvt D=U1 G=U1 S=VDD B=VDD W=4 L=4\n"
    )
    assert cell_devices(text) == {
        "PA1": (80, 10, 8), "PO2": (80, 10, 7), "M5a": (40, 20, 1), "MT1": (0.5, 8, 1), "PU1": (4, 4, 1)}
    assert cell_caps("CC1 cap_mim_m3_1 c0=VC1 c1=VSS W=16 L=23 MF=2   # pole\n") == {"CC1": (16, 23, 2)}
    assert layout_counts("set units(PO1) 3\nset units(PO2) 7\n") == {"PO1": 3, "PO2": 7}
    assert layout_sizes("set unit_w 80\nset unit_l 10\nset m5_w 40\nset m5_l 20\n") == {
        "unit": (80, 10), "m5": (40, 20)}
    assert bench_counts("let units_po1 = 3\nlet units_pa2 = 8\n") == {"PO1": 3, "PA2": 8}


def test_garbled_or_missing_lines_are_not_counted():
    assert cell_devices("PA1 pfet_01v8_lvt D=DA1 W=80 L=10 mult=x\nPO2 res_high_po W=1 L=10 mult=2\n") == {}
    assert cell_devices("MD1 nfet_01v8_lvt D=U1 W=4 L=4 mult=\n") == {}
    assert cell_caps("CC1 cap_mim_m3_1 c0=VC1 c1=VSS W=16 L=16\nCC2 cap_mim_m3_1 c0=VC2 W=1x L=16 MF=1\n") == {}
    assert layout_counts("set units(PO1) 3O\n# set units(PO2) 7\n") == {}
    assert layout_sizes("set unit_w 80\nset cascode_l 2\n") == {}
    assert set(bench_counts("let units_pa1 = 8\n")) != BENCH_DEVICES
