"""Batch ngspice runs on the kit's combined library, each in its own temporary folder."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path


class ToolError(Exception):
    pass


class KitError(ToolError):
    pass


class SimulationError(ToolError):
    pass


LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
# sections that hold tt devices with the resistors and capacitors at one end
RESISTOR_SECTIONS = {"high": "hh", "low": "ll"}
ERRORS = re.compile(r"^\s*(error|fatal)\b|could not find|not found|aborted|singular matrix|no such vector",
                    re.IGNORECASE | re.MULTILINE)


class Kit:
    def __init__(self, root=None, variant="sky130A"):
        root = root if root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set and no kit folder was given")
        self.root, self.variant = Path(root), variant
        self.library = self.root / variant / LIBRARY
        if not self.library.is_file():
            raise KitError(f"kit {variant} not found: there is no {self.library}")
        self.sections = self._sections()

    def _sections(self):
        try:
            text = self.library.read_text(errors="replace")
        except OSError as problem:
            raise KitError(f"cannot read {self.library}: {problem}") from problem
        opened = re.findall(r"^\.lib\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        closed = re.findall(r"^\.endl\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        sections = {name.lower() for name in opened} & {name.lower() for name in closed}
        if not sections:
            raise KitError(f"{self.library} holds no complete .lib section")
        return sections

    def header(self, section, title, resistors=None):
        """The models of one section, or of a process section with the resistor and capacitor corner of
        another (resistors "high" or "low"), put together as the sign-off tool does for its corners."""
        if section.lower() not in self.sections:
            raise KitError(f"{self.library} has no section {section}")
        if resistors is None:
            return f"* {title}\n.lib \"{self.library}\" {section}\n"
        if resistors not in RESISTOR_SECTIONS:
            raise KitError(f"no resistor corner {resistors}")
        shifted = RESISTOR_SECTIONS[resistors]
        typical, corner, process = (self.section_lines(name) for name in ("tt", shifted, section))

        # the lines that tt and the resistor section do not share are the resistor and capacitor corners
        nominal = [line for line in typical if line not in corner]
        moved = [line for line in corner if line not in typical]
        if not nominal or len(nominal) != len(moved) or any(line not in process for line in nominal):
            raise KitError(f"{self.library}: section {section} and section {shifted} differ in more than "
                           "the resistor and capacitor corners")
        swap = dict(zip(nominal, moved))
        lines = [self.absolute(swap.get(line, line)) for line in process]
        return "\n".join([f"* {title}"] + lines) + "\n"

    def section_lines(self, name):
        text = self.library.read_text(errors="replace")
        match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\s+{re.escape(name)}\s*$", text,
                          re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if match is None:
            raise KitError(f"{self.library} has no section {name}")
        return [line.strip() for line in match.group(1).splitlines()
                if line.strip() and not line.lstrip().startswith("*")]

    def absolute(self, line):
        words = line.split()
        if words[0].lower() != ".include" or len(words) != 2:
            return line
        path = self.library.parent / words[1].strip("\"'")
        return f".include \"{path}\""


def run(deck, outputs, timeout=600):
    """Runs one deck and returns the text of each output file that its .control section writes."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    if "set num_threads=1" not in deck:
        raise SimulationError("every deck must run on one thread")
    with tempfile.TemporaryDirectory(prefix="acm-") as folder:
        Path(folder, "deck.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran over {timeout} s") from None
        log = result.stdout + result.stderr
        problem = ERRORS.search(log)
        if result.returncode != 0 or problem:
            tail = "\n".join(log.strip().splitlines()[-8:])
            raise SimulationError(f"ngspice failed (exit {result.returncode}):\n{tail}")
        texts = {}
        for name in outputs:
            path = Path(folder, name)
            if not path.is_file():
                raise SimulationError(f"ngspice wrote no {name}")
            texts[name] = path.read_text()
        return texts
