"""The sign-off corners as the design tool sweeps them: a process section and a resistor corner."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    resistors: str = None
    supply: float = 1.8

    def header(self, kit, title):
        return kit.header(self.section, title, self.resistors)


TT = Corner("tt", "tt")
SLOW = Corner("slow", "ss", "high", 1.4)
FAST = Corner("fast", "ff", "low", 1.8)
ALL = (TT, SLOW, FAST)
