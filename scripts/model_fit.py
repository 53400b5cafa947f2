"""Fit the Gayvar model's parameters from the model bench's block runs at one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RES_ARRAY = ROOT / "cells" / "src" / "res_array.cell"
T0 = 40.0          # C, trim temperature, centre of the fits
V0 = 1.8           # V, supply of the main term
V_LOW = 1.4        # V, the other supply end
CODES = 64
BAND = 0.01        # settling band and the supply floor's tolerance, as the start-up row
FINAL_WINDOW = 10e-6
EN_EDGE = 50e-6    # s, EN edge of startup_en.sp
VREF_WINDOW = (0.43, 0.57)
TEMPERATURES = np.arange(-40.0, 85.0 + 1e-9, 5.0)


class FitError(Exception):
    pass


def read_columns(path, names, rows=None):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale) by vector name."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise FitError(f"{path} holds {max(len(lines) - 1, 0)} rows")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    table = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise FitError(f"{path} line {number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path} line {number}: a value is not a number") from None
        if not np.all(np.isfinite(values)):
            raise FitError(f"{path} line {number}: a value is not finite")
        table.append(values)
    table = np.array(table)
    if rows is not None and len(table) != rows:
        raise FitError(f"{path} holds {len(table)} rows, not {rows}")
    return {"sweep": table[:, 0]} | {name: table[:, header.index(name)] for name in names}


def quadratic(dt, values):
    """c0, c1, c2 of values = c0 + c1 dt + c2 dt^2, least squares."""
    c2, c1, c0 = np.polyfit(dt, values, 2)
    return np.array([c0, c1, c2])


def evaluate(coefficients, dt):
    return coefficients[0] + coefficients[1] * dt + coefficients[2] * dt * dt


def fit_current(temperature, high, low):
    """Main term at V0 and supply term per volt, each quadratic in T - T0."""
    dt = temperature - T0
    main = quadratic(dt, high)
    supply = (main - quadratic(dt, low)) / (V0 - V_LOW)
    return main, supply


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise FitError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def fixed_units(path=RES_ARRAY):
    """Units in the fixed part of R3, from the device list of res_array (R3[N-1:0])."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    found = re.findall(r"^R3\[(\d+):0\]\s", text, re.M)
    if len(found) != 1:
        raise FitError(f"{path} names R3[N:0] {len(found)} times, not once")
    return int(found[0]) + 1


def fit_ladder(codes, r3, fixed):
    """R_UNIT and R_SWITCH of R3 = R_UNIT (fixed + code) + R_SWITCH, and the worst step
    error in units (DNL): a segment one unit short or long reads near -1 or +1."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != CODES or np.any(np.round(codes) != np.arange(CODES)):
        raise FitError(f"the ladder run holds codes {codes[:3]}..., not 0 to {CODES - 1}")
    unit, intercept = np.polyfit(codes, r3, 1)
    if unit <= 0:
        raise FitError(f"R3 falls with the code ({unit:.4g} ohm a code)")
    switch = intercept - unit * fixed
    dnl = worst(np.diff(r3) / unit - 1.0)
    return unit, switch, dnl


def fit_half(r3, r3_half, unit):
    """Units of the half segment: R3 with it in, less R3 with it bypassed, at every code."""
    r3, r3_half = np.asarray(r3, dtype=float), np.asarray(r3_half, dtype=float)
    if r3.shape != r3_half.shape:
        raise FitError(f"the half-segment run holds {r3_half.size} codes, not {r3.size}")
    half = float(np.mean(r3 - r3_half)) / unit
    if not 0.0 < half < 1.0:
        raise FitError(f"the half segment reads {half:.4g} units")
    return half


def fit_resistor_tc(temperature, r3):
    """R_TC1 and R_TC2 of R3(T) / R3(T0), quadratic in T - T0."""
    coefficients = quadratic(temperature - T0, r3)
    return coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]


def supply_floor(supply, current, band=BAND):
    """The lowest supply from which every point up to V_LOW holds the output current within
    band of its value at V_LOW."""
    order = np.argsort(supply)[::-1]
    supply, current = np.asarray(supply)[order], np.asarray(current)[order]
    at_low = np.flatnonzero(np.isclose(supply, V_LOW, atol=1e-6))
    if at_low.size == 0:
        raise FitError(f"the supply run has no point at {V_LOW} V")
    reference = current[at_low[0]]
    floor = V_LOW
    for value, level in zip(supply, current):
        if value > V_LOW + 1e-9:
            continue
        if abs(level / reference - 1.0) > band:
            break
        floor = value
    return floor


def settle_time(time, vref, event, band=BAND):
    """Time from event until VREF stays within band of its final value (the mean of the last
    10 us), and that final value. A final value outside the VREF window is a failed start."""
    time, vref = np.asarray(time), np.asarray(vref)
    if time[-1] - event < 2 * FINAL_WINDOW:
        raise FitError(f"the run ends {1e6 * (time[-1] - event):.1f} us after the event")
    final = float(np.mean(vref[time >= time[-1] - FINAL_WINDOW]))
    if not VREF_WINDOW[0] < final < VREF_WINDOW[1]:
        raise FitError(f"VREF ends at {1e3 * final:.1f} mV: no start")
    after = time >= event
    outside = np.flatnonzero(after & (np.abs(vref - final) > band * final))
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time):
        raise FitError("VREF is still outside the band at the end of the run")
    return float(time[last + 1] - event), final


def fit(folder, cell=RES_ARRAY):
    folder = Path(folder)
    params, figures = {}, {}

    # output current at the VREF pin over temperature at both supply ends
    high = read_columns(folder / "generators_1v8.dat", ["iout"], len(TEMPERATURES))
    low = read_columns(folder / "generators_1v4.dat", ["iout"], len(TEMPERATURES))
    for run, vdd in ((high, V0), (low, V_LOW)):
        if not np.allclose(run["sweep"], TEMPERATURES):
            raise FitError("the generator runs are not -40 to 85 C in 5 C steps")
        # a2 I2 - a1 I1 leaves the mirror's VREF pin; a pin that sinks means a swapped sense
        # or a copy that has lost its generator
        if np.any(run["iout"] <= 0):
            raise FitError(f"the VREF pin sinks current at {vdd} V, {worst(run['iout']):.4g} A")
    temperature = high["sweep"]
    main, supply = fit_current(temperature, high["iout"], low["iout"])
    for index in range(3):
        params[f"IOUT_C{index}"] = main[index]
        params[f"IOUT_S{index}"] = supply[index]
    # how far the quadratic misses the output current at either end, in % of it
    misses = []
    for run, vdd in ((high, V0), (low, V_LOW)):
        modelled = evaluate(main + (vdd - V0) * supply, temperature - T0)
        misses.append(worst(modelled / run["iout"] - 1.0))
    figures["current_fit_error_pct"] = 100 * worst(misses)

    # supply floor, R3 at every code and over temperature
    supply = read_columns(folder / "generators_supply.dat", ["iout"])
    params["V_ON"] = supply_floor(supply["sweep"], supply["iout"])

    codes = read_columns(folder / "ladder_codes.dat", ["r3"], CODES)
    halved = read_columns(folder / "ladder_half.dat", ["r3"], CODES)
    params["N_FIXED"] = fixed_units(cell)
    unit, _, _ = fit_ladder(codes["sweep"], codes["r3"], params["N_FIXED"])
    params["N_HALF"] = fit_half(codes["r3"], halved["r3"], unit)
    figures["half_step_lsb"] = params["N_HALF"]
    unit, switch, dnl = fit_ladder(codes["sweep"], codes["r3"], params["N_FIXED"] + params["N_HALF"])
    params["R_UNIT"], params["R_SWITCH"] = unit, switch
    figures["ladder_dnl_lsb"] = dnl
    heat = read_columns(folder / "ladder_temperature.dat", ["r3"], len(TEMPERATURES))
    params["R_TC1"], params["R_TC2"] = fit_resistor_tc(heat["sweep"], heat["r3"])

    # start-up delay from the EN edge; the ramp is only compared
    edge = read_columns(folder / "startup_en.dat", ["v(vref)"])
    settle, _ = settle_time(edge["sweep"], edge["v(vref)"], EN_EDGE)
    params["T_START"] = settle
    ramp = read_columns(folder / "startup_ramp.dat", ["v(vref)"])
    figures["ramp_settle_us"], figures["ramp_final_mv"] = settle_time(ramp["sweep"], ramp["v(vref)"], 0.0)
    figures["ramp_settle_us"] *= 1e6
    figures["ramp_final_mv"] *= 1e3
    figures["en_settle_us"] = 1e6 * settle
    figures["v_on"] = params["V_ON"]
    return params, figures


ORDER = ["IOUT_C0", "IOUT_C1", "IOUT_C2", "IOUT_S0", "IOUT_S1", "IOUT_S2",
         "N_FIXED", "N_HALF", "R_UNIT", "R_SWITCH", "R_TC1", "R_TC2", "V_ON", "T_START"]


def svh(params, corner, vdd, temp):
    missing = [name for name in ORDER if name not in params]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    fit = ", ".join(f".{name}({params[name]:.12g})" for name in ORDER)
    return (f"// Generated by scripts/model_fit.py from the model bench's block runs at corner {corner}.\n"
            f"`define GAYVAR_FIT {fit}\n"
            f"`define GAYVAR_VDD {vdd}\n"
            f"`define GAYVAR_TEMP {temp}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        params, figures = fit(args.folder)
        text = svh(params, args.corner, args.vdd, args.temp)
    except FitError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    (Path(args.folder) / "model_params.svh").write_text(text)
    for name in ORDER:
        print(f"fit {name} = {params[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
