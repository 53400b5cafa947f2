"""python3 -m acm: ACM fits, K over the corners, Pelgrom shares and headroom, written to doc/design_table.rst."""

import argparse
import sys
import time
from pathlib import Path

from . import table
from .model import NoSolution
from .ngspice import Kit, ToolError
from .sizes import ROOT, SizeError
from .study import study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m acm", description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "design_table.rst"), help="table to write")
    parser.add_argument("--cells", default=str(ROOT / "cells" / "src"), help="folder of the device lists")
    parser.add_argument("--pdk-root", help="kit folder (default $PDK_ROOT)")
    parser.add_argument("--variant", default="sky130A", help="kit variant under the kit folder")
    parser.add_argument("--pairs", type=int, default=150, help="pairs a device in the matching run")
    parser.add_argument("--seed", type=int, default=1, help="seed of the matching run")
    options = parser.parse_args(argv)

    started = time.time()
    try:
        results = study(options.cells, Kit(options.pdk_root, options.variant), options.pairs, options.seed)
    except (ToolError, SizeError, NoSolution) as problem:
        print(f"acm: {problem}", file=sys.stderr)
        return 1

    print(table.summary(results))
    Path(options.out).write_text(table.document(results))
    print(f"acm: wrote {options.out} in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
