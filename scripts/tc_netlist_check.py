"""Fails the TC bench unless its core cells are extracted netlists, whatever the deck printed."""

import argparse
import os
import re
import sys
from pathlib import Path

CORE = ("ctat_weak", "ctat_strong", "mirror_sub", "res_array")


def bodies(text):
    """Element lines of each subcircuit, by lower-case name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith(("*", "+", ".")):
            found[name].append(keyword)
    return found


def not_extracted(text):
    """Core cells that are missing or hold no parasitic capacitor.

    Our schematics of these cells have no C element (the MIM capacitor is an X instance), so a
    capacitor element is what extraction adds.
    """
    cells = bodies(text)
    return [cell for cell in CORE if not any(element.startswith("c") for element in cells.get(cell, []))]


def deck_figure(log_text, name="tc_ppm"):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
    return match.group(1) if match else "not printed"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give a run folder or set SIGNOFF_DIR")
    folder = Path(folder)
    try:
        netlist = (folder / "cells.spice").read_text()
    except OSError as error:
        print(f"tc_netlist_check: cannot read the bench's cells: {error}", file=sys.stderr)
        return 1

    missing = not_extracted(netlist)
    if missing:
        log = folder / "run.log"
        figure = deck_figure(log.read_text()) if log.exists() else "not printed"
        print(f"tc_netlist_check: {', '.join(missing)} not extracted, so the TC row can't be judged; "
              f"the deck printed tc_ppm = {figure} on the schematic", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
