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


def test_tc_and_startup_plots(tmp_path):
    temperature = np.arange(-40, 90, 5.0)
    tc = write(tmp_path / "tc.dat", ["temp-sweep", "v(vref)"],
               np.column_stack([temperature, 0.5 + 1e-6 * (temperature - 40) ** 2]))
    time = np.linspace(0, 1e-3, 50)
    startup = write(tmp_path / "startup.dat", ["time", "v(vdd)", "v(en)", "v(vref)"],
                    np.column_stack([time, np.full_like(time, 1.8), np.full_like(time, 1.8), 0.5 * (1 - np.exp(-time / 1e-4))]))
    out = tmp_path / "plots"
    assert plot_curves.main(["--tc", f"tt={tc}", f"slow={tc}", "--startup", str(startup), "--out", str(out)]) == 0
    for name in ("vref_temperature.png", "startup.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_file_fails(tmp_path, capsys):
    bad = tmp_path / "tc.dat"
    bad.write_text("temp-sweep v(vref)\n-40 0.5\n-35 nonsense\n")
    assert plot_curves.main(["--tc", f"tt={bad}", "--out", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert plot_curves.main(["--startup", str(tmp_path / "none.dat"), "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_file_without_header_keeps_first_row(tmp_path):
    path = tmp_path / "tc.dat"
    path.write_text("-40 0.504\n40 0.500\n85 0.505\n")
    table = plot_curves.read_table(path, 2)
    assert table.shape == (3, 2)
    assert table[0, 0] == -40
