"""Search bench at one corner and sample: gayvar_trim's search on transistors against every code."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "search"
LOGIC = ROOT / "build" / "cosim" / "search_logic.vvp"
TARGET = 0.5
SEARCH_START = 50e-6
SEARCH_DROP = 2550e-6
SAME_SAMPLE_MV = 0.05
CODES = 64


class SearchError(Exception):
    pass


def printed(log, name):
    """The value that a deck printed as 'name = value'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise SearchError(f"the log holds {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise SearchError(f"{name} reads {found[0]!r}") from None


def crossing(time, values, level, start):
    """First time after start at which values rise through level."""
    after = np.nonzero((time[1:] > start) & (values[:-1] < level) & (values[1:] >= level))[0]
    if after.size == 0:
        return None
    i = after[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def logic_level(value, vdd):
    if value < 0.3 * vdd:
        return 0
    if value > 0.7 * vdd:
        return 1
    raise SearchError(f"a logic output sits at {value:.3f} V, between the levels")


def nearest_code(vref, running):
    """Code whose VREF is nearest the target among the codes where the reference runs."""
    vref = np.asarray(vref, dtype=float)
    if vref.size != CODES:
        raise SearchError(f"the sweep holds {vref.size} codes, not {CODES}")
    error = np.where(np.asarray(running) > 0.5, np.abs(vref - TARGET), np.inf)
    if not np.isfinite(error).any():
        raise SearchError("the reference runs at no code")
    return int(np.argmin(error))


def read_search(path):
    """Code, search time, FAIL, RANGE, final VREF and the window of the transient."""
    names = ["v(vdd)", "v(vref)", "v(done)", "v(fail)", "v(range)", "kick1", "kick2", "sr1", "sr2"]
    bits = [f"v(c{bit})" for bit in range(5, -1, -1)]
    try:
        table = model_fit.read_columns(path, names + bits)
    except model_fit.FitError as error:
        raise SearchError(str(error)) from None
    time = table["sweep"]
    if time[-1] < SEARCH_DROP:
        raise SearchError(f"the transient ends at {time[-1] * 1e6:.0f} us")
    vdd = table["v(vdd)"][-1]
    done = crossing(time, table["v(done)"], vdd / 2, SEARCH_START)
    at_drop = {name: np.interp(SEARCH_DROP - 1e-6, time, table[name]) for name in bits + ["v(fail)", "v(range)"]}
    code = sum(logic_level(at_drop[name], vdd) << (5 - index) for index, name in enumerate(bits))
    end = {name: table[name][-1] for name in names}
    window = (0.43 < end["v(vref)"] < 0.57 and vdd - end["kick1"] < 0.15 and vdd - end["kick2"] < 0.15
              and end["sr1"] > 0.16 and end["sr2"] > 0.31)
    return {"code": code, "done_us": None if done is None else (done - SEARCH_START) * 1e6,
            "fail": logic_level(at_drop["v(fail)"], vdd), "range": logic_level(at_drop["v(range)"], vdd),
            "vref": end["v(vref)"], "code0": table["v(vref)"][0], "window": window}


def tied_netlist(text, levels):
    """The cells with cmp_trim's auto-zeroed nodes tied to their levels through 1 Gohm."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "cmp_trim"]]
    if len(starts) != 1:
        raise SearchError(f"the netlist holds cmp_trim {len(starts)} times, not once")
    end = next((i for i in range(starts[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SearchError("cmp_trim has no .ends")
    ties = [f"VTIE_{node} tie_{node} VSS {level:.9g}" for node, level in levels.items()]
    ties += [f"RTIE_{node} {node} tie_{node} 1e9" for node in levels]
    return "\n".join(lines[:end] + ties + lines[end:]) + "\n"


def comparator_noise(work, fields):
    """cmp_trim's input noise in its compare state: its auto-zeroed levels, then .noise."""
    folder = model_bench.run_deck("cmp_levels", work / "cmp_levels", fields, [], DECKS)
    log = (folder / "cmp_levels.log").read_text(errors="replace")
    hold = printed(log, "hold_v")
    levels = {"hold": hold, "hold_ref": hold, "coupled": printed(log, "coupled_v")}
    netlist = work / "cmp_noise" / "cells_tied.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(tied_netlist(Path(fields["NETLIST"]).read_text(), levels))
    folder = model_bench.run_deck("cmp_noise", work / "cmp_noise", fields | {"NETLIST": netlist}, [], DECKS)
    return printed((folder / "cmp_noise.log").read_text(errors="replace"), "vn_cmp_uv")


def figures(search, sweep, code0_sweep, noise_uv, cmp_noise_uv):
    """The bench's figures; a search that did not end cleanly reads far over any limit."""
    best = nearest_code(sweep["v(vref)"], sweep["quiet"] * sweep["alive"])
    noiseless = 100 * abs(search["vref"] - TARGET) / TARGET
    # the transient is noiseless, so 3 sigma of VREF's noise is added in full, and beside it
    # 3 sigma of VREF's and the comparator's noise together
    error = noiseless + 100 * 3 * noise_uv * 1e-6 / TARGET
    both = noiseless + 100 * 3 * np.hypot(noise_uv, cmp_noise_uv) * 1e-6 / TARGET
    sample_mv = 1e3 * abs(search["code0"] - code0_sweep)
    clean = (search["window"] and search["done_us"] is not None and not search["fail"]
             and sample_mv < SAME_SAMPLE_MV)
    if not clean:
        error, noiseless, both = 100 + error, 100 + noiseless, 100 + both
    return {"error_pct": error, "error_noiseless_pct": noiseless, "error_both_noises_pct": both,
            "search_us": search["done_us"] if search["done_us"] is not None else 1e4,
            "search_code": search["code"], "best_code": best, "code_miss": abs(search["code"] - best),
            "range_flag": search["range"], "best_error_pct": 100 * abs(sweep["v(vref)"][best] - TARGET) / TARGET,
            "vn_rms_uv": noise_uv, "vn_cmp_uv": cmp_noise_uv, "sample_check_mv": sample_mv}


def main():
    try:
        env = model_bench.environment()
        if not LOGIC.is_file():
            raise SearchError(f"{LOGIC} is not built (make netlists)")
        work = Path(env["SIGNOFF_DIR"])
        fields = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
                  "LOGIC": LOGIC}
        with ThreadPoolExecutor(2) as pool:
            jobs = {name: pool.submit(model_bench.run_deck, name, work / name, fields, [f"{name}.dat"], DECKS)
                    for name in ("search", "sweep")}
            comparator = pool.submit(comparator_noise, work, fields)
            folders = {name: job.result() for name, job in jobs.items()}
            cmp_noise_uv = comparator.result()
        log = (folders["sweep"] / "sweep.log").read_text(errors="replace")
        sweep = model_fit.read_columns(folders["sweep"] / "sweep.dat", ["v(vref)", "quiet", "alive"], CODES)
        result = figures(read_search(folders["search"] / "search.dat"), sweep,
                         printed(log, "code0_mv") / 1e3, printed(log, "vn_search_uv"), cmp_noise_uv)
    except (SearchError, model_bench.BenchError, model_fit.FitError, OSError) as error:
        print(f"search bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
