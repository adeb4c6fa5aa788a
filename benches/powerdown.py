"""Refuse a power-down operating point of benches/powerdown.sp that did not converge."""

import os
import sys
from pathlib import Path

from convergence import check_log_file, check_sum
from readings import ReadingError, read_values

LOG_FILE = "run.log"
TERMINALS = ("vdd", "vddl", "a", "vss")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ReadingError("SIGNOFF_DIR must be set, as signoff sets it for a post script")
    log = Path(os.environ["SIGNOFF_DIR"]) / LOG_FILE
    check_log_file(log)
    names = [f"lcmlc_x1_i{terminal}_pa" for terminal in TERMINALS]
    values = read_values(log, names)
    total = check_sum({terminal: values[name] for terminal, name in zip(TERMINALS, names)}, "VDDL absent")
    print(f"the currents into the cell sum to {total:.3g} pA")


if __name__ == "__main__":
    try:
        main()
    except ReadingError as error:
        sys.exit(f"powerdown: {error}")
