"""Draws a flat Magic layout (.mag) of the sky130A kit as a small PNG."""

import argparse
import sys
from pathlib import Path

LAMBDA_UM = {"sky130A": 0.01}

# drawing groups, bottom to top
GROUPS = [
    ("diffusion", ("ndiff", "ndiffc", "nmos", "nmoslvt", "pdiff", "pdiffc", "pmos", "pmoslvt"), "#2e8b2e", 0.6),
    ("tap", ("psubdiff", "psubdiffcont", "nsubdiff", "nsubdiffcont"), "#c89a10", 0.8),
    ("poly", ("poly", "polycont"), "#d02020", 0.6),
    ("poly resistor", ("ppolyres", "xpolycontact"), "#b03060", 0.5),
    ("li", ("locali",), "#7050c0", 0.35),
    ("metal1", ("metal1",), "#1f6fd0", 0.45),
    ("metal2", ("metal2",), "#d040b0", 0.55),
    ("metal3", ("metal3",), "#109090", 0.45),
    ("mimcap", ("mimcap", "mimcapcontact"), "#a06030", 0.35),
    ("metal4", ("metal4",), "#505050", 0.3),
]


def read_mag(path):
    """Rectangles by layer and labels, in um. A cell with subcells or an unknown line is refused."""
    layers, labels = {}, []
    tech, layer = None, None
    ratio = (1, 1)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        try:
            if keyword in ("magic", "timestamp", "port", "string"):
                continue
            if keyword == "tech":
                tech = words[1]
            elif keyword == "magscale":
                ratio = (int(words[1]), int(words[2]))
            elif keyword == "<<" and words[-1] == ">>" and len(words) == 3:
                layer = words[1]
            elif keyword == "rect" and len(words) == 5:
                if layer is None:
                    raise ValueError("rect before any layer")
                layers.setdefault(layer, []).append(tuple(int(word) for word in words[1:]))
            elif keyword == "rlabel" and len(words) >= 8:
                box = tuple(int(word) for word in words[2:6])
                labels.append((" ".join(words[7:]), box))
            else:
                raise ValueError(f"cannot read '{line.strip()}'")
        except (ValueError, IndexError) as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if tech not in LAMBDA_UM:
        raise ValueError(f"{path}: unknown or missing tech line")
    scale = LAMBDA_UM[tech] * ratio[0] / ratio[1]

    def to_um(box):
        return tuple(value * scale for value in box)

    layers = {name: [to_um(box) for box in boxes] for name, boxes in layers.items()}
    labels = [(text, to_um(box)) for text, box in labels]
    return layers, labels


def plot(layers, labels, title, out, width_in=6.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PatchCollection
    from matplotlib.patches import Rectangle

    boxes = [box for group in layers.values() for box in group]
    if not boxes:
        raise ValueError("the layout has no drawn rectangle")
    left, bottom = min(box[0] for box in boxes), min(box[1] for box in boxes)
    right, top = max(box[2] for box in boxes), max(box[3] for box in boxes)
    height_in = max(2.5, width_in * (top - bottom) / (right - left))
    width_in += 1.2
    figure, axes = plt.subplots(figsize=(width_in, height_in))

    handles = []
    for name, members, colour, alpha in GROUPS:
        rects = [Rectangle((x1, y1), x2 - x1, y2 - y1)
                 for member in members for x1, y1, x2, y2 in layers.get(member, [])]
        if rects:
            axes.add_collection(PatchCollection(rects, facecolor=colour, edgecolor="none", alpha=alpha))
            handles.append(Rectangle((0, 0), 1, 1, facecolor=colour, alpha=alpha, label=name))
    for text, (x1, y1, x2, y2) in labels:
        axes.annotate(text, ((x1 + x2) / 2, (y1 + y2) / 2), fontsize=7, ha="center", va="bottom")

    axes.set_xlim(left - 1, right + 1)
    axes.set_ylim(bottom - 1, top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(title, fontsize=8)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(out, dpi=110, bbox_inches="tight")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mag", help="flat .mag file")
    parser.add_argument("png", help="output PNG")
    parser.add_argument("--title", help="plot title, to which the size is added (default: the file)")
    args = parser.parse_args(argv)
    try:
        layers, labels = read_mag(args.mag)
        boxes = [box for group in layers.values() for box in group]
        width = max(box[2] for box in boxes) - min(box[0] for box in boxes) if boxes else 0
        height = max(box[3] for box in boxes) - min(box[1] for box in boxes) if boxes else 0
        title = f"{args.title or args.mag}, {width:.1f} x {height:.1f} um"
        plot(layers, labels, title, args.png)
    except (OSError, ValueError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
