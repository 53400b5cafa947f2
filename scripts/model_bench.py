"""Model bench at one corner: the model, fitted from block runs, against the transistors."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"
SUPPLY_ENDS = [1.4, 1.8]
WORKERS = 3


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def log_errors(lines):
    """Lines of an ngspice log that void its run. An operating point that gmin and source
    stepping both missed is taken from a transient, which need not have settled, so it
    counts as an error too."""
    return [line for line in lines if line.lower().startswith(("error", "fatal"))
            or "simulation(s) aborted" in line.lower() or "transient op started" in line.lower()]


def run_deck(template, folder, fields, outputs, decks=DECKS):
    """Fill in a deck of benches/model (or of decks), run it in its own folder, and return the
    folder. A run fails on a non-zero status, an error in the log, or a missing output."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (decks / f"{template}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("@m.", ""):
        raise BenchError(f"{template}.sp has a field left unfilled")
    deck = folder / f"{template}.sp"
    deck.write_text(text)
    with open(folder / f"{template}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    errors = log_errors((folder / f"{template}.log").read_text(errors="replace").splitlines())
    if status != 0 or errors:
        raise BenchError(f"{template} failed (status {status}): {errors[:3]}")
    for name in outputs:
        if not (folder / name).is_file():
            raise BenchError(f"{template} wrote no {name}")
    return folder


def supply_name(stem, vdd):
    return f"{stem}_{float(vdd):.1f}".replace(".", "v")


def block_runs(env, work):
    fields = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "VDD": env["SIGNOFF_VDD"]}
    # run folder: deck, its own fields, its outputs
    runs = {supply_name("generators", vdd): ("generators", {"VDD": vdd, "NAME": supply_name("generators", vdd)},
                                             [supply_name("generators", vdd) + ".dat"]) for vdd in SUPPLY_ENDS}
    runs |= {"supply": ("supply", {}, ["generators_supply.dat"]),
             "ladder": ("ladder", {}, ["ladder_codes.dat", "ladder_half.dat", "ladder_temperature.dat"]),
             "startup_en": ("startup_en", {}, ["startup_en.dat"]),
             "startup_ramp": ("startup_ramp", {}, ["startup_ramp.dat"])}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run_deck, deck, work / name, fields | own, outputs)
                for name, (deck, own, outputs) in runs.items()}
        folders = {name: job.result() for name, job in jobs.items()}
    # the fit reads one folder
    fit_dir = work / "fit"
    fit_dir.mkdir(exist_ok=True)
    for name, (_, _, outputs) in runs.items():
        for output in outputs:
            (fit_dir / output).write_bytes((folders[name] / output).read_bytes())
    return fit_dir


def run_model(env, fit_dir):
    """The fit, then the model in Icarus; returns the fit's figures and the model's lines."""
    fit = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_fit.py"), str(fit_dir),
                          "--corner", env["SIGNOFF_CORNER"], "--vdd", env["SIGNOFF_VDD"],
                          "--temp", env["SIGNOFF_TEMP"]], capture_output=True, text=True)
    (fit_dir / "fit.log").write_text(fit.stdout + fit.stderr)
    if fit.returncode != 0:
        raise BenchError(f"the fit failed: {fit.stderr.strip()}")
    figures = {}
    for line in fit.stdout.splitlines():
        if not line.startswith("fit "):
            name, value = line.split(" = ")
            figures[name] = float(value)

    compiled = fit_dir / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(fit_dir), "-I", str(MODEL), "-o", str(compiled),
                            str(MODEL / "gayvar_model.sv"), str(MODEL / "tb_gayvar_model.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=fit_dir)
    (fit_dir / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed: {run.stderr.strip()}")
    return figures, read_model(run.stdout)


def read_model(text):
    model = {"temp": {}}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "temp":
                model["temp"][(float(words[1]), float(words[2]))] = float(words[3])
            elif words[0] == "code":
                model["code"] = int(words[1])
            elif words[0] in ("powerup_us", "half_vref", "en_settle_us", "en_final", "ramp_settle_us",
                              "ramp_final", "unknown"):
                model[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"the model printed an unreadable line: {line!r}") from None
    needed = ["code", "en_settle_us", "ramp_settle_us", "ramp_final", "unknown"]
    missing = [name for name in needed if name not in model]
    if missing or len(model["temp"]) != 2 * len(model_fit.TEMPERATURES):
        raise BenchError(f"the model's run is incomplete: {missing or 'temperature points'}")
    if model["unknown"] != 0:
        raise BenchError(f"the model's run met {model['unknown']:.0f} unknown values")
    if min(model["en_settle_us"], model["ramp_settle_us"]) < 0:
        raise BenchError("the model did not start")
    return model


def reference_runs(env, work, code):
    fields = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "CODE": code}
    jobs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for vdd in SUPPLY_ENDS:
            name = supply_name("reference", vdd)
            jobs[vdd] = pool.submit(run_deck, "reference", work / name,
                                    fields | {"VDD": vdd, "NAME": name}, [f"{name}.dat"])
        folders = {vdd: job.result() for vdd, job in jobs.items()}
    results = {}
    for vdd, folder in folders.items():
        name = supply_name("reference", vdd)
        table = model_fit.read_columns(folder / f"{name}.dat", ["v(vref)", "quiet"],
                                       len(model_fit.TEMPERATURES))
        if not np.allclose(table["sweep"], model_fit.TEMPERATURES):
            raise BenchError(f"{name} is not -40 to 85 C in 5 C steps")
        if not np.all(table["quiet"] > 0.5):
            raise BenchError(f"{name}: a start-up kick is on at some temperature")
        results[vdd] = table["v(vref)"]
    return results


def compare(env, model, transistors):
    """Largest difference, mV, at each supply end over temperature."""
    errors = {}
    for vdd, vref in transistors.items():
        modelled = np.array([model["temp"][(vdd, t)] for t in model_fit.TEMPERATURES])
        errors[vdd] = 1e3 * model_fit.worst(modelled - vref)
    corner_vdd = float(env["SIGNOFF_VDD"])
    if not any(np.isclose(corner_vdd, vdd) for vdd in errors):
        raise BenchError(f"the corner's supply {corner_vdd} V is not a supply end")
    at_corner = next(error for vdd, error in errors.items() if np.isclose(vdd, corner_vdd))
    return at_corner, errors


def main():
    try:
        env = environment()
        work = Path(env["SIGNOFF_DIR"])
        fit_dir = block_runs(env, work)
        figures, model = run_model(env, fit_dir)
        transistors = reference_runs(env, work, model["code"])
        at_corner, errors = compare(env, model, transistors)
    except (BenchError, model_fit.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    # the locked row takes the corner's own supply; both ends are printed beside it
    print(f"max_error_mv = {abs(at_corner):.4f}")
    print(f"supply_error_mv = {max(abs(e) for e in errors.values()):.4f}")
    for vdd, error in errors.items():
        print(f"{supply_name('error', vdd)}_mv = {error:.4f}")
    print(f"ramp_error_us = {model['ramp_settle_us'] - figures['ramp_settle_us'] + 0.0:.2f}")
    print(f"ramp_final_error_mv = {1e3 * model['ramp_final'] - figures['ramp_final_mv'] + 0.0:.4f}")
    print(f"en_error_us = {round(model['en_settle_us'] - figures['en_settle_us'], 2) + 0.0:.2f}")
    print(f"trim_code = {model['code']}")
    print(f"ladder_dnl_lsb = {abs(figures['ladder_dnl_lsb']):.4f}")
    print(f"current_fit_error_pct = {figures['current_fit_error_pct']:.4f}")
    print(f"v_on = {figures['v_on']:.3f}")
    print(f"t_start_us = {figures['en_settle_us']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
