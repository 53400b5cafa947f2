"""The whole design run: sweeps, predictions on the present sizes, the corner map and the proposed sizes."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import bias, corner_map, corners, extract, headroom, mismatch, reference, suggest
from .ngspice import Kit, ToolError
from .sizes import read_design


@dataclass
class Results:
    kit: Kit
    design: object
    tt: dict
    tt_resistor: object
    slow: dict
    slow_resistor: object
    fast_resistor: object
    present: reference.Prediction
    on_unit: reference.Prediction
    point: dict
    shares: list
    cold: headroom.Headroom
    null: tuple
    scan: tuple
    survey: corner_map.Map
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
    geometries = (design_geometries(design) + [strong_geometry.unit] + suggest.mirror_geometries()
                  + corner_map.geometries(design))

    # at most two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        typical = pool.submit(extract.run_sweeps, kit, corners.TT, geometries)
        slow = pool.submit(extract.run_sweeps, kit, corners.SLOW, geometries)
        tt, tt_resistor = typical.result()
        fast = pool.submit(extract.run_sweeps, kit, corners.FAST, corner_map.m4_geometries(design))
        slow, slow_resistor = slow.result()
        matching = pool.submit(mismatch.measure, kit, pairs, seed)
        fast, fast_resistor = fast.result()
        matching = matching.result()

    present = reference.predict(design, tt[weak_geometry], tt[strong_geometry], tt_resistor)
    on_unit = reference.predict(design, tt[weak_geometry], tt[strong_geometry.unit], tt_resistor)
    null, ratios, values = reference.curvature_null(design, present.weak, tt[strong_geometry], tt_resistor)
    if null is None:
        raise ToolError("the curvature does not cross zero between 0.05 and 2 times the present strong M4 W/L")

    point = bias.operating_point(design, present.weak, present.strong, tt, reference.TRIM_TEMPERATURE)
    shares = mismatch.shares(design, point, present.weak, present.strong, reference.TRIM_TEMPERATURE)
    weak = reference.extractor(slow[weak_geometry], design.weak.m4.ratio, design.weak.n, design.r1_units,
                               slow_resistor, anchor=headroom.TEMPERATURE)
    strong = reference.extractor(slow[strong_geometry], design.strong.m4.ratio, design.strong.n, design.r2_units,
                                 slow_resistor, anchor=headroom.TEMPERATURE)
    cold = headroom.stacks(bias.operating_point(design, weak, strong, slow, headroom.TEMPERATURE), weak, strong,
                           design.cascode, supply=corners.SLOW.supply)

    survey = corner_map.survey(design, {"tt": tt, "slow": slow, "fast": fast},
                               {"tt": tt_resistor, "slow": slow_resistor, "fast": fast_resistor})
    retune = suggest.retune(design, survey, tt, tt_resistor)
    options = suggest.mirror_options(retune.chosen.design, tt, tt_resistor, slow, slow_resistor)
    choice, choice_ok = suggest.pick(options)
    return Results(kit, design, tt, tt_resistor, slow, slow_resistor, fast_resistor, present, on_unit, point, shares,
                   cold, null, (ratios, values), survey, retune, options, choice, choice_ok, matching, pairs, seed)
