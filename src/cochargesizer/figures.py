"""Figures printed by the decks as 'name = value', in the unit of their row."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILED = re.compile(r"(?i)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|.*meas\w*\s+\w+\s+\S+.*failed!)")


SPICE_VALUE = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text, unit=""):
    """A SPICE number with its scale suffix, and at most the given unit after it; None when it is not one."""
    match = SPICE_VALUE.fullmatch(str(text).strip())
    if not match or match[3].lower() not in ("", unit.lower()):
        return None
    value = float(match[1]) * SPICE_SCALE.get((match[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


class FigureError(Exception):
    pass


def parse(text, wanted=()):
    """{name: last value}. An error line, an unreadable value or a wanted name that is absent raises."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILED.match(line):
            raise FigureError(f"line {number}: {line.strip()[:120]}")
        match = LINE.match(line)
        if not match or match[1].lower() in ("temp", "tnom"):
            continue
        if not NUMBER.fullmatch(match[2]):
            raise FigureError(f"line {number}: {match[1]} = {match[2]} is not a number")
        value = float(match[2])
        if not math.isfinite(value):
            raise FigureError(f"line {number}: {match[1]} is not finite")
        found[match[1].lower()] = value
    if missing := [name for name in wanted if name.lower() not in found]:
        raise FigureError(f"no figure {', '.join(missing)}")
    return found
