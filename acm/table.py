"""The design table in reStructuredText and the summary that the tool prints."""

import numpy as np

from . import extract, headroom, mismatch, model, reference, suggest
from .bias import geometry

GROUPS = (("PA2/PO2", {"PA2", "PO2"}), ("strong M2a/M2b", {"strong M2a", "strong M2b"}),
          ("M5a/M5b", {"M5a", "M5b"}), ("PA1/PO1", {"PA1", "PO1"}))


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


def candidate_rows(results):
    rows = []
    for item in results.candidates:
        prediction = item.prediction
        _, level, _ = prediction.strong.at(40.0)
        rows.append([size(item.strong), f"{item.strong.ratio:.4f}", size(item.weak),
                     f"{prediction.curvature:+.3f}", f"{prediction.tc_best:.1f}", f"{prediction.k_best:.3f}",
                     f"{level:.1f}", f"{prediction.strong.gm_over_id(40.0):.1f}"])
    return rows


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
    return [["PMOS unit (every mirror unit of mirror_sub, cascodes kept)",
             size(design.mirror["PA1"]).split(" x")[0]],
            ["M1a / M1b, both generators", size(design.weak.m1b)],
            ["M2a / M2b, both generators, and the cascode's NMOS copy", size(design.weak.m2a)],
            ["M5a / M5b", size(design.mirror["M5a"])],
            ["sensitivity sum, tt, 40 C (%)", percent(choice.sigma)],
            ["least margin past V_DSsat, ss, -40 C, 1.4 V (mV)",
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
    return (f"The output fingers are cascoded by {names} ({size(cascode.outputs['1']).split(' x')[0]}), "
            f"biased by the diode {cascode.diode.name} ({size(cascode.diode)}) on a copy of NB{cascode.copies} "
            f"through {cascode.sink.name}.")


def cascode_note(design):
    cascode = design.cascode
    if cascode is None:
        return ""
    names = ", ".join(name for name, _ in cascode.devices())
    return (f"{names} carry no share: a cascode passes its finger's current whatever its V_T, and its bias "
            "only moves the fingers' V_SD, which is second order.\n")


def headroom_note(design):
    cascode = design.cascode
    if cascode is None:
        return "The output fingers see VDD - VREF and VDD - V(F)."
    return (f"Each output finger's V_SD is the drop from VDD to its cascode's source, which sits where the "
            f"cascode's V_SG, raised by its body effect, meets the gate that {cascode.diode.name} sets.")


def document(results):
    design, present, null = results.design, results.present, results.null
    ratio, prediction = null
    _, level, _ = prediction.strong.at(40.0)
    best = results.candidates[0]
    chosen = results.retune.chosen.design
    out = [".. Generated by python3 -m acm (make design) from cells/src and the kit's models; "
           "edit the cells and rerun, not this file.\n",
           "Design table\n============\n",
           f"This table comes from ``python3 -m acm`` on the device lists in cells/src and the "
           f"{results.kit.variant} models: DC sweeps of every device at the tt and ss sections from "
           f"-40 to 85 C, and a tt_mm run of {results.pairs} pairs a device with seed {results.seed}. "
           "Nothing here is a transistor simulation of the reference itself: the extractors are solved "
           "from the ACM fits with ideal mirrors. The equations are those of \"Voltage reference in a "
           "standard CMOS process based on mutual compensation of NMOS transistors in different inversion "
           "levels\", M.Sc. dissertation, COPPE/UFRJ, 2013 (Sections 1.2, 2.2, 2.3, 3.4, eq. 4.2 and "
           "Appendix C).\n",
           heading("ACM fits"),
           "n comes from the weak-inversion plateau of g_m/I_D. I_S and V_T0 are taken where each device "
           "works, at the inversion level that g_m/I_D gives at its own current per square at 40 C "
           f"(eq. 4.2). The kit's slope factor grows with current, so a single fit at i_f = 3 misses the "
           f"strong M4's swept V_G at its own current by up to {anchor_miss(results)[0]:.1f} mV between -40 and "
           f"85 C, against {anchor_miss(results)[1]:.1f} mV for the fit anchored there. Values are at "
           "-40 / 40 / 85 C, and the residual is the largest relative miss of a quadratic in temperature.\n",
           stack_note(results),
           grid(["Device", "n", "V_T0 (mV)", "I_SQ (nA)", "K' at 40 C (uA/V2)", "anchor (nA/sq)",
                 "residual (%)"], fits(results)),
           "The same fits as quadratics in temperature (C), p2 T^2 + p1 T + p0:\n",
           grid(["Device", "Parameter", "p2", "p1", "p0"], coefficients(results)),
           f"The unit resistor reads {results.tt_resistor.at(40.0):.0f} ohm at 40 C, with "
           f"{resistor_tc(results.tt_resistor):.0f} ppm/C at 30 C.\n",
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
           "The box TC at the sizes' K differs from the transistors' because the model's mirrors are ideal. "
           "The curvature is the second derivative of a quadratic fitted to VREF(T) / VREF(40 C). A quadratic "
           "coefficient, as the design review's finding 14 quotes, is half of it.\n",
           heading("Curvature null of the strong M4"),
           f"With the strong M4 scaled from the per-square fit of its own sweep, the curvature at the least-TC "
           f"K crosses zero at W/L = {ratio:.4f}, where M4 runs at i_f = {level:.1f} and g_m/I_D = "
           f"{prediction.strong.gm_over_id(40.0):.1f} /V at 40 C, K = {prediction.k_best:.3f} and the box TC "
           f"floor is {prediction.tc_best:.1f} ppm/C. Eq. 2.10 gives W/L = {level_ratio(results):.4f} for that "
           "level, as a check of the solver.\n",
           grid(["Strong M4 W/L", "Curvature (ppm/C2)"], scan_rows(results)),
           "The mirrors are ideal here. In the transistors each output copy's gain follows the V_SD difference "
           "to its loop diode, which drifts with temperature, so it adds slope and curvature to VREF that this "
           "null leaves out.\n",
           f"Strong M4 near that W/L, each solved on its own sweeps: stacks of the present unit of up to "
           f"{suggest.MAX_SERIES} in series by {suggest.MAX_PARALLEL} with the weak M4 kept, and one whole unit "
           "of each grid geometry with the weak M4 at the unit count that keeps its present W/L:\n",
           grid(["Strong M4", "W/L", "Weak M4", "Curvature (ppm/C2)", "TC floor (ppm/C)", "K", "i_f2",
                 "g_m/I_D2"], candidate_rows(results)),
           f"The best is {size(best.strong)} for the strong M4 with {size(best.weak)} for the weak M4. "
           f"K must move to about {results.retune.k_target:.3f} in "
           "the sizes' terms, which is the model's least-TC K scaled by the present sizes' K over the "
           "model's. R3 follows for 500 mV at 40 C in the same way. a1 and a2 step by one output unit. Each a1 below "
           "takes the a2 whose R2 lands nearest the present R2, and the one whose R3 stays nearest its present "
           "length is taken, since "
           "the ladder's step is one unit against R3.\n",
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
           heading("Headroom on the present sizes at ss, -40 C, 1.4 V"),
           "The kit's ss section keeps the resistors nominal. "
           f"Node voltages from the ss fits: {node_text(results.cold)}. Every device must sit "
           f"{1e3 * headroom.MARGIN:.0f} mV past V_DSsat = U_T (sqrt(1 + i_f) + 3), and S and G at most "
           f"VDD - {headroom.NODE_ROOM:g} V (least room {1e3 * results.cold.node_room:.0f} mV). "
           f"{headroom_note(design)}\n",
           grid(["Device", "V_DS (mV)", "V_DSsat (mV)", "Margin (mV)", ""], headroom_rows(results.cold)),
           heading("Proposed mirror sizes"),
           f"With the best strong M4 near the null, a1 = {chosen.a1:g}, a2 = {chosen.a2:g}, R2 = "
           f"{chosen.r2_units} and R3 = {chosen.r3_units} + {chosen.ladder_units} units, "
           f"{len(results.options)} combinations of the mirror options in acm/suggest.py were solved. "
           + ("The one with the least gate area whose sensitivity sum is at most 1.2 % and whose every "
              "device keeps 50 mV past V_DSsat at ss, -40 C and 1.4 V is:\n" if results.choice_ok else
              "None keeps every margin with a sum of at most 1.2 %; the one with the widest headroom is:\n"),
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
    lines.append(f"least margin at ss, -40 C, 1.4 V: {worst.name} {1e3 * worst.margin:.0f} mV")
    return "\n".join(lines)
