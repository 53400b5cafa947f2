"""Datasheet plots from the curves that the tc, startup, line and noise benches write."""

import argparse
import textwrap
import sys
from functools import partial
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


def title(bench, runs, source):
    corners = ", ".join(label for label, _ in runs)
    return "\n".join([f"bench {bench}, {corners}"] + textwrap.wrap(source, 70))


def finish(figure, axes, heading, out):
    axes.set_title(heading, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_vref(bench, xlabel, runs, source, out):
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for label, path in runs:
        table = read_table(path, 2)
        axes.plot(table[:, 0], table[:, 1] * 1e3, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("VREF (mV)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, title(bench, runs, source), out)


def plot_noise(runs, source, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for label, path in runs:
        table = read_table(path, 2)
        if np.any(table[:, :2] <= 0):
            raise BadData(f"{path}: frequency and density must be positive")
        axes.loglog(table[:, 0], table[:, 1] * 1e6, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise (uV/rtHz)")
    axes.legend(fontsize=8)
    finish(figure, axes, title("noise", runs, source), out)


def plot_startup(runs, source, out):
    if len(runs) != 1:
        raise BadData("the startup plot takes one run")
    _, path = runs[0]
    table = read_table(path, 4)
    time = table[:, 0] * 1e6
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(time, table[:, 1], label="VDD", linewidth=0.8)
    axes.plot(time, table[:, 2], label="EN", linewidth=0.8)
    axes.plot(time, table[:, 3], label="VREF")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=8, loc="upper right")
    finish(figure, axes, title("startup", runs, source), out)


def labelled(items):
    runs = []
    for item in items:
        label, _, path = item.partition("=")
        if not label or not path:
            raise BadData(f"expected LABEL=FILE, got {item}")
        runs.append((label, path))
    return runs


PLOTS = (
    ("tc", partial(plot_vref, "tc", "temperature (C)"), "vref_temperature.png"),
    ("line", partial(plot_vref, "line", "supply (V)"), "line_regulation.png"),
    ("noise", plot_noise, "noise.png"),
    ("startup", plot_startup, "startup.png"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for bench, _, name in PLOTS:
        parser.add_argument(f"--{bench}", nargs="+", metavar="LABEL=FILE", default=[], help=f"curves of {name}")
    parser.add_argument("--source", required=True, help="netlists of the runs, for the titles")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    options = parser.parse_args(argv)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for bench, plot, name in PLOTS:
            items = getattr(options, bench)
            if items:
                plot(labelled(items), options.source, out / name)
    except BadData as problem:
        print(f"plot_curves: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
