"""Figures that an ngspice run of a CORDIAL bench printed as 'name = number' lines."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
# .meas prints its trigger and target times, or its interval, as 'word= number' pairs after the figure
MEASURE_TAIL = re.compile(r"(\s+\w+=\s*\S+)*\s*")


class ReadingError(Exception):
    pass


def finite_number(word, what, error=ReadingError):
    """word as a finite float, or error naming what it was."""
    try:
        value = float(word)
    except ValueError:
        raise error(f"{what} is {word!r}, not a number") from None
    if not math.isfinite(value):
        raise error(f"{what} is {word!r}, not a finite number")
    return value


def read_values(path, names, error=ReadingError):
    """Return {name: value} for each name, printed exactly once as a finite number, or raise error."""
    if not path.is_file():
        raise error(f"{path} is missing, so ngspice wrote no log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), []).append((number, match[2], match[3]))

    values = {}
    for name in names:
        if name not in found:
            raise error(f"{path}: no line '{name} = number'")
        if len(found[name]) > 1:
            raise error(f"{path}: {name} is printed {len(found[name])} times")
        number, word, tail = found[name][0]
        if not MEASURE_TAIL.fullmatch(tail):
            raise error(f"{path}, line {number}: {name} is not a number: {(word + tail).strip()!r}")
        try:
            value = float(word)
        except ValueError:
            raise error(f"{path}, line {number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise error(f"{path}, line {number}: {name} is not finite: {word!r}")
        values[name] = value
    return values
