"""The design table in reStructuredText and the summary that the tool prints."""

import numpy as np

from . import corner_map, corners, extract, headroom, mismatch, model, reference, suggest
from .bias import geometry

CORNER_NAMES = [corner.name for corner in corners.ALL]

GROUPS = (("PA2/PO2", {"PA2", "PO2"}), ("strong M2a/M2b", {"strong M2a", "strong M2b"}),
          ("M5a/M5b", {"M5a", "M5b"}), ("PA1/PO1", {"PA1", "PO1"}))


def quoted(cell):
    return '"' + str(cell).replace('"', '""') + '"'


def csv_grid(header, rows):
    lines = [".. csv-table::", "   :header: " + ", ".join(quoted(cell) for cell in header), ""]
    lines += ["   " + ", ".join(quoted(cell) for cell in row) for row in rows]
    return "\n".join(lines) + "\n"


def grid(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def heading(text, mark="-"):
    return f"{text}\n{mark * len(text)}\n"


def percent(value, digits=2):
    return f"{100 * value:.{digits}f}"


def size(device):
    return device.label()


def fit_entries(results):
    present = results.present
    mirror = results.point["PA2"]
    return [("weak M4, its own density", present.weak.fit),
            ("strong M4, its own density", present.strong.fit),
            ("mirror unit, strong generator's density",
             extract.fit(results.tt[geometry(mirror.device)], mirror.current / mirror.device.ratio))]


def fits(results):
    rows = []
    for label, fit in fit_entries(results):
        n, vt0, sheet = fit.at(np.array([-40.0, 40.0, 85.0]))
        kprime = model.kprime(sheet[1], n[1], model.thermal_voltage(40.0))
        rows.append([f"{fit.geometry.label()}, {label}",
                     " / ".join(f"{value:.3f}" for value in n),
                     " / ".join(f"{1e3 * value:.1f}" for value in vt0),
                     " / ".join(f"{1e9 * value:.2f}" for value in sheet),
                     f"{1e6 * kprime:.1f}", f"{1e9 * fit.density:.3g}",
                     percent(max(fit.residual()), 3)])
    return rows


def anchor_miss(results):
    """Largest V_G miss in mV of the strong M4 at its own current: fit at i_f = 3, then the anchored fit."""
    strong = results.present.strong
    sweep = results.tt[strong.fit.geometry]
    currents = np.interp(sweep.temperatures, strong.temperatures, strong.current)
    currents = currents * sweep.geometry.ratio / strong.ratio
    return tuple(1e3 * np.max(np.abs(extract.gate_error(sweep, fitted, currents)))
                 for fitted in (extract.fit(sweep), strong.fit))


def stack_miss(results):
    """Largest V_G miss in mV of the unit's per-square fit at the strong M4's density against the stack's sweep."""
    strong = results.present.strong
    sweep = results.tt[strong.fit.geometry]
    currents = np.interp(sweep.temperatures, strong.temperatures, strong.current) * sweep.geometry.ratio / strong.ratio
    unit = extract.fit(results.tt[sweep.geometry.unit], strong.fit.density)
    return 1e3 * np.max(np.abs(extract.gate_error(sweep, unit, currents)))


def stack_note(results):
    strong = results.design.strong.m4
    if strong.series == 1:
        return ""
    return (f"The strong M4 is a stack, so it is swept as {strong.series} units in series and fitted per square "
            f"of W/(L x {strong.series}). The unit's own per-square fit at the same density misses the stack's "
            f"V_G by up to {stack_miss(results):.1f} mV, and solved on it the reference would move to a least-TC "
            f"K of {results.on_unit.k_best:.4f} and a curvature of {results.on_unit.curvature:+.2f} ppm/C2.\n")


def resistor_tc(resistor, celsius=30.0):
    return 1e6 * np.polyval(np.polyder(resistor.coefficients), celsius) / resistor.at(celsius)


def coefficients(results):
    rows = []
    for label, fit in fit_entries(results):
        for k, name in enumerate(("n", "V_T0 (V)", "I_SQ (A)")):
            rows.append([f"{fit.geometry.label()}, {label}" if k == 0 else "", name]
                        + [f"{value:.4g}" for value in fit.coefficients[k]])
    return rows


def generator_rows(prediction):
    rows = []
    for label, state in (("V_G1, weak", prediction.weak), ("V_G2, strong", prediction.strong)):
        voltages = [state.at(celsius)[0] for celsius in (-40.0, 40.0, 85.0)]
        _, level, current = state.at(40.0)
        rows.append([label] + [f"{1e3 * value:.1f}" for value in voltages]
                    + [f"{level:.2f}", f"{state.gm_over_id(40.0):.1f}", f"{1e9 * current:.0f}"])
    return rows


def present_rows(results):
    prediction = results.present
    design = results.design
    return [["K of the sizes, a2 R1 N1 / (a1 R2 N2)", f"{design.k:.4f}"],
            ["K = (dV_G1/dT) / (dV_G2/dT) at 40 C (eq. 2.15)", f"{prediction.k_slope:.4f}"],
            ["K for the least box TC", f"{prediction.k_best:.4f}"],
            ["untrimmed VREF at 40 C with the sizes' K (mV)", f"{1e3 * prediction.vref_trim:.1f}"],
            ["box TC, -40 to 85 C, trimmed at 40 C, sizes' K (ppm/C)", f"{prediction.tc_design:.1f}"],
            ["box TC at the least-TC K (ppm/C)", f"{prediction.tc_best:.1f}"],
            ["curvature at the least-TC K, d2VREF/dT2 / VREF (ppm/C2)", f"{prediction.curvature:.2f}"]]


def level_ratio(results):
    """W/L of eq. 2.10 for the null's i_f at 40 C, from the null's own M4 fit."""
    design, (_, prediction) = results.design, results.null
    celsius = reference.TRIM_TEMPERATURE
    n, vt0, sheet = prediction.strong.fit.at(celsius)
    _, level, _ = prediction.strong.at(celsius)
    load = design.strong.n * design.r2_units * results.tt_resistor.at(celsius)
    return float(model.ratio_for_level(level, vt0, n, model.thermal_voltage(celsius), load, sheet))


def scan_rows(results):
    ratios, values = results.scan
    rows = []
    for ratio, value in zip(ratios, values):
        rows.append([f"{ratio:.4f}", f"{value:+.2f}" if np.isfinite(value) else "no solution in the sweep"])
    return rows


def unit_label(unit):
    return f"W={unit[0]:g} L={unit[1]:g}"


def stack_label(device):
    return f"{device.series} x {device.units}"


def margin_cell(point, unit):
    cold = point.headroom.get(unit)
    if cold is None:
        return "no operating point"
    text = f"{1e3 * cold.worst.margin:.0f} ({cold.worst.name})"
    if cold.node_room < headroom.NODE_ROOM:
        text += f", node room {1e3 * cold.node_room:.0f}"
    return text


def follower_cell(point, units):
    values = []
    for unit in units:
        floor = point.headroom[unit].lowest_floor if unit in point.headroom else None
        values.append("" if floor is None else f"{1e3 * floor.voltage:.0f}")
    return " / ".join(values)


def map_note(survey, point):
    notes = []
    if survey.chosen is not None and point is survey.chosen[0]:
        notes.append(f"chosen, mirror unit {unit_label(survey.chosen[1])}")
    if point is survey.present[0]:
        notes.append("present")
    if not point.solved:
        notes.append(point.problem)
    elif not point.weak_ok:
        notes.append("i_f1 above 1")
    return ", ".join(notes)


def map_rows(survey):
    rows = []
    for point in survey.ranked():
        head = [stack_label(point.strong), f"{point.strong.ratio:.4f}", str(point.weak.units)]
        if not point.solved:
            rows.append(head + [""] * (16 + len(survey.units)) + [map_note(survey, point)])
            continue
        rows.append(head + [f"{point.weak_level:.2f}", f"{point.strong_level:.1f}", f"{point.curvature:+.2f}",
                            f"{point.slope_ratio:.3f}"]
                    + [f"{point.corner_k[name]:.3f}" for name in CORNER_NAMES]
                    + [f"{point.common_k:.3f}"] + [f"{point.tc[name]:.1f}" for name in CORNER_NAMES]
                    + [f"{point.worst:.1f}", f"{point.spread_uv:+.1f}", f"{point.spread:+.1f}"]
                    + [margin_cell(point, unit) for unit in survey.units]
                    + [follower_cell(point, survey.units), map_note(survey, point)])
    return rows


def map_header(survey):
    return (["Strong M4 (series x parallel)", "W/L", "Weak M4 units", "i_f1 highest", "i_f2 at tt, 40 C",
             "Curvature at tt (ppm/C2)", "Slope ratio at tt"]
            + [f"K {name}" for name in CORNER_NAMES] + ["Common K"]
            + [f"TC {name} (ppm/C)" for name in CORNER_NAMES]
            + ["Worst TC (ppm/C)", "Spread (uV/C)", "Spread (ppm/C)"]
            + [f"Margin, {unit_label(unit)} (mV)" for unit in survey.units]
            + [f"Lowest VC, {' / '.join(unit_label(unit) for unit in survey.units)} (mV)", "Note"])


def point_rows(point, unit):
    cold = point.headroom[unit] if unit in point.headroom else None
    floor = cold.lowest_floor if cold is not None else None
    return [["strong M4, series x parallel of the unit", f"{stack_label(point.strong)} (W/L {point.strong.ratio:.4f})"],
            ["weak M4 units", str(point.weak.units)],
            ["mirror unit", unit_label(unit)],
            ["highest i_f1 over the corners, -40 to 85 C", f"{point.weak_level:.2f}"],
            ["i_f2 at tt, 40 C", f"{point.strong_level:.1f}"],
            ["slope ratio at tt, 40 C", f"{point.slope_ratio:.4f}"],
            ["least-TC K at tt / slow / fast", " / ".join(f"{point.corner_k[name]:.4f}" for name in CORNER_NAMES)],
            ["common K, least worst-corner TC", f"{point.common_k:.4f}"],
            ["box TC at the common K, tt / slow / fast (ppm/C)",
             " / ".join(f"{point.tc[name]:.1f}" for name in CORNER_NAMES)],
            ["curvature at tt, tt's K (ppm/C2)", f"{point.curvature:+.2f}"],
            ["slope at fast, 40 C, with tt's K (uV/C at 500 mV / ppm/C)",
             f"{point.spread_uv:+.1f} / {point.spread:+.1f}"],
            ["least margin past V_DSsat at slow, -40 C, 1.4 V (mV)",
             "no operating point" if cold is None else f"{1e3 * cold.worst.margin:.0f} ({cold.worst.name})"],
            ["lowest follower output at slow, -40 C, 1.4 V (mV)",
             "" if floor is None else f"{1e3 * floor.voltage:.0f} ({floor.name})"]]


def follower_rule_text(survey):
    floors = [point.headroom[unit].lowest_floor for point in survey.points for unit in point.headroom
              if point.headroom[unit].lowest_floor is not None]
    if not floors:
        return ""
    best = max(item.voltage for item in floors)
    text = "The follower outputs are given beside the rule, not in it"
    if best < headroom.FOLLOWER_FLOOR:
        return (text + f". No point of the map brings them up to {1e3 * headroom.FOLLOWER_FLOOR:.0f} mV (the "
                f"best reaches {1e3 * best:.0f} mV), because PQ's own size and body connection set them more than "
                "any axis of the map does. ")
    return text + ". "


def chosen_text(survey):
    if survey.chosen is None:
        return ("No point keeps i_f1 below 1 and every headroom limit, so the sizes below are retuned on the "
                "present point.\n")
    point, unit = survey.chosen
    present, _ = survey.present
    shape = ("a single unit" if (point.strong.series, point.strong.units) == (1, 1)
             else f"{point.strong.series} in series by {point.strong.units}")
    return (f"The rule picks the strong M4 as {shape}, the weak M4 "
            f"at {point.weak.units} units and the mirror unit {unit_label(unit)}. Its worst corner reads "
            f"{point.worst:.1f} ppm/C against {present.worst:.1f} on the present sizes with their own common K.\n")


def ratio_rows(results):
    rows = []
    for option in results.retune.options:
        design = option.design
        low, high = option.reach
        mark = " (taken)" if option is results.retune.chosen else ""
        rows.append([f"{design.a1:g}{mark}", f"{design.a2:g}", str(design.r2_units), f"{design.k:.4f}",
                     str(design.r3_units), percent(option.step), f"{low:.3f} to {high:.3f}"])
    return rows


def ladder_note(results):
    present = 1.0 / results.design.r3_units
    low, high = (results.design.r3_units / results.design.output_units,
                 (results.design.r3_units + 2 * results.design.ladder_units - 1) / results.design.output_units)
    fitting = [option for option in results.retune.options
               if option.step <= present * 1.05 and option.reach[0] <= low and option.reach[1] >= high]
    if fitting:
        return "The present ladder serves " + ", ".join(f"a1 = {option.design.a1:g}" for option in fitting) + ".\n"
    return (f"None of them keeps both the present ladder's largest step ({percent(present)} %) and its reach "
            f"({low:.3f} to {high:.3f}): the ladder needs a finer unit, or R1 and R2 grow with both M4 "
            "W/L shrinking by the same factor.\n")


def share_rows(results):
    devices = dict(results.design.devices())
    rows = []
    for item in results.shares:
        if item.name in devices:
            device = devices[item.name]
            point = results.point[item.name]
            rows.append([item.name, size(device), f"{point.gm_over_id:.1f}",
                         f"{1e3 * mismatch.transistor_sigma(device):.3f}", percent(item.sigma, 3),
                         percent(item.share, 1)])
        else:
            rows.append([item.name, "res_high_po_1p41 units", "", "", percent(item.sigma, 3),
                         percent(item.share, 1)])
    return rows


def matching_rows(results):
    rows = []
    for name, value in mismatch.MATCHING.items():
        rows.append([name, f"{value:.2f}", f"{results.matching[name]:.2f}"])
    rows.append(["res_high_po_1p41 (% um, body)", f"{mismatch.RESISTOR_MATCHING:.2f}",
                 f"{results.matching['res_high_po_1p41']:.2f}"])
    return rows


def headroom_rows(cold):
    return [[row.name, f"{1e3 * row.drain_source:.0f}", f"{1e3 * row.saturation:.0f}", f"{1e3 * row.margin:.0f}",
             "" if row.ok else "below 50 mV"] for row in cold.rows]


def node_text(cold):
    return ", ".join(f"{name} {1e3 * value:.0f} mV" for name, value in cold.nodes.items())


def choice_rows(results):
    choice = results.choice
    design = choice.design
    return [["PMOS unit (every mirror unit of mirror_sub, cascodes and followers kept)",
             size(design.mirror["PA1"]).split(" x")[0]],
            ["M1a / M1b, both generators", size(design.weak.m1b)],
            ["M2a / M2b, both generators", size(design.weak.m2a)],
            ["M5a / M5b", size(design.mirror["M5a"])],
            ["sensitivity sum, tt, 40 C (%)", percent(choice.sigma)],
            ["least margin past V_DSsat, slow, -40 C, 1.4 V (mV)",
             f"{1e3 * choice.headroom.worst.margin:.0f} ({choice.headroom.worst.name})"],
            ["least room of S and G below VDD (mV)", f"{1e3 * choice.headroom.node_room:.0f}"],
            ["gate area of mirrors, M1 and M2 (um2)", f"{choice.area:.0f}"]]


def target_note(results):
    low, high = suggest.SIGMA_TARGET
    inside = [option for option in results.options if option.headroom.ok and low <= option.sigma <= high]
    if inside or results.choice.sigma >= low:
        return ""
    return (f"No combination with a sum from {percent(low, 1)} to {percent(high, 1)} % keeps the headroom: "
            "the PMOS unit is set by V_SG at the slow corner, which leaves the sum lower.\n")


def cascode_text(design):
    cascode = design.cascode
    if cascode is None:
        return "The output fingers are not cascoded."
    names = " and ".join(device.name for device in cascode.outputs.values())
    count = len(next(iter(cascode.followers.values())))
    return (f"The output fingers are cascoded by {names} ({size(cascode.outputs['1']).split(' x')[0]}), and a "
            f"follower amplifier of {count} transistors on each cascode's gate holds its finger's drain at the "
            "loop diode's gate, so the mirrors are exact to first order as the model takes them.")


def cascode_note(design):
    cascode = design.cascode
    if cascode is None:
        return ""
    names = ", ".join(device.name for device in cascode.outputs.values())
    return (f"{names} and the followers carry no share: a cascode passes its finger's current whatever its V_T, "
            "and a follower's offset only moves its finger's V_SD, which is second order.\n")


def headroom_note(design):
    cascode = design.cascode
    if cascode is None:
        return "The output fingers see VDD - VREF and VDD - V(F)."
    return ("Each follower holds its output finger's drain at DA, so V_SD(PO) = V_SG(PA), and the cascode PQ takes "
            "DA down to its load (F for PQ1, VREF for PQ2). The follower's output VC sits one V_SG of PQ, raised "
            f"by its body effect, below DA and must stay {1e3 * headroom.FOLLOWER_FLOOR:.0f} mV above VSS "
            "for its NMOS pull-down.")


def floor_text(cold):
    if not cold.floors:
        return ""
    values = " and ".join(f"{item.name} at {1e3 * item.voltage:.0f} mV" for item in cold.floors)
    text = f"The follower outputs sit at {values}, and each needs {1e3 * headroom.FOLLOWER_FLOOR:.0f} mV."
    failing = [item.name for item in cold.floors if not item.ok]
    if failing:
        text += (f" {' and '.join(failing)} fall short, because PQ's source sits V_SG(PA) below its n-well at VDD "
                 "and the body effect that this adds to its V_SG leaves the follower too little room.")
    return text + "\n"


def document(results):
    design, present, null, survey = results.design, results.present, results.null, results.survey
    ratio, prediction = null
    _, level, _ = prediction.strong.at(40.0)
    chosen = results.retune.chosen.design
    point, unit = survey.chosen or survey.present
    out = [".. Generated by python3 -m acm (make design) from cells/src and the kit's models; "
           "edit the cells and rerun, not this file.\n",
           "Design table\n============\n",
           f"This table comes from ``python3 -m acm`` on the device lists in cells/src and the "
           f"{results.kit.variant} models: DC sweeps of every device from -40 to 85 C at the tt and slow corners "
           f"(the M4 devices also at fast), and a tt_mm run of {results.pairs} pairs a device with seed "
           f"{results.seed}. The corners are those of the sign-off configuration: tt is the tt section with "
           "typical resistors, slow the ss section with high resistors at 1.4 V, and fast the ff section with "
           "low resistors at 1.8 V. Nothing here is a transistor simulation of the reference itself: the "
           "extractors are solved from the ACM fits with ideal mirrors. The equations are those of \"Voltage "
           "reference in a standard CMOS process based on mutual compensation of NMOS transistors in different "
           "inversion levels\", M.Sc. dissertation, COPPE/UFRJ, 2013 (Sections 1.2, 2.2, 2.3, 3.4, eq. 4.2 and "
           "Appendix C).\n",
           heading("ACM fits"),
           "n comes from the weak-inversion plateau of g_m/I_D. I_S and V_T0 are taken where each device "
           "works, at the inversion level that g_m/I_D gives at its own current per square at 40 C "
           f"(eq. 4.2). The kit's slope factor grows with current, so a single fit at i_f = 3 misses the "
           f"strong M4's swept V_G at its own current by up to {anchor_miss(results)[0]:.1f} mV between -40 and "
           f"85 C, against {anchor_miss(results)[1]:.1f} mV for the fit anchored there. Values are at "
           "-40 / 40 / 85 C at tt, and the residual is the largest relative miss of a quadratic in temperature.\n",
           stack_note(results),
           grid(["Device", "n", "V_T0 (mV)", "I_SQ (nA)", "K' at 40 C (uA/V2)", "anchor (nA/sq)",
                 "residual (%)"], fits(results)),
           "The same fits as quadratics in temperature (C), p2 T^2 + p1 T + p0:\n",
           grid(["Device", "Parameter", "p2", "p1", "p0"], coefficients(results)),
           f"The unit resistor reads {results.tt_resistor.at(40.0):.0f} ohm at 40 C at tt, "
           f"{results.slow_resistor.at(40.0):.0f} at slow and {results.fast_resistor.at(40.0):.0f} at fast, with "
           f"{resistor_tc(results.tt_resistor):.0f} ppm/C at 30 C at tt.\n",
           heading("Present sizes at tt"),
           f"Strong M4 is {size(design.strong.m4)} (W/L {design.strong.m4.ratio:.4f}), weak M4 "
           f"{size(design.weak.m4)}, N = {design.weak.n:g}, R1 = {design.r1_units}, R2 = {design.r2_units} and "
           f"R3 = {design.r3_units} + {design.ladder_units} units at the middle code. The loop diodes are "
           f"{size(design.mirror['PA1'])} and the output fingers {size(design.mirror['PO1'])} and "
           f"{size(design.mirror['PO2'])}, so a1 = {design.a1:g} and a2 = {design.a2:g} in generator currents. "
           f"{cascode_text(design)}\n",
           grid(["Generator", "-40 C (mV)", "40 C (mV)", "85 C (mV)", "i_f at 40 C", "g_m/I_D at 40 C (1/V)",
                 "I at 40 C (nA)"], generator_rows(present)),
           grid(["Figure", "Model"], present_rows(results), [70, 30]),
           "The sizes' K was set on transistors while the output fingers still ran at another V_SD than their "
           "loop diodes, and that drift made up the difference to the least-TC K. With the followers the "
           "mirror is exact, so K moves to the model's value (the corner map below). The curvature is the "
           "second derivative of a quadratic fitted to VREF(T) / VREF(40 C). A quadratic coefficient, as the "
           "design review's finding 14 quotes, is half of it.\n",
           heading("Curvature and K over the corners"),
           "The map solves both extractors at tt, slow and fast for every strong M4 of "
           f"{', '.join(str(count) for count in corner_map.SERIES)} units in series by "
           f"{', '.join(str(count) for count in corner_map.PARALLEL)} in parallel of the "
           f"{size(design.weak.m4).split(' x')[0]} unit and every weak M4 of "
           f"{', '.join(str(count) for count in corner_map.WEAK_UNITS)} units, with R1, R2 and N kept. "
           "K is taken as set by a2/a1, which leaves both extractors where they are. The resistor corner "
           "enters only through the currents and inversion levels, because K is a ratio of like resistors and "
           "R3/R1 carries no TC.\n",
           "Each corner's K gives its own least box TC (-40 to 85 C, trimmed to 500 mV at 40 C). The common K "
           f"gives the least worst-corner TC, searched within {100 * corner_map.K_WIDTH:.0f} % of the tt slope "
           "ratio, and the TC columns are taken at it. The curvature is at tt with tt's own K. The spread is "
           "the slope of VREF at fast and 40 C with tt's K, which the common K has to split with tt. i_f1 is the "
           "weak M4's highest inversion level over the three corners from -40 to 85 C. The margin is the least "
           "V_DS past V_DSsat at slow, -40 C and 1.4 V with each mirror unit, as in the headroom section below, "
           "with its device, and the node room is added where S or G comes within "
           f"{1e3 * headroom.NODE_ROOM:.0f} mV of VDD. The lowest follower output (VC1 or VC2) is given for each "
           "mirror unit in turn.\n",
           "The rule takes the least worst-corner TC among the points that keep i_f1 below "
           f"{corner_map.WEAK_LEVEL:g}, {1e3 * headroom.MARGIN:.0f} mV of margin and the node room. The mirror "
           "unit moves no TC, so the present unit is kept where it passes. " + follower_rule_text(survey)
           + chosen_text(survey),
           grid(["Figure", "Chosen" if survey.chosen else "Present", "Present"],
                [[label, value, other] for (label, value), (_, other)
                 in zip(point_rows(point, unit), point_rows(*survey.present))], [50, 25, 25]),
           "The whole map, by worst-corner TC:\n",
           csv_grid(map_header(survey), map_rows(survey)),
           heading("Curvature null of the strong M4"),
           f"With the strong M4 scaled from the per-square fit of its own sweep, the curvature at the least-TC "
           f"K crosses zero at W/L = {ratio:.4f}, where M4 runs at i_f = {level:.1f} and g_m/I_D = "
           f"{prediction.strong.gm_over_id(40.0):.1f} /V at 40 C, K = {prediction.k_best:.3f} and the box TC "
           f"floor is {prediction.tc_best:.1f} ppm/C. Eq. 2.10 gives W/L = {level_ratio(results):.4f} for that "
           "level, as a check of the solver. This is tt alone, and the map above weighs it against the other "
           "corners.\n",
           grid(["Strong M4 W/L", "Curvature (ppm/C2)"], scan_rows(results)),
           heading("Output gains for the chosen point"),
           f"With the mirror exact, the sizes' K is the model's, so K moves to the common K of "
           f"{results.retune.k_target:.4f}. R3 follows for 500 mV at 40 C at tt. a1 and a2 step by one output "
           "unit. Each a1 below takes the a2 whose R2 lands nearest the present R2, and the one whose R3 stays "
           "nearest its present length is taken, since the ladder's step is one unit against R3. Gains that "
           "leave no positive R3 are left out.\n",
           grid(["a1", "a2", "R2 (units)", "K of the sizes", "R3 fixed (units)", "largest step (%)",
                 "reach against the middle code"], ratio_rows(results)),
           ladder_note(results),
           heading("Untrimmed VREF sigma on the present sizes"),
           f"The sensitivity sum at tt and 40 C is {percent(mismatch.total(results.shares))} %. "
           + ", ".join(f"{name} carry {percent(mismatch.group(results.shares, names), 0)} %"
                       for name, names in GROUPS) + " of the variance.\n",
           grid(["Device", "Size", "g_m/I_D (1/V)", "sigma_VT (mV)", "VREF share of sigma (%)",
                 "Share of variance (%)"], share_rows(results)),
           cascode_note(results.design),
           "The matching constants are typed into acm/mismatch.py. The pair run reads each device's V_GS "
           "at 100 nA in diode connection, so its figure has a sampling error of about 6 %:\n",
           grid(["Device", "Typed in (mV um)", "Pair run (mV um)"], matching_rows(results)),
           heading("Headroom on the present sizes at slow, -40 C, 1.4 V"),
           f"Node voltages from the slow fits: {node_text(results.cold)}. Every device must sit "
           f"{1e3 * headroom.MARGIN:.0f} mV past V_DSsat = U_T (sqrt(1 + i_f) + 3), and S and G at most "
           f"VDD - {headroom.NODE_ROOM:g} V (least room {1e3 * results.cold.node_room:.0f} mV). "
           f"{headroom_note(design)}\n",
           grid(["Device", "V_DS (mV)", "V_DSsat (mV)", "Margin (mV)", ""], headroom_rows(results.cold)),
           floor_text(results.cold),
           heading("Proposed mirror sizes"),
           f"With the chosen point's M4 devices, a1 = {chosen.a1:g}, a2 = {chosen.a2:g}, R2 = "
           f"{chosen.r2_units} and R3 = {chosen.r3_units} + {chosen.ladder_units} units, "
           f"{len(results.options)} combinations of the mirror options in acm/suggest.py were solved. "
           + ("The one with the least gate area whose sensitivity sum is at most 1.2 % and whose every "
              "device keeps 50 mV past V_DSsat at slow, -40 C and 1.4 V is:\n" if results.choice_ok else
              "None keeps every margin with a sum of at most 1.2 %. The one with the widest headroom is:\n"),
           grid(["Item", "Proposal"], choice_rows(results), [60, 40]),
           target_note(results),
           "Its largest shares: " + ", ".join(f"{item.name} {percent(item.share, 0)} %"
                                             for item in results.choice.shares[:5]) + ".\n"]
    return "\n".join(out)


def summary(results):
    lines = [f"sensitivity sum {percent(mismatch.total(results.shares))} % of VREF (tt, 40 C, present sizes)",
             f"{'device':<14}{'share':>8}"]
    lines += [f"{item.name:<14}{percent(item.share, 1):>8}" for item in results.shares]
    ratio, prediction = results.null
    lines.append(f"curvature {results.present.curvature:+.2f} ppm/C2; null at strong M4 W/L {ratio:.4f}, "
                 f"i_f {prediction.strong.at(40.0)[1]:.1f}, g_m/I_D {prediction.strong.gm_over_id(40.0):.1f}")
    worst = results.cold.worst
    lines.append(f"least margin at slow, -40 C, 1.4 V: {worst.name} {1e3 * worst.margin:.0f} mV")
    survey = results.survey
    for label, item in (("chosen", survey.chosen), ("present", survey.present)):
        if item is None:
            lines.append("chosen: no point keeps i_f1 below 1 and the headroom")
            continue
        point, unit = item
        lines.append(f"{label}: strong M4 {stack_label(point.strong)}, weak M4 {point.weak.units}, mirror "
                     f"{unit_label(unit)}, common K {point.common_k:.4f}, TC "
                     + " / ".join(f"{point.tc[name]:.1f}" for name in CORNER_NAMES)
                     + f" ppm/C, curvature {point.curvature:+.2f} ppm/C2, spread {point.spread_uv:+.1f} uV/C, "
                     f"margin (mV) {margin_cell(point, unit)}")
    return "\n".join(lines)
