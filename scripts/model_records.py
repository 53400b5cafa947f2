"""Long records of the Gayvar model, fitted at each corner by the model bench: TC at every trim
code, VREF over temperature and supply at the trimmed code, and the trim transfer curve."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gayvar.toml"
CORNERS = ["tt", "slow", "fast"]
CODES = 64
TEMPERATURES = np.arange(-40.0, 85.0 + 1e-9, 5.0)
SUPPLIES = np.array([1.4, 1.5, 1.6, 1.7, 1.8])
TRIM_TEMP = 40.0
TC_LIMIT = 175.0   # ppm/C, the specification's limit after trim
TARGET = 0.5       # V
COMMAND = "make records (python3 scripts/model_records.py)"
RUN = "model fitted at each corner by the model bench on the extracted core"


class RecordError(Exception):
    pass


# model bench and fit
def run_model_bench(corner, out):
    folder = out / corner
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise RecordError(f"the model bench failed at {corner} (status {result.returncode}): {' / '.join(tail)}")
    fit_dir = folder / "spec" / "model" / corner / "fit"
    if not (fit_dir / "model_params.svh").is_file():
        raise RecordError(f"the model bench at {corner} left no model_params.svh")
    return fit_dir, read_agreement(folder / "spec" / "values.csv", corner)


def read_agreement(path, corner):
    """The model bench's model_agreement figure (mV) at the corner."""
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    for row in rows:
        if row.get("row") == "model_agreement" and row.get("where") == corner:
            try:
                return float(row["value"])
            except (TypeError, ValueError):
                break
    raise RecordError(f"{path} holds no model_agreement figure at {corner}")


def read_supply(svh):
    match = re.search(r"^`define GAYVAR_VDD\s+(\S+)", Path(svh).read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{svh} gives no GAYVAR_VDD")
    return float(match.group(1))


# records bench in Icarus
def run_records_bench(fit_dir):
    compiled = fit_dir / "records.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(fit_dir), "-I", str(ROOT / "model"), "-o", str(compiled),
                            str(ROOT / "model" / "gayvar_model.sv"), str(ROOT / "model" / "tb_records.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=fit_dir, capture_output=True, text=True)
    (fit_dir / "records.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RecordError(f"vvp failed: {run.stderr.strip()}")
    return run.stdout


def read_records(text, codes=CODES, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """TC table [code, temperature], grid [supply, temperature] and trimmed code from the
    records bench's lines. Any unreadable, repeated or missing point fails."""
    temperatures, supplies = list(temperatures), list(supplies)
    tc = np.full((codes, len(temperatures)), np.nan)
    grid = np.full((len(supplies), len(temperatures)), np.nan)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("tc", "grid", "code", "unknown", "nostart", "end"):
            continue
        try:
            if words[0] == "tc":
                table, row, value = tc, int(words[1]), float(words[3])
            elif words[0] == "grid":
                table, row, value = grid, index_of(supplies, float(words[1])), float(words[3])
            else:
                found[words[0]] = int(words[1]) if words[0] != "end" else 1
                continue
            column = index_of(temperatures, float(words[2]))
        except (IndexError, ValueError):
            raise RecordError(f"the records bench printed an unreadable line: {line!r}") from None
        if not 0 <= row < len(table) or not np.isfinite(value):
            raise RecordError(f"the records bench printed a point out of range: {line!r}")
        if np.isfinite(table[row, column]):
            raise RecordError(f"the records bench printed a point twice: {line!r}")
        table[row, column] = value

    if "nostart" in found:
        raise RecordError("the model did not start")
    missing = [name for name in ("code", "unknown", "end") if name not in found]
    if missing or np.isnan(tc).any() or np.isnan(grid).any():
        raise RecordError(f"the records bench's output is incomplete: {missing or 'points'}")
    if found["unknown"] != 0:
        raise RecordError(f"the records bench met {found['unknown']} unknown values")
    if not 0 <= found["code"] < codes:
        raise RecordError(f"trimmed code {found['code']} is out of range")
    if np.any(tc <= 0) or np.any(grid <= 0):
        raise RecordError("VREF is 0 at some point: the model was off")
    return {"tc": tc, "grid": grid, "code": found["code"]}


def index_of(values, value):
    matches = [index for index, known in enumerate(values) if abs(known - value) < 1e-6]
    if not matches:
        raise ValueError(value)
    return matches[0]


# figures
def box_tc(temperatures, vref, reference=TRIM_TEMP):
    """Box TC in ppm/C, relative to VREF at the reference temperature."""
    temperatures, vref = np.asarray(temperatures, dtype=float), np.asarray(vref, dtype=float)
    at = np.flatnonzero(np.isclose(temperatures, reference))
    if at.size == 0:
        raise RecordError(f"no point at {reference} C")
    span = temperatures.max() - temperatures.min()
    return 1e6 * (vref.max() - vref.min()) / (vref[at[0]] * span)


def worst(values):
    """Index of the value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RecordError("nothing to pick a worst from")
    return int(np.argmax(np.abs(values)))


def steps_pct(vref):
    """Each code step in % of VREF at the lower code."""
    vref = np.asarray(vref, dtype=float)
    return 100 * np.diff(vref) / vref[:-1]


def summarise(records, temperatures=TEMPERATURES, supplies=SUPPLIES):
    temperatures, supplies = np.asarray(temperatures), np.asarray(supplies)
    tc = np.array([box_tc(temperatures, row) for row in records["tc"]])
    code = records["code"]
    transfer = records["tc"][:, index_of(list(temperatures), TRIM_TEMP)]
    steps = steps_pct(transfer)
    grid = records["grid"]
    sensitivity = 1e3 * (grid[-1] - grid[0]) / (supplies[-1] - supplies[0])
    low, high = np.unravel_index(np.argmin(grid), grid.shape), np.unravel_index(np.argmax(grid), grid.shape)
    worst_at = worst(sensitivity)
    return {
        "code": code, "tc": tc, "transfer": transfer,
        "tc_trimmed": tc[code], "tc_least": (tc.min(), int(np.argmin(tc))),
        "tc_greatest": (tc.max(), int(np.argmax(tc))),
        "tc_misses": [int(index) for index in np.flatnonzero(tc > TC_LIMIT)],
        "grid_least": (1e3 * grid[low], supplies[low[0]], temperatures[low[1]]),
        "grid_greatest": (1e3 * grid[high], supplies[high[0]], temperatures[high[1]]),
        "sensitivity": (sensitivity[worst_at], temperatures[worst_at]),
        "transfer_range": (1e3 * transfer.min(), 1e3 * transfer.max()),
        "step_largest": (steps.max(), int(np.argmax(steps))),
        "step_smallest": (steps.min(), int(np.argmin(steps))),
    }


# document and plots
def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def codes_text(codes):
    if not codes:
        return "none"
    if codes == list(range(codes[0], codes[-1] + 1)) and len(codes) > 2:
        return f"{codes[0]} to {codes[-1]}"
    return ", ".join(str(code) for code in codes)


def document(results):
    done = {corner: result for corner, result in results.items() if isinstance(result, dict)}
    failed = {corner: result for corner, result in results.items() if not isinstance(result, dict)}
    lines = [f".. Generated by {COMMAND}. Rerun it rather than edit this file.", "",
             "Records made with the model", "===========================", "",
             "Gayvar's real-number model gives VREF from the two output currents and R3 at any",
             "temperature, supply and trim code. Its parameters are fitted at each corner by the model",
             "bench (``signoff sim signoff/gayvar.toml model --corner X``), whose block runs simulate",
             "ctat_weak, ctat_strong, mirror_sub and res_array extracted from their layouts and the",
             "other cells as schematics. The records bench ``model/tb_records.sv`` then runs that model",
             "in Icarus. Every figure below comes from the model. Each corner keeps its own supply, and",
             "its trimmed code is the one nearest 500 mV at 40 C.", ""]
    if failed:
        lines += ["Some corners gave no record:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failed.items()]
        lines += [""]
    if not done:
        return "\n".join(lines) + "\n"

    lines += ["Temperature coefficient at every code", "-------------------------------------", "",
              "The box TC from -40 to 85 C in 5 C steps is taken at each of the 64 codes, relative to",
              "VREF at 40 C at that code. The specification's limit after trim is 175 ppm/C.", ""]
    rows = [["Corner", "Supply (V)", "Model agreement (mV)", "Trimmed code", "TC there (ppm/C)",
             "Least TC (ppm/C, code)", "Greatest TC (ppm/C, code)", "Codes over 175 ppm/C"]]
    for corner, result in done.items():
        rows.append([corner, f"{result['supply']:.1f}", f"{result['agreement']:.4f}", str(result["code"]),
                     f"{result['tc_trimmed']:.3f}", f"{result['tc_least'][0]:.3f} at {result['tc_least'][1]}",
                     f"{result['tc_greatest'][0]:.3f} at {result['tc_greatest'][1]}",
                     codes_text(result["tc_misses"])])
    lines += table(rows) + [""]
    held = [corner for corner, result in done.items() if not result["tc_misses"]]
    missed = [corner for corner, result in done.items() if result["tc_misses"]]
    if held:
        lines += [f"The limit holds at every code at {spoken(held)}."]
    for corner in missed:
        lines += [f"At {corner} the limit is missed at codes {codes_text(done[corner]['tc_misses'])}."]
    spread = max(result["tc_greatest"][0] - result["tc_least"][0] for result in done.values())
    lines += [f"The TC differs by at most {spread:.2g} ppm/C between codes at any corner. The model gives",
              "R3's fixed string, its ladder and its switches one temperature factor, so the code only",
              "scales VREF and leaves its shape alone. The record therefore cannot show a TC that moves",
              "with the code through the ladder's switches, which only the transistors would show.",
              "The model agreement is the model bench's own figure, the largest difference of trimmed",
              "VREF over temperature between the model and the transistors at the corner's supply.", ""] + figure_lines("records_tc.png", "Box TC against trim code at each corner")

    lines += ["Temperature and supply at the trimmed code", "------------------------------------------", "",
              "VREF is taken from -40 to 85 C in 5 C steps and from 1.4 to 1.8 V in 0.1 V steps at each",
              "corner's trimmed code. The supply sensitivity is the change of VREF from 1.4 to 1.8 V over",
              "0.4 V, and the worst one is that of largest magnitude over temperature.", ""]
    rows = [["Corner", "Code", "Least VREF (mV, at V and C)", "Greatest VREF (mV, at V and C)",
             "Worst supply sensitivity (mV/V, at C)"]]
    for corner, result in done.items():
        least, greatest, sensitivity = result["grid_least"], result["grid_greatest"], result["sensitivity"]
        rows.append([corner, str(result["code"]), f"{least[0]:.3f} at {least[1]:.1f}, {least[2]:.0f}",
                     f"{greatest[0]:.3f} at {greatest[1]:.1f}, {greatest[2]:.0f}",
                     f"{sensitivity[0]:.3f} at {sensitivity[1]:.0f}"])
    lines += table(rows) + [""]

    lines += ["Trim transfer curve", "-------------------", "",
              "VREF is taken at every code at 40 C and the corner's supply. A step is the change from",
              "one code to the next in % of VREF at the lower code, and is named by that lower code.", ""]
    rows = [["Corner", "VREF range (mV)", "Largest step (%, code)",
             "Smallest step (%, code)"]]
    for corner, result in done.items():
        rows.append([corner, "{:.3f} to {:.3f}".format(*result["transfer_range"]),
                     f"{result['step_largest'][0]:.4f} at {result['step_largest'][1]}",
                     f"{result['step_smallest'][0]:.4f} at {result['step_smallest'][1]}"])
    lines += table(rows) + [""] + figure_lines("records_transfer.png", "VREF at 40 C against trim code at each corner")
    return "\n".join(lines) + "\n"


def figure_lines(name, caption):
    return [f".. figure:: plots/{name}", "", f"   {caption}, {RUN}.", ""]


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    text = [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, text[0], rule] + text[1:] + [rule]


def plot(done, key, ylabel, title, path, limit=None):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    codes = np.arange(CODES)
    for corner, result in done.items():
        values = result[key] * (1e3 if key == "transfer" else 1.0)
        axes.plot(codes, values, marker=".", markersize=3, linewidth=0.8,
                  label=f"{corner}, {result['supply']:.1f} V")
    if limit is not None:
        axes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label="limit after trim")
    axes.set_xlabel("trim code")
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n{RUN}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--out", default="build/records", help="run folders, one a corner")
    parser.add_argument("--doc", default="doc/records.rst")
    parser.add_argument("--plots", default="doc/plots")
    options = parser.parse_args(argv)

    out = (ROOT / options.out).resolve()
    results = {}
    for corner in options.corners:
        try:
            fit_dir, agreement = run_model_bench(corner, out)
            records = read_records(run_records_bench(fit_dir))
            result = summarise(records)
            result["supply"] = read_supply(fit_dir / "model_params.svh")
            result["agreement"] = agreement
            results[corner] = result
        except (RecordError, OSError) as error:
            print(f"model_records: {corner}: {error}", file=sys.stderr)
            results[corner] = str(error)

    done = {corner: result for corner, result in results.items() if isinstance(result, dict)}
    plots = ROOT / options.plots
    plots.mkdir(parents=True, exist_ok=True)
    if done:
        plot(done, "tc", "box TC, -40 to 85 C (ppm/C)", "TC against trim code", plots / "records_tc.png",
             limit=TC_LIMIT)
        plot(done, "transfer", "VREF at 40 C (mV)", "Trim transfer curve", plots / "records_transfer.png")
    (ROOT / options.doc).write_text(document(results))
    return 0 if len(done) == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
