"""VDDL minus Y of cordial_tiehi_vddl in mV, from the levels that benches/tie.sp printed."""

import os
import sys
from pathlib import Path

from convergence import check_log_file, check_sum
from readings import ReadingError, read_values

LOG_FILE = "run.log"
NAMES = ("tie_vddl_v", "tie_y_v", "tie_drop_v")
# the tie and the converter input that it holds share every supply
SUPPLIES = ("vdd", "vddl", "vss")
# print may give only seven digits, about 1e-7 V on a level of a few hundred mV
LEVEL_TOLERANCE_V = 1e-6


def drop_mv(values):
    """The drop in mV, once both levels are seen and agree with it."""
    vddl, y, drop = (values[name] for name in NAMES)
    if vddl <= 0:
        raise ReadingError(f"VDDL is {vddl:.6g} V, so the tie had no supply")
    if abs(vddl - y - drop) > LEVEL_TOLERANCE_V:
        raise ReadingError(f"the drop of {drop:.6g} V does not match VDDL {vddl:.6g} V less Y {y:.6g} V")
    return drop * 1000


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ReadingError("SIGNOFF_DIR must be set, as signoff sets it for a post script")
    log = Path(os.environ["SIGNOFF_DIR"]) / LOG_FILE
    check_log_file(log)
    currents = [f"tie_i{supply}_pa" for supply in SUPPLIES]
    values = read_values(log, NAMES + tuple(currents))
    check_sum({supply: values[name] for supply, name in zip(SUPPLIES, currents)}, "the tie and its load")
    print(f"y_drop_mv = {drop_mv(values):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ReadingError as error:
        sys.exit(f"tie: {error}")
