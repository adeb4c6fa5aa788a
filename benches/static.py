"""Compare the static currents that benches/static.sp takes from the operating point and from its DC sweep."""

import os
import sys
from pathlib import Path

from convergence import check_log_file, check_sum
from readings import ReadingError, read_values

LOG_FILE = "run.log"
SUPPLIES = {"ivdd": "VDD", "ivddl": "VDDL"}
TERMINALS = {**SUPPLIES, "ia": "A", "ivss": "VSS"}
STATES = {"alow": "A low", "ahigh": "A high"}
LEVELS = {"": "the bottom of the span", "_top": "the top of the span"}
METHODS = {"": "operating point", "_sweep": "DC sweep"}
SPAN_V = 0.20
VOLTAGE_TOLERANCE_V = 1e-6
FLOOR_PA = 0.1


def voltage_name(converter, level, method):
    return f"{converter}_vddl{level}{method}_v"


def current_name(converter, supply, state, level, method):
    return f"{converter}_{supply}_{state}{level}{method}_pa"


def value_names(converter):
    names = [voltage_name(converter, level, method) for level in LEVELS for method in METHODS]
    return names + [current_name(converter, terminal, state, level, method) for terminal in TERMINALS
                    for state in STATES for level in LEVELS for method in METHODS]


def check_voltages(values, converter):
    """Both methods must read at the same two VDDL values, SPAN_V apart."""
    for method, words in METHODS.items():
        bottom, top = (values[voltage_name(converter, level, method)] for level in LEVELS)
        if abs(top - bottom - SPAN_V) > VOLTAGE_TOLERANCE_V:
            raise ReadingError(f"{converter}: the {words} reads at {bottom:.6g} V and {top:.6g} V, "
                               f"which are not {SPAN_V:.2f} V apart")
    for level, words in LEVELS.items():
        point, sweep = (values[voltage_name(converter, level, method)] for method in METHODS)
        if abs(point - sweep) > VOLTAGE_TOLERANCE_V:
            raise ReadingError(f"{converter}: at {words} the operating point is at {point:.6g} V "
                               f"and the DC sweep at {sweep:.6g} V")


def check_sums(values, converter):
    """Every state of both methods must draw currents that sum to zero over the cell's terminals."""
    for level, level_words in LEVELS.items():
        for state, state_words in STATES.items():
            for method, method_words in METHODS.items():
                currents = {words: values[current_name(converter, terminal, state, level, method)]
                            for terminal, words in TERMINALS.items()}
                check_sum(currents, f"{converter}, {method_words}, {state_words}, {level_words}")


def difference_pct(reference, other):
    """How far other lies from reference, in percent of reference; a difference under FLOOR_PA counts as 0."""
    difference = abs(other - reference)
    if difference < FLOOR_PA:
        return 0.0
    if reference == 0:
        raise ReadingError(f"a current of 0 pA is met by {other:.6g} pA, a difference with no percentage")
    return difference / abs(reference) * 100


def comparisons(values, converter):
    """Return [(words, operating point, sweep, difference in percent)] for every state, supply and VDDL."""
    rows = []
    for level in LEVELS:
        volts = values[voltage_name(converter, level, "")]
        for state, state_words in STATES.items():
            for supply, supply_words in SUPPLIES.items():
                point, sweep = (values[current_name(converter, supply, state, level, method)] for method in METHODS)
                words = f"{converter}, {supply_words}, {state_words}, VDDL {volts:.4g} V"
                rows.append((words, point, sweep, difference_pct(point, sweep)))
    return rows


def main(converters):
    if not converters:
        raise ReadingError("name the converters that the deck holds, as lcmlc_x1")
    if len(set(converters)) != len(converters):
        raise ReadingError(f"a converter is named twice: {' '.join(converters)}")
    if "SIGNOFF_DIR" not in os.environ:
        raise ReadingError("SIGNOFF_DIR must be set, as signoff sets it for a post script")
    log = Path(os.environ["SIGNOFF_DIR"]) / LOG_FILE
    check_log_file(log)
    values = read_values(log, [name for converter in converters for name in value_names(converter)])
    rows = []
    for converter in converters:
        check_voltages(values, converter)
        check_sums(values, converter)
        rows += comparisons(values, converter)

    print(f"static currents in pA, differences under {FLOOR_PA} pA count as 0")
    print(f"    {'current':44} {'operating point':>16} {'DC sweep':>16} {'difference (%)':>15}")
    for words, point, sweep, difference in rows:
        print(f"    {words:44} {point:16.6g} {sweep:16.6g} {difference:15.4g}")

    largest = max(rows, key=lambda row: row[3])
    print(f"largest difference: {largest[0] if largest[3] else 'none above the floor'}")
    for converter in converters:
        print(f"{converter}_iref_na = {values[current_name(converter, 'ivdd', 'alow', '', '')] / 1000:.6g}")
    print(f"mismatch_pct = {largest[3]:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReadingError as error:
        sys.exit(f"static: {error}")
