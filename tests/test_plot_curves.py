"""Datasheet plots from small waveform files."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_curves  # noqa: E402


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_every_plot(tmp_path):
    temperature = np.arange(-40, 90, 5.0)
    tc = write(tmp_path / "tc.dat", ["temp-sweep", "v(vref)"],
               np.column_stack([temperature, 0.5 + 1e-6 * (temperature - 40) ** 2]))
    time = np.linspace(0, 1e-3, 50)
    startup = write(tmp_path / "startup.dat", ["time", "v(vdd)", "v(en)", "v(vref)"],
                    np.column_stack([time, np.full_like(time, 1.8), np.full_like(time, 1.8), 0.5 * (1 - np.exp(-time / 1e-4))]))
    supply = np.linspace(1.4, 1.8, 21)
    line = write(tmp_path / "line.dat", ["v-sweep", "v(vref)"], np.column_stack([supply, 0.499 + 1e-3 * (supply - 1.4)]))
    frequency = np.logspace(2, 5, 31)
    noise = write(tmp_path / "noise.dat", ["frequency", "density"], np.column_stack([frequency, 1e-6 / np.sqrt(frequency / 100)]))
    out = tmp_path / "plots"
    assert plot_curves.main(["--source", "schematic", "--tc", f"tt={tc}", f"slow={tc}", "--startup", f"slow={startup}",
                             "--line", f"tt -40 C={line}", f"tt 85 C={line}", "--noise", f"tt={noise}", "--out", str(out)]) == 0
    for name in ("vref_temperature.png", "startup.png", "line_regulation.png", "noise.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_title_names_bench_corners_and_netlist():
    assert plot_curves.title("line", [("tt -40 C", "a"), ("slow 85 C", "b")], "schematic") == \
        "bench line, tt -40 C, slow 85 C\nschematic"


def test_negative_noise_density_fails(tmp_path, capsys):
    noise = tmp_path / "noise.dat"
    noise.write_text("frequency density\n100 1e-6\n1000 -1e-7\n")
    assert plot_curves.main(["--source", "schematic", "--noise", f"tt={noise}", "--out", str(tmp_path)]) == 1
    assert "must be positive" in capsys.readouterr().err


def test_curve_without_label_fails(tmp_path, capsys):
    assert plot_curves.main(["--source", "schematic", "--line", str(tmp_path / "line.dat"), "--out", str(tmp_path)]) == 1
    assert "expected LABEL=FILE" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    bad = tmp_path / "tc.dat"
    bad.write_text("temp-sweep v(vref)\n-40 0.5\n-35 nonsense\n")
    assert plot_curves.main(["--source", "schematic", "--tc", f"tt={bad}", "--out", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert plot_curves.main(["--source", "schematic", "--startup", f"slow={tmp_path / 'none.dat'}", "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_file_without_header_keeps_first_row(tmp_path):
    path = tmp_path / "tc.dat"
    path.write_text("-40 0.504\n40 0.500\n85 0.505\n")
    table = plot_curves.read_table(path, 2)
    assert table.shape == (3, 2)
    assert table[0, 0] == -40


def search_wave(path, strobe=True):
    time = np.arange(0.0, 400e-6, 0.5e-6)
    vdd = np.full_like(time, 1.4)
    pulse = lambda start, width: np.where((time >= start) & (time < start + width), 1.4, 0.0)
    columns = [time, vdd, np.full_like(time, 0.5), np.full_like(time, 0.5), pulse(50e-6, 400e-6), pulse(50e-6, 400e-6),
               pulse(50e-6, 400e-6), pulse(306e-6, 8e-6), pulse(322e-6, 1e-6) if strobe else 0 * time,
               pulse(322e-6, 100e-6), 0 * time] + [pulse(50e-6, 400e-6) if bit == 5 else 0 * time for bit in range(6)]
    header = ["time", "v(vdd)", "v(vref)", "v(vtrim)", "v(search)", "v(half)", "v(en_cmp)", "v(az)", "v(strobe)",
              "v(cmp)", "v(done)"] + [f"v(t{bit})" for bit in range(6)]
    return write(path, header, np.column_stack(columns))


def test_search_timing_diagram(tmp_path, capsys):
    good = search_wave(tmp_path / "search.dat")
    assert plot_curves.main(["--source", "schematic", "--search", f"tt={good}", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "search.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    bad = search_wave(tmp_path / "nostrobe.dat", strobe=False)
    assert plot_curves.main(["--source", "schematic", "--search", f"tt={bad}", "--out", str(tmp_path)]) == 1
    assert "no STROBE" in capsys.readouterr().err


def test_search_error_strip(tmp_path, capsys):
    lines = ["row,where,value,unit,netlist"]
    for corner in ("tt", "slow", "fast"):
        for sample in range(1, 6):
            lines.append(f"search_error,{corner} temp=40 sample {sample},{0.1 + 0.01 * sample},%,schematic")
            lines.append(f"search_error_noiseless,{corner} temp=40 sample {sample},{0.05 + 0.01 * sample},%,schematic")
    values = tmp_path / "values.csv"
    values.write_text("\n".join(lines) + "\n")
    assert plot_curves.main(["--source", "schematic", "--search-errors", f"all={values}", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "search_errors.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    values.write_text("\n".join(line for line in lines if "noiseless" not in line) + "\n")
    assert plot_curves.main(["--source", "schematic", "--search-errors", f"all={values}", "--out", str(tmp_path)]) == 1
    assert "no samples of search_error_noiseless" in capsys.readouterr().err
