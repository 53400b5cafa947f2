"""The whole design run: sweeps, predictions on the present sizes and the proposed sizes."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import bias, extract, headroom, mismatch, reference, suggest
from .ngspice import Kit, ToolError
from .sizes import read_design


@dataclass
class Results:
    kit: Kit
    design: object
    tt: dict
    tt_resistor: object
    ss: dict
    ss_resistor: object
    present: reference.Prediction
    on_unit: reference.Prediction
    point: dict
    shares: list
    cold: headroom.Headroom
    null: tuple
    scan: tuple
    candidates: list
    retune: suggest.Retune
    options: list
    choice: suggest.Option
    choice_ok: bool
    matching: dict
    pairs: int
    seed: int


def design_geometries(design):
    return [bias.geometry(device) for _, device in design.devices()]


def study(cells=None, kit=None, pairs=150, seed=1):
    kit = kit or Kit()
    design = read_design(cells) if cells is not None else read_design()
    weak_geometry, strong_geometry = bias.geometry(design.weak.m4), bias.geometry(design.strong.m4)
    if weak_geometry.unit != strong_geometry.unit:
        raise ToolError("the weak and strong M4 are not built from one unit")
    geometries = design_geometries(design) + [strong_geometry.unit] + suggest.mirror_geometries()

    # at most two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        typical = pool.submit(extract.run_sweeps, kit, "tt", geometries)
        slow = pool.submit(extract.run_sweeps, kit, "ss", geometries)
        tt, tt_resistor = typical.result()
        ss, ss_resistor = slow.result()

        present = reference.predict(design, tt[weak_geometry], tt[strong_geometry], tt_resistor)
        on_unit = reference.predict(design, tt[weak_geometry], tt[strong_geometry.unit], tt_resistor)
        null, ratios, values = reference.curvature_null(design, present.weak, tt[strong_geometry], tt_resistor)
        if null is None:
            raise ToolError("the curvature does not cross zero between 0.05 and 2 times the present strong M4 W/L")
        arrangements = suggest.arrangements(design, null[0])
        units = list(dict.fromkeys(bias.geometry(device) for pair in arrangements for device in pair))
        units = [geometry for geometry in units if geometry not in tt]
        matching = pool.submit(mismatch.measure, kit, pairs, seed)
        if units:
            tt.update(extract.run_sweeps(kit, "tt", units)[0])
            ss.update(extract.run_sweeps(kit, "ss", units)[0])
        matching = matching.result()

    point = bias.operating_point(design, present.weak, present.strong, tt, reference.TRIM_TEMPERATURE)
    shares = mismatch.shares(design, point, present.weak, present.strong, reference.TRIM_TEMPERATURE)
    weak = reference.extractor(ss[weak_geometry], design.weak.m4.ratio, design.weak.n, design.r1_units, ss_resistor,
                               anchor=headroom.TEMPERATURE)
    strong = reference.extractor(ss[strong_geometry], design.strong.m4.ratio, design.strong.n, design.r2_units,
                                 ss_resistor, anchor=headroom.TEMPERATURE)
    cold = headroom.stacks(bias.operating_point(design, weak, strong, ss, headroom.TEMPERATURE), weak, strong,
                           design.cascode)

    candidates = suggest.candidates(design, tt, tt_resistor, arrangements)
    retune = suggest.retune(design, present, candidates[0], tt, tt_resistor)
    options = suggest.mirror_options(retune.chosen.design, tt, tt_resistor, ss, ss_resistor)
    choice, choice_ok = suggest.pick(options)
    return Results(kit, design, tt, tt_resistor, ss, ss_resistor, present, on_unit, point, shares, cold, null,
                   (ratios, values), candidates, retune, options, choice, choice_ok, matching, pairs, seed)
