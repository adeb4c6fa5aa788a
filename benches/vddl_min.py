"""Find the lowest VDDL of each converter from the levels of Z that benches/vddl_min.sp writes."""

import math
import os
import sys
from pathlib import Path

from convergence import check_log_file

LOG_FILE = "run.log"
LEVELS_FILE = "vddl_min.txt"
LEVELS = ["low", "high"]
GRID_STEP_MV = 10
SWING_MARGIN = 0.02


class LevelsError(Exception):
    pass


def columns(converters):
    return ["vddl_v"] + [f"{converter}_z_{level}_v" for converter in converters for level in LEVELS]


def read_levels(path, converters):
    """Return {converter: {vddl in mV: (z low, z high)}} for every grid value, or raise LevelsError."""
    if not path.is_file():
        raise LevelsError(f"{path} is missing, so the deck wrote no levels")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise LevelsError(f"{path} has no grid and column lines")

    words = lines[0].split()
    if len(words) != 4 or words[0] != "grid_mv":
        raise LevelsError(f"{path}, line 1: expected 'grid_mv BOTTOM TOP STEP', found {lines[0]!r}")
    try:
        bottom, top, step = (int(word) for word in words[1:])
    except ValueError:
        raise LevelsError(f"{path}, line 1: the grid is not whole millivolts: {lines[0]!r}") from None
    if step != GRID_STEP_MV or bottom >= top or (top - bottom) % step:
        raise LevelsError(f"{path}, line 1: the grid must run upwards in {GRID_STEP_MV} mV steps: {lines[0]!r}")
    expected = columns(converters)
    if lines[1].split() != expected:
        raise LevelsError(f"{path}, line 2: expected the columns {' '.join(expected)}, found {lines[1]!r}")

    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        words = line.split()
        if len(words) != len(expected):
            raise LevelsError(f"{path}, line {number}: expected {len(expected)} numbers, found {line!r}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise LevelsError(f"{path}, line {number}: not a number in {line!r}") from None
        if not all(map(math.isfinite, numbers)):
            raise LevelsError(f"{path}, line {number}: not a finite number in {line!r}")
        vddl = numbers[0]
        millivolts = round(vddl * 1000)
        if abs(vddl * 1000 - millivolts) > 1e-3:
            raise LevelsError(f"{path}, line {number}: VDDL {words[0]} V is not on the 1 mV grid")
        if millivolts in rows:
            raise LevelsError(f"{path}, line {number}: VDDL {words[0]} V appears twice")
        rows[millivolts] = numbers[1:]

    grid = set(range(bottom, top + step, step))
    if set(rows) != grid:
        missing = sorted(grid - set(rows))
        extra = sorted(set(rows) - grid)
        raise LevelsError(f"{path}: {len(rows)} values for a grid of {len(grid)}; "
                          f"missing {missing or 'none'} mV, off the grid {extra or 'none'} mV")
    return {converter: {millivolts: (numbers[2 * index], numbers[2 * index + 1])
                        for millivolts, numbers in rows.items()}
            for index, converter in enumerate(converters)}


def lowest_passing(levels, vdd):
    """Return the lowest VDDL in mV of the passing run from the top, and the pass mark of each value."""
    passes = {millivolts: z_low < SWING_MARGIN * vdd and z_high > (1 - SWING_MARGIN) * vdd
              for millivolts, (z_low, z_high) in levels.items()}
    # a pass below a failing value does not count
    lowest = None
    for millivolts in sorted(levels, reverse=True):
        if not passes[millivolts]:
            break
        lowest = millivolts
    return lowest, passes


def main(converters):
    if not converters:
        raise LevelsError("name the converters that the deck holds, as lcmlc_x1")
    if len(set(converters)) != len(converters):
        raise LevelsError(f"a converter is named twice: {' '.join(converters)}")
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        raise LevelsError("SIGNOFF_DIR and SIGNOFF_VDD must be set, as signoff sets them for a post script")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise LevelsError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    check_log_file(folder / LOG_FILE, LevelsError)
    scans = read_levels(folder / LEVELS_FILE, converters)

    print(f"Z limits: low below {SWING_MARGIN * vdd:.4f} V, high above {(1 - SWING_MARGIN) * vdd:.4f} V")
    lowest = {}
    problems = []
    for converter, levels in scans.items():
        lowest[converter], passes = lowest_passing(levels, vdd)
        print(f"cordial_{converter}")
        print("    VDDL (V)     Z low (V)    Z high (V)")
        for millivolts in sorted(levels):
            z_low, z_high = levels[millivolts]
            mark = "pass" if passes[millivolts] else "fail"
            print(f"    {millivolts / 1000:8.2f}  {z_low:12.6g}  {z_high:12.6g}  {mark}")

        top, bottom = max(levels), min(levels)
        if lowest[converter] is None:
            problems.append(f"{converter}: the top of the scan, {top / 1000:.2f} V, fails, "
                            "so the scan holds no lowest VDDL")
        elif lowest[converter] == bottom:
            problems.append(f"{converter}: every value passes down to the bottom of the scan, "
                            f"{bottom / 1000:.2f} V, so the lowest VDDL lies below it")

    if problems:
        raise LevelsError("; ".join(problems))
    for converter, millivolts in lowest.items():
        print(f"{converter}_v = {millivolts / 1000:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LevelsError as error:
        sys.exit(f"vddl_min: {error}")
