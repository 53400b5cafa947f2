"""Benches of the trim search logic: the Icarus bench, the reset test and the OpenROAD flow."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Figures printed as "name = number"; each name must appear exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
        elif line.strip().split(" ")[0] in names:
            raise BenchError(f"unreadable line: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return figures


def run_icarus(sources, folder, name):
    """Compile with no warning and run; the log is kept in the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    (folder / f"{name}_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError(f"iverilog: {build.stderr.strip() or 'failed'}")
    # each testbench ends itself after a fixed simulated time, printing 'timed out'
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "timed out" in run.stdout:
        raise BenchError(f"{name} did not finish: {run.stdout.strip().splitlines()[-1:]}")
    return run.stdout


def logic_bench(folder):
    output = run_icarus([ROOT / "model" / "gayvar_model.sv", LOGIC / "gayvar_trim.sv",
                         LOGIC / "tb_gayvar_trim.sv"], folder, "tb_gayvar_trim")
    return read_figures(output, ["logic_checks", "logic_failures"])


def reset_test(folder):
    output = run_icarus([LOGIC / "gayvar_trim.sv", LOGIC / "tb_gayvar_trim_reset.sv"], folder,
                        "tb_gayvar_trim_reset")
    return read_figures(output, ["reset_changes", "reset_value_errors", "reset_xz"])


def read_slack(text):
    """Worst slack of each scene and check ("slow max"), from the report_checks -format slack_only
    tables that follow a "slack SCENE DELAY" line."""
    slack = {}
    key = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "slack":
            key = f"{words[1]} {words[2]}"
            slack[key] = None
        elif key is None or not words or words[0] == "Group" or set(line.strip()) <= {"-"}:
            continue
        elif len(words) == 2:
            try:
                value = float(words[1])
            except ValueError:
                raise BenchError(f"unreadable slack line: {line!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"slack is not a number: {line!r}")
            slack[key] = value if slack[key] is None else min(slack[key], value)
        else:
            key = None
    wanted = ["slow max", "slow min", "fast max", "fast min"]
    missing = [name for name in wanted if slack.get(name) is None]
    if missing:
        raise BenchError(f"no slack for {', '.join(missing)}")
    return slack


def read_antennas(text):
    found = {}
    for kind in ("net", "pin"):
        match = re.search(rf"Found (\d+) {kind} violations", text)
        if not match:
            raise BenchError(f"check_antennas gave no {kind} count")
        found[kind] = int(match.group(1))
    return found


def count_drc_items(path):
    """Violations in a KLayout report database; the deck's categories must be there."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"DRC report unreadable: {error}") from None
    root = tree.getroot()
    if root.tag != "report-database" or root.find("categories") is None:
        raise BenchError(f"{path} is not a DRC report")
    if not root.findall("categories/category"):
        raise BenchError(f"{path} holds no rule of the deck")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def read_metrics(path, names):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"metrics unreadable: {error}") from None
    missing = [name for name in names if name not in metrics]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return {name: float(metrics[name]) for name in names}


def flow_figures(work):
    base = "sky130hd/gayvar_trim/base"
    timing = (work / "timing.log").read_text() if (work / "timing.log").is_file() else ""
    slack = read_slack(timing)
    antennas = read_antennas(timing)
    route = read_metrics(work / "logs" / base / "5_2_route.json", ["detailedroute__route__drc_errors"])
    final = read_metrics(work / "logs" / base / "6_report.json",
                         ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                          "finish__design__die__area"])
    return {
        "setup_slack_slow_ns": slack["slow max"],
        "hold_slack_slow_ns": slack["slow min"],
        "setup_slack_fast_ns": slack["fast max"],
        "hold_slack_fast_ns": slack["fast min"],
        "drc_route": route["detailedroute__route__drc_errors"],
        "drc_gds": count_drc_items(work / "reports" / base / "6_drc.lyrdb"),
        "antenna_nets": antennas["net"],
        "antenna_pins": antennas["pin"],
        "cell_count": final["finish__design__instance__count__stdcell"],
        "area_um2": final["finish__design__instance__area__stdcell"],
        "die_area_um2": final["finish__design__die__area"],
    }


def flow(folder):
    work = folder / "flow"
    run = subprocess.run(["sh", str(LOGIC / "flow" / "run_flow.sh"), str(work)], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"the flow failed: {run.stdout.strip()[-2000:]} {run.stderr.strip()[-2000:]}")
    return flow_figures(work)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["logic", "reset", "flow"])
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        sys.exit("no run folder: give --out or set SIGNOFF_DIR")
    folder = folder.resolve()
    try:
        figures = {"logic": logic_bench, "reset": reset_test, "flow": flow}[args.bench](folder)
    except BenchError as error:
        sys.exit(f"{args.bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
