"""Datasheet plots from the waveform files that the tc and startup benches write."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


class BadData(Exception):
    pass


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    """Numeric columns of an ngspice wrdata file, with or without a header line."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BadData(f"cannot read {path}: {error}") from None
    if lines and not all(is_number(word) for word in lines[0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise BadData(f"{path} holds too few lines")
    try:
        table = np.array([[float(word) for word in words] for words in lines])
    except ValueError:
        raise BadData(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] < columns or not np.all(np.isfinite(table)):
        raise BadData(f"{path}: expected {columns} finite columns")
    return table


def plot_tc(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for label, path in runs:
        table = read_table(path, 2)
        axes.plot(table[:, 0], table[:, 1] * 1e3, label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_startup(path, out):
    table = read_table(path, 4)
    time = table[:, 0] * 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time, table[:, 1], label="VDD", linewidth=0.8)
    axes.plot(time, table[:, 2], label="EN", linewidth=0.8)
    axes.plot(time, table[:, 3], label="VREF")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tc", nargs="+", metavar="LABEL=FILE", default=[], help="tc.dat of each corner")
    parser.add_argument("--startup", metavar="FILE", help="startup.dat of one run")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    options = parser.parse_args(argv)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if options.tc:
            runs = []
            for item in options.tc:
                label, _, path = item.partition("=")
                if not path:
                    raise BadData(f"expected LABEL=FILE, got {item}")
                runs.append((label, path))
            plot_tc(runs, out / "vref_temperature.png")
        if options.startup:
            plot_startup(options.startup, out / "startup.png")
    except BadData as problem:
        print(f"plot_curves: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
