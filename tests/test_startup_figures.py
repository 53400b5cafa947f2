"""Start-up figures on synthetic waveforms with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "startup_figures.py"

STEP = 0.25e-6
VDD = 1.8
RAMP = 10e-6
RAMP_START = 0.1 * RAMP
FALL1, RISE1, FALL2, RISE2, END = 350e-6, 450e-6, 800e-6, 802e-6, 1150e-6
RUN_LENGTH = (END - RAMP_START) * 1e6
FINAL = 0.5
OFF_TAU = 2e-6
NAMES = ("time", "v(vdd)", "v(en)", "v(vref)", "v(kick1)", "v(kick2)", "v(sr1)", "v(sr2)", "ivdd")


def interval(**changes):
    settings = {"tau": 5e-6, "level": FINAL, "kick1": VDD, "kick2": VDD, "sr1": 0.3, "sr2": 0.44, "ivdd": 5e-6}
    return settings | changes


def build(ramp=None, en1=None, en2=None):
    """Waveforms of the bench's EN sequence. VREF settles exponentially in each enabled interval."""
    enabled = [ramp or interval(), en1 or interval(ivdd=7e-6), en2 or interval(ivdd=4e-6)]
    time = np.arange(0, END + STEP / 2, STEP)
    vdd = np.interp(time, [0, RAMP], [0, VDD])
    edge = STEP
    en = np.interp(time, [0, RAMP, FALL1 - edge, FALL1 + edge, RISE1 - edge, RISE1 + edge,
                          FALL2 - edge, FALL2 + edge, RISE2 - edge, RISE2 + edge], [0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD])
    wave = {"time": time, "v(vdd)": vdd, "v(en)": en}
    for name in NAMES[3:]:
        wave[name] = np.zeros_like(time)

    # enabled and off segments in turn
    starts, start_values = [], []
    value = 0.0
    segments = [(RAMP_START, FALL1, enabled[0]), (FALL1, RISE1, None), (RISE1, FALL2, enabled[1]),
                (FALL2, RISE2, None), (RISE2, END + STEP, enabled[2])]
    for begin, end, settings in segments:
        pick = (time >= begin) & (time < end)
        elapsed = time[pick] - begin
        if settings is None:
            wave["v(vref)"][pick] = value * np.exp(-elapsed / OFF_TAU)
            wave["ivdd"][pick] = 0.1e-6 if end - begin > 10e-6 else 3e-6
            value *= math.exp(-(end - begin) / OFF_TAU)
            continue
        starts.append(begin)
        start_values.append(value)
        level = settings["level"]
        wave["v(vref)"][pick] = level + (value - level) * np.exp(-elapsed / settings["tau"])
        for name in ("kick1", "kick2", "sr1", "sr2"):
            wave[f"v({name})"][pick] = settings[name]
        wave["ivdd"][pick] = settings["ivdd"]
        value = level + (value - level) * math.exp(-(end - begin) / settings["tau"])
    wave["v(kick1)"][time < RAMP_START] = vdd[time < RAMP_START]
    wave["v(kick2)"][time < RAMP_START] = vdd[time < RAMP_START]

    expected = [settings["tau"] * math.log(abs(start - FINAL) / (0.01 * FINAL)) * 1e6
                for settings, start in zip(enabled, start_values)]
    return wave, expected


def write(path, wave, names=NAMES):
    columns = np.column_stack([wave[name] for name in NAMES])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def figures(done):
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        if not line.startswith("note:"):
            name, number = line.split(" = ")
            values[name] = float(number)
    return values


def notes(done):
    return [line for line in done.stdout.splitlines() if line.startswith("note:")]


def measure(tmp_path, *options, **intervals):
    wave, expected = build(**intervals)
    done = run(write(tmp_path / "startup.dat", wave), *options)
    return figures(done), expected, notes(done)


def failed(done):
    assert done.returncode != 0
    assert done.stderr.strip()
    assert " = " not in done.stdout


# known answers

def test_exponential_settling(tmp_path):
    values, expected, found = measure(tmp_path, ramp=interval(tau=10e-6), en1=interval(tau=6e-6), en2=interval(tau=3e-6))
    assert expected[0] == pytest.approx(46.05, abs=0.01)
    assert values["settle_ramp_us"] == pytest.approx(expected[0], abs=0.1)
    assert values["settle_en1_us"] == pytest.approx(expected[1], abs=0.1)
    assert values["settle_en2_us"] == pytest.approx(expected[2], abs=0.1)
    assert values["settle_us"] == pytest.approx(expected[0], abs=0.1)
    assert values["settle_fail"] == 0
    assert found == []


def test_reference_and_currents(tmp_path):
    values, _, _ = measure(tmp_path, en2=interval(level=0.512, ivdd=4e-6))
    assert values["vref_mv"] == pytest.approx(512, abs=0.01)
    assert values["iq_ua"] == pytest.approx(4, abs=1e-3)
    assert values["iq_off_ua"] == pytest.approx(0.1, abs=1e-3)


def test_settling_after_short_pulse(tmp_path):
    values, expected, _ = measure(tmp_path, en2=interval(tau=4e-6))
    assert expected[2] == pytest.approx(4 * math.log(100 * (1 - math.exp(-1))), abs=0.01)
    assert values["settle_en2_us"] == pytest.approx(expected[2], abs=0.1)


@pytest.mark.parametrize("slowest", [0, 1, 2])
def test_worst_interval_is_taken(tmp_path, slowest):
    taus = [4e-6, 4e-6, 4e-6]
    taus[slowest] = 12e-6
    taus[(slowest + 1) % 3] = 7e-6
    values, expected, _ = measure(tmp_path, ramp=interval(tau=taus[0]), en1=interval(tau=taus[1]),
                                  en2=interval(tau=taus[2]))
    assert max(expected) == expected[slowest]
    assert values["settle_us"] == pytest.approx(expected[slowest], abs=0.1)
    assert values["settle_fail"] == 0


# failing checks

def test_stuck_start_gives_run_length(tmp_path):
    values, expected, found = measure(tmp_path, ramp=interval(level=0.3))
    assert values["settle_us"] == pytest.approx(RUN_LENGTH, abs=0.01)
    assert values["settle_ramp_us"] == pytest.approx(RUN_LENGTH, abs=0.01)
    assert values["settle_en1_us"] == pytest.approx(expected[1], abs=0.1)
    assert values["settle_fail"] == 1
    assert any("ramp" in note and "vref_range" in note and "300.0 mV" in note for note in found)


def test_kick_stuck_low_fails(tmp_path):
    values, expected, found = measure(tmp_path, en1=interval(kick2=0.0))
    assert values["settle_us"] == pytest.approx(RUN_LENGTH, abs=0.01)
    assert values["settle_en1_us"] == pytest.approx(RUN_LENGTH, abs=0.01)
    assert values["settle_en2_us"] == pytest.approx(expected[2], abs=0.1)
    assert values["settle_fail"] == 1
    assert len(found) == 1 and "en1" in found[0] and "kick2_off" in found[0] and "1.800 V" in found[0]


def test_kick_margin_option(tmp_path):
    values, _, _ = measure(tmp_path, en2=interval(kick1=VDD - 0.2))
    assert values["settle_fail"] == 1
    values, _, _ = measure(tmp_path, "--kick-margin", 0.25, en2=interval(kick1=VDD - 0.2))
    assert values["settle_fail"] == 0


@pytest.mark.parametrize("name, low, option", [("sr1", 0.12, "--sr1-min"), ("sr2", 0.2, "--sr2-min")])
def test_weak_extractor_current_fails(tmp_path, name, low, option):
    values, _, found = measure(tmp_path, en2=interval(**{name: low}))
    assert values["settle_fail"] == 1
    assert values["settle_en2_us"] == pytest.approx(RUN_LENGTH, abs=0.01)
    assert len(found) == 1 and f"{name}_min" in found[0] and "en2" in found[0]
    values, _, _ = measure(tmp_path, option, low - 0.01, en2=interval(**{name: low}))
    assert values["settle_fail"] == 0


def test_outside_band_at_interval_end_fails(tmp_path):
    values, _, found = measure(tmp_path, en1=interval(level=0.48))
    assert values["settle_en1_us"] == pytest.approx(RUN_LENGTH, abs=0.01)
    assert values["settle_fail"] == 1
    assert len(found) == 1 and "settle_band" in found[0] and "en1" in found[0]


# file handling

def test_header_variants(tmp_path):
    wave, expected = build()
    names = ("TIME", "VDD", "v(EN)", "vref", "V(kick1)", "kick2", "sr1", "V(SR2)", "IVDD")
    values = figures(run(write(tmp_path / "startup.dat", wave, names)))
    assert values["settle_en1_us"] == pytest.approx(expected[1], abs=0.1)


def test_repeated_time_column(tmp_path):
    wave, expected = build()
    path = write(tmp_path / "startup.dat", wave)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(f"{line.split()[0]} {line}" for line in lines) + "\n")
    values = figures(run(path))
    assert values["settle_ramp_us"] == pytest.approx(expected[0], abs=0.1)


def test_reads_signoff_folder(tmp_path):
    write(tmp_path / "startup.dat", build()[0])
    values = figures(run(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}))
    assert values["settle_fail"] == 0


def test_missing_file_fails(tmp_path):
    failed(run(tmp_path / "startup.dat"))
    failed(run(env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}))


@pytest.mark.parametrize("damage", ["word", "columns", "vector", "empty", "nan"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "startup.dat", build()[0])
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[2000] = lines[2000].replace("e", "x", 1)
    elif damage == "columns":
        lines[2000] = lines[2000].rsplit(" ", 1)[0]
    elif damage == "vector":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif damage == "empty":
        lines = lines[:1]
    else:
        lines[2000] = lines[2000].replace(lines[2000].split()[3], "nan")
    path.write_text("\n".join(lines) + "\n")
    failed(run(path))


@pytest.mark.parametrize("shape", ["no_fall", "no_second_rise", "no_ramp", "short_run"])
def test_missing_edges_fail(tmp_path, shape):
    wave, _ = build()
    time = wave["time"]
    if shape == "no_fall":
        wave["v(en)"] = wave["v(vdd)"].copy()
    elif shape == "no_second_rise":
        wave["v(en)"][time > FALL2] = 0
    elif shape == "no_ramp":
        wave["v(vdd)"][:] = VDD
    else:
        wave = {name: values[time < 600e-6] for name, values in wave.items()}
    failed(run(write(tmp_path / "startup.dat", wave)))


def test_short_enabled_interval_fails(tmp_path):
    wave, _ = build()
    time = wave["time"]

    # EN falls at 250 us instead of 350 us, so the supply-ramp start has less than 300 us
    early = (time > 250e-6) & (time < FALL1)
    wave["v(en)"][early] = 0
    done = run(write(tmp_path / "startup.dat", wave))
    failed(done)
    assert "less than 300 us" in done.stderr
