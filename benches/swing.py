"""Report the worse level of Z after each edge of A from the readings that benches/swing.sp prints."""

import os
import sys
from pathlib import Path

from convergence import check_log_file
from readings import ReadingError, read_values

LOG_FILE = "run.log"
PERIODS = ["second", "third"]


def worst_levels(values, converter):
    """Return the higher low level and the lower high level of Z over the periods read."""
    lows = [values[f"{converter}_z_low_{period}"] for period in PERIODS]
    highs = [values[f"{converter}_z_high_{period}"] for period in PERIODS]
    return max(lows), min(highs)


def main(converters):
    if not converters:
        raise ReadingError("name the converters that the deck holds, as lcmlc_x1")
    if "SIGNOFF_DIR" not in os.environ:
        raise ReadingError("SIGNOFF_DIR must be set, as signoff sets it for a post script")
    names = [f"{converter}_z_{level}_{period}" for converter in converters
             for level in ("low", "high") for period in PERIODS]
    log = Path(os.environ["SIGNOFF_DIR"]) / LOG_FILE
    check_log_file(log)
    values = read_values(log, names)

    levels = {converter: worst_levels(values, converter) for converter in converters}
    for converter, (low, high) in levels.items():
        print(f"{converter}_z_low_v = {low:.6g}")
        print(f"{converter}_z_high_v = {high:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReadingError as error:
        sys.exit(f"swing: {error}")
