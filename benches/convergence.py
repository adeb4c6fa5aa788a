"""Refuse an ngspice operating point that did not converge, from its log and from the cell's currents.

Run as a bench's post script, it checks the deck's log and prints nothing."""

import os
import re
import sys
from pathlib import Path

from readings import ReadingError

LOG_FILE = "run.log"

# ngspice 45 words its fallback, after gmin and source stepping have both failed, and a failed
# analysis like this; a gmin stepping failure that source stepping then mends is a converged point
NOT_CONVERGED = re.compile(
    r"(?im)^.*\b(source stepping failed|transient op started|transient op finished|transient op failed"
    r"|dc solution failed|transient solution failed|iteration limit reached|simulation\(s\) aborted"
    r"|timestep too small)\b.*$")

# a converged point sums to under 0.001 pA at 3.5 uA, and the fallback point of the open-cascode
# fault to 11 pA or more
SUM_FLOOR_PA = 0.01
SUM_SHARE = 1e-6


def check_log(text, where, error=ReadingError):
    """Raise error with ngspice's own lines when the log shows an operating point that did not converge."""
    lines = list(dict.fromkeys(match.group(0).strip() for match in NOT_CONVERGED.finditer(text)))
    if lines:
        raise error(f"{where}: ngspice did not converge on an operating point: {' / '.join(lines)}")


def check_log_file(path, error=ReadingError):
    if not path.is_file():
        raise error(f"{path} is missing, so ngspice wrote no log")
    check_log(path.read_text(errors="replace"), path, error)


def sum_tolerance_pa(currents, floor_pa=SUM_FLOOR_PA, share=SUM_SHARE):
    return floor_pa + share * max(abs(current) for current in currents)


def check_sum(currents, where, error=ReadingError, floor_pa=SUM_FLOOR_PA, share=SUM_SHARE):
    """currents maps each terminal to the current in pA into the cell there; they must sum to zero."""
    if not currents:
        raise error(f"{where}: no terminal currents to sum")
    total = sum(currents.values())
    tolerance = sum_tolerance_pa(currents.values(), floor_pa, share)
    if abs(total) > tolerance:
        terms = ", ".join(f"{terminal} {current:.6g}" for terminal, current in currents.items())
        raise error(f"{where}: the currents into the cell ({terms} pA) sum to {total:.4g} pA, "
                    f"more than {tolerance:.3g} pA from zero")
    return total


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ReadingError("SIGNOFF_DIR must be set, as signoff sets it for a post script")
    check_log_file(Path(os.environ["SIGNOFF_DIR"]) / LOG_FILE)


if __name__ == "__main__":
    try:
        main()
    except ReadingError as error:
        sys.exit(f"convergence: {error}")
