"""Datasheet plots from the curves that the tc, startup, line, noise and search benches write."""

import argparse
import textwrap
import sys
from functools import partial
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))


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


def read_named(path, names):
    """Columns of an ngspice wrdata file with a header line, by vector name."""
    import model_fit

    try:
        table = model_fit.read_columns(path, names)
    except model_fit.FitError as error:
        raise BadData(str(error)) from None
    return {"time": table["sweep"]} | {name: table[name] for name in names}


SEARCH_LINES = ("search", "half", "en_cmp", "az", "strobe", "cmp", "done")


def plot_search(runs, source, out):
    """Timing diagram of one search: VREF against VTRIM, the trial code, the pins, and one decision."""
    if len(runs) != 1:
        raise BadData("the search plot takes one run")
    _, path = runs[0]
    names = ["v(vdd)", "v(vref)", "v(vtrim)"] + [f"v({name})" for name in SEARCH_LINES]
    names += [f"v(t{bit})" for bit in range(6)]
    table = read_named(path, names)
    time = table["time"] * 1e6
    vdd = table["v(vdd)"][-1]
    code = sum((table[f"v(t{bit})"] > vdd / 2).astype(int) << bit for bit in range(6))
    strobes = np.nonzero(np.diff((table["v(strobe)"] > vdd / 2).astype(int)) == 1)[0]
    if strobes.size == 0:
        raise BadData(f"{path}: no STROBE pulse")
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 7.2), dpi=100, gridspec_kw={"height_ratios": [2, 1, 2, 2]})
    axes[0].plot(time, table["v(vref)"] * 1e3, label="VREF")
    axes[0].plot(time, table["v(vtrim)"] * 1e3, label="VTRIM", linewidth=0.8)
    axes[0].set_ylabel("mV")
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("TRIM")
    for index, name in enumerate(SEARCH_LINES):
        level = 1.2 * (len(SEARCH_LINES) - 1 - index)
        axes[2].plot(time, level + table[f"v({name})"] / vdd, linewidth=0.8)
        axes[2].text(time[0], level + 0.3, name.upper(), fontsize=6)
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (us)")
    # the first decision, from 20 us before its strobe
    first = time[strobes[0]]
    window = (time > first - 20) & (time < first + 4)
    for index, name in enumerate(("az", "strobe", "cmp")):
        level = 1.2 * (2 - index)
        axes[3].plot(time[window], level + table[f"v({name})"][window] / vdd, linewidth=0.8)
        axes[3].text(time[window][0], level + 0.3, name.upper(), fontsize=6)
    axes[3].set_yticks([])
    axes[3].set_xlabel("time (us), first decision")
    for axis in axes[:3]:
        axis.grid(True, alpha=0.3)
    axes[3].grid(True, alpha=0.3)
    finish(figure, axes[0], title("search", runs, source), out)


def plot_search_errors(runs, source, out):
    """Search error of every corner and sample against the row's limit, from a values.csv."""
    import datasheet

    if len(runs) != 1:
        raise BadData("the search error plot takes one values.csv")
    label, path = runs[0]
    try:
        rows = datasheet.read_values(path)
    except datasheet.BadValues as error:
        raise BadData(str(error)) from None
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for row, marker, name in (("search_error", "o", "3 sigma of VREF noise added"),
                              ("search_error_noiseless", "x", "noiseless transient")):
        points = [point for point in rows.get(row, []) if point.sample is not None]
        if not points:
            raise BadData(f"{path}: no samples of {row}")
        corners = list(dict.fromkeys(point.corner for point in points))
        axes.plot([corners.index(point.corner) + 0.04 * (point.sample - 3) for point in points],
                  [point.value for point in points], marker, label=name, markersize=5, fillstyle="none")
        axes.set_xticks(range(len(corners)), corners)
    axes.axhline(0.3, color="k", linewidth=0.8, linestyle="--", label="limit, 0.3 %")
    axes.set_ylabel("error from 500 mV (%)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    finish(figure, axes, title("search", runs, source), out)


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
    ("search", plot_search, "search.png"),
    ("search_errors", plot_search_errors, "search_errors.png"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for bench, _, name in PLOTS:
        parser.add_argument(f"--{bench.replace('_', '-')}", nargs="+", metavar="LABEL=FILE", default=[], help=f"curves of {name}")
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
