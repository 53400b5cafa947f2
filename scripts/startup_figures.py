"""Figures of the start-up bench, from the waveforms it writes to startup.dat."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

VECTORS = ("vdd", "en", "vref", "kick1", "kick2", "sr1", "sr2", "ivdd")
INTERVALS = ("ramp", "en1", "en2")
VREF_RANGE = (0.430, 0.570)
BAND = 0.01
FINAL_WINDOW = 10e-6
CHECK_WINDOW = 5e-6
EDGE_GUARD = 1e-6
LEAST_ENABLED = 300e-6


class BadWaveform(Exception):
    pass


def vector_name(word):
    name = word.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waveforms(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BadWaveform(f"cannot read {path}: {error}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise BadWaveform(f"{path} is empty")

    # header
    header = [vector_name(word) for word in rows[0][1]]
    if header[0] != "time":
        raise BadWaveform(f"{path}: the first column is {rows[0][1][0]}, not time")
    missing = [name for name in VECTORS if name not in header]
    if missing:
        raise BadWaveform(f"{path}: no vector {', '.join(missing)} in the header")

    # samples
    table = []
    for number, words in rows[1:]:
        if len(words) != len(header):
            raise BadWaveform(f"{path} line {number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadWaveform(f"{path} line {number}: a value is not a number") from None
        if not all(np.isfinite(values)):
            raise BadWaveform(f"{path} line {number}: a value is not finite")
        table.append(values)
    if len(table) < 2:
        raise BadWaveform(f"{path} holds {len(table)} samples")
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) < 0):
        raise BadWaveform(f"{path}: time runs backwards")
    return {"time": table[:, 0]} | {name: table[:, header.index(name)] for name in VECTORS}


def edges(time, level):
    """Times where level changes sign, linearly interpolated, with True for a rising edge."""
    high = level > 0
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        before, after = level[index], level[index + 1]
        share = before / (before - after)
        found.append((time[index] + share * (time[index + 1] - time[index]), bool(high[index + 1])))
    return found


def enabled_intervals(wave):
    time, vdd = wave["time"], wave["vdd"]
    final_vdd = vdd[-1]
    if final_vdd <= 0:
        raise BadWaveform(f"VDD ends at {final_vdd:.4g} V")
    if vdd[0] > 0.1 * final_vdd:
        raise BadWaveform("VDD starts above 10% of its final value, so there is no supply ramp")

    # supply ramp start
    start = edges(time, vdd - 0.1 * final_vdd)[0][0]

    # EN edges after it
    intervals, begin = [], start
    for moment, rising in edges(time, wave["en"] - 0.5 * vdd):
        if moment <= start:
            continue
        if begin is not None and not rising:
            intervals.append((begin, moment))
            begin = None
        elif begin is None and rising:
            begin = moment
    if begin is None:
        raise BadWaveform("EN is low at the end of the run")
    intervals.append((begin, time[-1]))
    if len(intervals) != len(INTERVALS):
        raise BadWaveform(f"EN gives {len(intervals)} enabled intervals where the bench makes {len(INTERVALS)}")

    # a slow start must have time to show itself as a failing figure
    for name, (begin, end) in zip(INTERVALS, intervals):
        if end - begin < LEAST_ENABLED:
            raise BadWaveform(f"the {name} interval lasts {(end - begin) * 1e6:.3g} us, "
                              f"less than {LEAST_ENABLED * 1e6:g} us")
    return intervals


def window_mean(time, values, span, width, label):
    """Time-weighted mean over the last width of span; transient steps are not uniform.

    The window stops EDGE_GUARD short of the span's end, so that the next EN edge is not in it.
    """
    begin, end = span[1] - EDGE_GUARD - width, span[1] - EDGE_GUARD
    if begin < span[0]:
        raise BadWaveform(f"the {label} interval lasts {(span[1] - span[0]) * 1e6:.3g} us, "
                          f"less than {(width + EDGE_GUARD) * 1e6:g} us")
    inner = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inner], [end]))
    y = np.concatenate(([np.interp(begin, time, values)], values[inner], [np.interp(end, time, values)]))
    return np.trapezoid(y, t) / width


def settling_time(time, vref, begin, end, final):
    """Time from begin to the last exit of VREF from the band, or None if it is outside at the end."""
    excess = np.abs(vref - final) - BAND * abs(final)
    inside = np.flatnonzero((time >= begin) & (time <= end))
    if inside.size == 0 or excess[inside[-1]] > 0:
        return None
    outside = inside[excess[inside] > 0]
    if outside.size == 0:
        return 0.0

    # band entry between the last sample outside and the next
    last = outside[-1]
    share = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - begin


def interval_faults(wave, name, begin, end, options):
    def closing(values):
        return window_mean(wave["time"], values, (begin, end), CHECK_WINDOW, name)

    faults = []
    vref = closing(wave["vref"])
    if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
        faults.append(f"{name} interval fails vref_range, VREF {vref * 1e3:.1f} mV "
                      f"outside {VREF_RANGE[0] * 1e3:.0f} to {VREF_RANGE[1] * 1e3:.0f} mV")
    for kick in ("kick1", "kick2"):
        margin = closing(wave["vdd"] - wave[kick])
        if not margin < options.kick_margin:
            faults.append(f"{name} interval fails {kick}_off, VDD - v({kick}) {margin:.3f} V "
                          f"against a margin of {options.kick_margin:g} V")
    for sr, least in (("sr1", options.sr1_min), ("sr2", options.sr2_min)):
        value = closing(wave[sr])
        if not value > least:
            faults.append(f"{name} interval fails {sr}_min, v({sr}) {value:.3f} V against a minimum of {least:g} V")
    return faults


def figures(wave, options):
    time = wave["time"]
    intervals = enabled_intervals(wave)
    run_length = time[-1] - intervals[0][0]
    final = window_mean(time, wave["vref"], (intervals[-1][0], time[-1]), FINAL_WINDOW, INTERVALS[-1])

    # settling of each enabled interval
    settle, notes = {}, []
    for name, (begin, end) in zip(INTERVALS, intervals):
        faults = interval_faults(wave, name, begin, end, options)
        taken = settling_time(time, wave["vref"], begin, end, final)
        if taken is None:
            faults.append(f"{name} interval fails settle_band, VREF outside {final * 1e3:.1f} mV +- 1% at its end")
        settle[name] = run_length if faults else taken
        notes += faults

    # supply current
    iq = window_mean(time, wave["ivdd"], intervals[-1], FINAL_WINDOW, INTERVALS[-1])
    iq_off = window_mean(time, wave["ivdd"], (intervals[0][1], intervals[1][0]), FINAL_WINDOW, "first EN-low")

    values = {
        "vref_mv": final * 1e3,
        "settle_us": max(settle.values()) * 1e6,
        "settle_fail": int(bool(notes)),
    }
    values |= {f"settle_{name}_us": settle[name] * 1e6 for name in INTERVALS}
    values |= {"iq_ua": iq * 1e6, "iq_off_ua": iq_off * 1e6}
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", help="waveform file (default $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--kick-margin", type=float, default=0.15)
    parser.add_argument("--sr1-min", type=float, default=0.16)
    parser.add_argument("--sr2-min", type=float, default=0.31)
    options = parser.parse_args(argv)

    path = options.path
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give a waveform file or set SIGNOFF_DIR")
        path = Path(os.environ["SIGNOFF_DIR"]) / "startup.dat"
    try:
        values, notes = figures(read_waveforms(path), options)
    except BadWaveform as problem:
        print(f"startup_figures: {problem}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
