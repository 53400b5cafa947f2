"""Writes the datasheet's electrical table from the values.csv of each sign-off run."""

import argparse
import csv
import math
import sys
from collections import namedtuple
from pathlib import Path

START = "<!-- table: electrical -->"
END = "<!-- end table -->"
HEADER = ["row", "where", "value", "unit", "netlist"]

# signoff's netlist column says "schematic" for every row of a configuration of kind models,
# whatever its cells, so the source is stated here from what each configuration simulates
CORE = "extracted core"
SOURCES = {
    "gayvar": CORE,
    "crossings": CORE,
    "headroom": "schematic",
    "ctat_weak": "drawn cell alone, extracted",
    "ctat_strong": "drawn cell alone, extracted",
    "res_array": "drawn cell alone, extracted",
    "mirror_sub": "drawn cell alone, extracted",
    "gayvar_trim": "gayvar_trim RTL in Icarus",
}
LADDER = "trim_ladder schematic alone"
MODEL = "model against the extracted core"
COMPARATOR = "cmp_trim schematic alone"
NO_CORNER = {"gayvar_trim"}
ROUTED = "gayvar_trim routed by the stock flow, OpenROAD timing"

# model=True marks the rows of the model bench, whose figures are model.*; source names a
# netlist other than the configuration's, unit replaces an empty one, and scale = 100 gives percent
Row = namedtuple("Row", "configuration name parameter condition bench model source unit scale",
                 defaults=(False, None, None, 1))

ROWS = (
    Row("gayvar", "function_typical", "Output voltage, untrimmed", "middle code", "startup"),
    Row("gayvar", "function_corners", "Output voltage, untrimmed", "middle code, each corner's supply and temperature",
        "startup"),
    Row("gayvar", "sigma", "Output spread, untrimmed", "middle code", "trim", unit="%", scale=100),
    Row("gayvar", "trim_reach", "Error from 500 mV after trim", "best code", "trim"),
    Row("gayvar", "trim_step", "Trim step, largest", "adjacent codes, relative to VREF", "trim"),
    Row("gayvar", "trim_switch", "Trim switch resistance over one step", "worst switch", "ladder",
        source=LADDER, unit="LSB"),
    Row("gayvar", "tc", "Temperature coefficient, box", "-40 to 85 C, trimmed at 40 C", "tc"),
    Row("gayvar", "k_agreement", "Least-TC K of the extractors", "from V(SR1) and V(SR2) over -40 to 85 C", "tc",
        unit="-"),
    Row("gayvar", "tc_typical", "Temperature coefficient, box, stretch goal", "-40 to 85 C, trimmed at 40 C", "tc"),
    Row("gayvar", "line", "Line regulation", "VDD 1.4 to 1.8 V, middle code", "line"),
    Row("gayvar", "min_supply", "Lowest supply for VREF within 1 % of its 1.8 V value", "middle code", "line"),
    Row("gayvar", "psrr_low", "Supply rejection", "100 Hz, middle code", "output"),
    Row("gayvar", "psrr_1k", "Supply rejection", "1 kHz, middle code", "output"),
    Row("gayvar", "psrr_10k", "Supply rejection", "10 kHz, middle code", "output"),
    Row("gayvar", "psrr_100k", "Supply rejection", "100 kHz, middle code", "output"),
    Row("gayvar", "iq", "Supply current", "enabled", "startup"),
    Row("gayvar", "iq_off", "Supply current, EN low", "EN held low, each corner's supply and temperature", "output"),
    Row("gayvar", "startup", "Start-up time to within 1 %", "10 us supply ramp", "startup"),
    Row("gayvar", "zero_state", "Start-up time to within 1 % from the zero-current state",
        "supply up, output cascode gates at VDD, then at VSS", "zero_state"),
    Row("gayvar", "stability_weak", "Phase margin, weak generator loop", "middle code", "loop"),
    Row("gayvar", "stability_strong", "Phase margin, strong generator loop", "middle code", "loop"),
    Row("gayvar", "r3", "Output resistor R3", "middle code, a replica held at 500 mV", "output"),
    Row("gayvar", "output_resistance", "Output resistance", "1 Hz, middle code", "output"),
    Row("gayvar", "filter_pole", "Output pole", "middle code, 29 pF filter and the bench load", "output"),
    Row("gayvar", "noise", "Output noise density", "10 kHz, middle code", "noise"),
    Row("gayvar", "noise_flicker", "Output noise, rms", "0.1 to 10 Hz, middle code", "noise"),
    Row("gayvar", "noise_wideband", "Output noise, rms", "10 Hz to 100 kHz, middle code", "noise"),
    Row("gayvar", "model_agreement", "Model error, trimmed VREF(T)", "-40 to 85 C", "model", model=True),
    Row("gayvar", "ladder_dnl", "Trim step error", "one code step of R3 against one unit", "model",
        source="trim_ladder schematic with the extracted res_array"),
    Row("gayvar", "search_error", "Error from 500 mV after the trim search",
        "searched code, 3 sigma of VREF's noise added", "search"),
    Row("gayvar", "search_error_noiseless", "Error from 500 mV after the trim search, noiseless transient",
        "searched code", "search"),
    Row("gayvar", "search_error_both_noises", "Error from 500 mV after the trim search, with comparator noise",
        "searched code, 3 sigma of VREF's and cmp_trim's noise added", "search"),
    Row("gayvar", "search_pick", "Searched code against the nearest code", "sweep of all 64 codes", "search"),
    Row("gayvar", "search_time", "Trim search time", "SEARCH high to DONE, 1 MHz clock", "search"),
    Row("gayvar", "half_step", "Half segment error", "its step against half a unit", "ladder", source=LADDER),
    Row("gayvar", "cmp_offset", "Comparator residual offset", "after auto-zero, VTRIM trip point", "cmp_offset",
        source=COMPARATOR),
    Row("gayvar", "cmp_decision", "Comparator wrong decisions", "0.1 mV of overdrive, both signs, in the search's timing",
        "cmp_decision", source=COMPARATOR),
    Row("gayvar", "cmp_level", "Comparator output, departure from its rail", "held between STROBEs", "cmp_decision",
        source=COMPARATOR),
    Row("gayvar", "cmp_off_current", "Comparator supply current, off", "EN_CMP low, VTRIM floating", "cmp_decision",
        source=COMPARATOR),
    Row("gayvar", "cmp_search_current", "Comparator supply current, searching", "over one 274 us decision",
        "cmp_decision", source=COMPARATOR),
    Row("gayvar", "cmp_kick", "Disturbance of VREF by the comparator", "at each strobe, VTRIM at VREF's own value",
        "cmp_kick"),
    Row("gayvar_trim", "logic_bench", "Search logic, failed checks", "against the model, comparator offset 0.25 mV",
        "trim_logic", unit="checks"),
    Row("gayvar_trim", "logic_checks", "Search logic, checks run", "every target code, aborts and resets", "trim_logic",
        unit="checks"),
    Row("gayvar_trim", "reset_unknown", "Search logic, unknown output bits", "after RST_N, CLK held and running",
        "trim_reset"),
    Row("gayvar_trim", "reset_values", "Search logic, outputs off their reset values", "RST_N low", "trim_reset", unit="outputs"),
    Row("gayvar_trim", "reset_changes", "Search logic, output changes read by the reset test", "", "trim_reset",
        unit="changes"),
    Row("gayvar_trim", "setup_slow", "Search logic, setup slack", "ss, 1.4 V, -40 C, 1 MHz, 5 % derate", "trim_flow",
        source=ROUTED),
    Row("gayvar_trim", "hold_slow", "Search logic, hold slack", "ss, 1.4 V, -40 C, 5 % derate", "trim_flow",
        source=ROUTED),
    Row("gayvar_trim", "setup_fast", "Search logic, setup slack", "ff, 1.95 V, -40 C, 1 MHz, 5 % derate", "trim_flow",
        source=ROUTED),
    Row("gayvar_trim", "hold_fast", "Search logic, hold slack", "ff, 1.95 V, -40 C, 5 % derate", "trim_flow",
        source=ROUTED),
    Row("gayvar_trim", "drc_route", "Search logic, router violations", "", "trim_flow", source=ROUTED,
        unit="violations"),
    Row("gayvar_trim", "drc_gds", "Search logic, DRC violations", "the kit's KLayout deck on the final GDS", "trim_flow",
        source=ROUTED, unit="violations"),
    Row("gayvar_trim", "antenna", "Search logic, antenna nets", "", "trim_flow", source=ROUTED, unit="nets"),
    Row("gayvar_trim", "antenna_pins", "Search logic, antenna pins", "", "trim_flow", source=ROUTED, unit="pins"),
    Row("gayvar_trim", "cell_count", "Search logic, standard cells", "taps and buffers included, fill excluded",
        "trim_flow", source=ROUTED, unit="cells"),
    Row("gayvar_trim", "area", "Search logic, cell area", "", "trim_flow", source=ROUTED),
    Row("crossings", "startup_fs_hot", "Start-up time to within 1 %", "10 us supply ramp", "startup"),
    Row("crossings", "line_kick_floor", "Line regulation", "VDD 1.4 to 1.8 V, middle code", "line"),
    Row("headroom", "headroom_margin", "Least V_DS past V_DSsat in the core",
        "devices not diode-connected, V_DSsat = U_T (sqrt(1 + i_f) + 3)", "headroom"),
    Row("headroom", "headroom_droop", "Fall of VREF from 1.8 to 1.3 V", "middle code", "headroom"),
    Row("ctat_weak", "extractor_error", "ctat_weak extractor error", "V(SR) against a replica M4", "extractor"),
    Row("ctat_strong", "extractor_error", "ctat_strong extractor error", "V(SR) against a replica M4", "extractor"),
    Row("headroom", "weak_inversion", "Weak M4 g_m/I_D, share of its weak-inversion plateau",
        "in the reference, against one M4 unit at 1 pA", "inversion", unit="%", scale=100),
    Row("res_array", "resistor_ratio", "Resistor ratio, wiring check", "R2/R1 and R3/R1 against their unit counts",
        "res_array_ratio"),
    Row("mirror_sub", "output_matching", "mirror_sub output current spread",
        "a2 I2 - a1 I1 into 500 mV, the generators' tt currents", "mirror", unit="%", scale=100),
    Row("mirror_sub", "mirror_drift", "mirror_sub output error, change over temperature",
        "-40, 27 and 85 C, the generators' tt currents held", "mirror"),
)


class BadValues(Exception):
    pass


Point = namedtuple("Point", "corner at sample statistic value unit")


def parse_where(where, place):
    """Corner, settings, sample number and statistic of a values.csv 'where' entry."""
    head, _, statistic = where.partition(", ")
    words = head.split()
    if not words or "=" in words[0]:
        raise BadValues(f"{place}: no corner in '{where}'")
    corner, at, sample = words[0], [], None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise BadValues(f"{place}: cannot read '{word}' in '{where}'")
        at.append((key, value))
        index += 1
    return corner, tuple(at), sample, statistic


def read_values(path):
    """Points of each row of one values.csv, in file order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadValues(f"cannot read {path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise BadValues(f"{path}: expected the header {','.join(HEADER)}")
    rows = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{line_number}"
        if len(fields) != len(HEADER):
            raise BadValues(f"{place}: expected {len(HEADER)} fields")
        name, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise BadValues(f"{place}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise BadValues(f"{place}: '{value}' is not a finite number")
        corner, at, sample, statistic = parse_where(where, place)
        rows.setdefault(name, []).append(Point(corner, at, sample, statistic, number_value, unit))
    return rows


def setting(key, value):
    units = {"temp": "C", "vdd": "V"}
    return f"{value} {units[key]}" if key in units else f"{key} {value}"


def spoken(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def condition(row, points):
    parts = [row.condition] if row.condition else []
    parts += [setting(key, value) for key, value in points[0].at]
    corners = list(dict.fromkeys(point.corner for point in points))
    # the logic's configuration runs at no SPICE corner, so its one corner is not named
    if row.configuration not in NO_CORNER:
        parts.append(spoken(corners))
    samples = {point.sample for point in points if point.sample is not None}
    if samples:
        parts.append(f"{max(samples)} samples" + (" each" if len(corners) > 1 else ""))
    statistics = list(dict.fromkeys(point.statistic for point in points if point.statistic))
    parts += statistics
    return ", ".join(parts)


def number(value):
    return "" if value is None else f"{value:.4g}"


def lines_of(row, points, path):
    """Table lines of one row: one for each set of settings it was run at."""
    units = {point.unit for point in points}
    if len(units) != 1:
        raise BadValues(f"{path}: row {row.name} has the units {', '.join(sorted(units))}")
    unit = units.pop() or row.unit
    if not unit:
        raise BadValues(f"{path}: row {row.name} has no unit")
    groups = {}
    for point in points:
        groups.setdefault(point.at, []).append(point)
    netlist = row.source or (MODEL if row.model else SOURCES[row.configuration])
    source = f"{netlist}, bench {row.bench}"
    found = []
    for group in groups.values():
        values = [point.value * row.scale for point in group]
        typical = [point.value * row.scale for point in group if point.corner == "tt"]
        typ = sum(typical) / len(typical) if typical else None
        found.append([row.parameter, condition(row, group), number(min(values)), number(typ),
                      number(max(values)), unit, source])
    return found


def electrical(folder, rows=ROWS):
    """The table's lines, failing on a missing file or row, or a row the table does not know."""
    configurations = list(dict.fromkeys(row.configuration for row in rows))
    values = {}
    for name in configurations:
        path = Path(folder) / name / "spec" / "values.csv"
        values[name] = (path, read_values(path))
    lines = []
    for row in rows:
        path, found = values[row.configuration]
        if row.name not in found:
            raise BadValues(f"{path}: no row {row.name}")
        lines += lines_of(row, found[row.name], path)
    for name, (path, found) in values.items():
        known = {row.name for row in rows if row.configuration == name}
        unknown = sorted(set(found) - known)
        if unknown:
            raise BadValues(f"{path}: rows with no datasheet line: {', '.join(unknown)}")
    return lines


def markdown(lines, folder, configurations):
    caption = (f"Written by scripts/datasheet.py from the values.csv that `signoff run` left in {folder} "
               f"for {spoken(configurations)}. Typ is the value at tt (the mean of its samples where it has "
               "samples), and min and max span every corner and sample of the line. The source names the "
               "netlist and the bench of each line.")
    table = ["| Parameter | Condition | Min | Typ | Max | Unit | Source |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    table += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(["", caption, ""] + table + [""])


def fill(document, block):
    """The document with the block between the markers, the rest as it was."""
    if not document.exists():
        document.parent.mkdir(parents=True, exist_ok=True)
        document.write_text(f"# Gayvar datasheet\n\n{START}\n{END}\n")
    text = document.read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        raise BadValues(f"{document}: expected one '{START}' and one '{END}'")
    before, rest = text.split(START)
    if END not in rest:
        raise BadValues(f"{document}: '{END}' comes before '{START}'")
    _, after = rest.split(END)
    document.write_text(f"{before}{START}\n{block}\n{END}{after}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the sign-off runs, as build/signoff")
    parser.add_argument("--doc", default="doc/datasheet.md", help="datasheet to fill")
    options = parser.parse_args(argv)

    configurations = list(dict.fromkeys(row.configuration for row in ROWS))
    try:
        lines = electrical(options.folder, ROWS)
        fill(Path(options.doc), markdown(lines, options.folder, configurations))
    except BadValues as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
