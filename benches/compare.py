"""Delay, energy per transition and static power of the converters and sg13g2_buf_1 from what
benches/compare.sp printed."""

import os
import sys
from pathlib import Path

from convergence import check_log_file, check_sum
from readings import ReadingError, read_values

LOG_FILE = "run.log"
# the supplies of each cell, and the supply that A swings to
CELLS = {
    "lcmlc_x1": (["vdd", "vddl"], "vddl"),
    "lcmlc_x4": (["vdd", "vddl"], "vddl"),
    "cmlc_x1": (["vdd", "vddl"], "vddl"),
    "buf_1": (["vdd"], "vdd"),
}
STATES = ["alow", "ahigh"]
PERIODS = ["third", "last"]
SETTLED_PCT = 1.0
LEVEL_TOLERANCE_V = 1e-6


def reading_names(cell):
    supplies, _ = CELLS[cell]
    names = [f"{cell}_rise", f"{cell}_fall", f"{cell}_a_high_v"]
    for supply in supplies:
        names.append(f"{cell}_{supply}_v")
        names += [f"{cell}_i{supply}_{state}_pa" for state in STATES]
        names += [f"{cell}_q{supply}_{period}" for period in PERIODS]
    names += [f"{cell}_i{terminal}_{state}_pa" for terminal in ("a", "vss") for state in STATES]
    return names


def check_sums(values, cell):
    """The operating point of each state must draw currents that sum to zero over the cell's terminals."""
    supplies, _ = CELLS[cell]
    for state in STATES:
        currents = {terminal: values[f"{cell}_i{terminal}_{state}_pa"] for terminal in supplies + ["a", "vss"]}
        check_sum(currents, f"{cell}, {state}")


def static_nw(values, cell, state):
    """Supply power at the operating point with A held, from currents in pA."""
    supplies, _ = CELLS[cell]
    return sum(values[f"{cell}_i{supply}_{state}_pa"] * values[f"{cell}_{supply}_v"] * 1e-3
               for supply in supplies)


def period_energy_fj(values, cell, period):
    supplies, _ = CELLS[cell]
    return sum(values[f"{cell}_q{supply}_{period}"] * values[f"{cell}_{supply}_v"] * 1e15
               for supply in supplies)


def settled_energy_fj(values, cell):
    """Energy from the supplies over the fourth period, once it matches the third."""
    third, last = (period_energy_fj(values, cell, period) for period in PERIODS)
    if abs(third - last) > SETTLED_PCT / 100 * abs(last):
        raise ReadingError(f"{cell} has not settled: {third:.6g} fJ in the third period "
                           f"and {last:.6g} fJ in the fourth")
    return last


def figures(values, cell):
    """Return the cell's figures in printing order, or raise ReadingError."""
    _, a_supply = CELLS[cell]
    a_high = values[f"{cell}_a_high_v"]
    if abs(a_high - values[f"{cell}_{a_supply}_v"]) > LEVEL_TOLERANCE_V:
        raise ReadingError(f"{cell}: A was held at {a_high:.6g} V for the A-high operating point, "
                           f"not at {a_supply.upper()}")

    rise_ns, fall_ns = (values[f"{cell}_{edge}"] * 1e9 for edge in ("rise", "fall"))
    if rise_ns <= 0 or fall_ns <= 0:
        raise ReadingError(f"{cell}: Z crosses before A "
                           f"({rise_ns:.6g} ns rising, {fall_ns:.6g} ns falling)")

    alow, ahigh = (static_nw(values, cell, state) for state in STATES)
    # half a period of static power in each state; nW times us is fJ
    static_fj = values["period_us"] / 2 * (alow + ahigh)
    return {
        f"{cell}_delay_rise_ns": rise_ns,
        f"{cell}_delay_fall_ns": fall_ns,
        f"{cell}_energy_fj": (settled_energy_fj(values, cell) - static_fj) / 2,
        f"{cell}_static_alow_nw": alow,
        f"{cell}_static_ahigh_nw": ahigh,
    }


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ReadingError("SIGNOFF_DIR must be set, as signoff sets it for a post script")
    names = ["period_us"] + [name for cell in CELLS for name in reading_names(cell)]
    log = Path(os.environ["SIGNOFF_DIR"]) / LOG_FILE
    check_log_file(log)
    values = read_values(log, names)
    for cell in CELLS:
        check_sums(values, cell)
    if values["period_us"] <= 0:
        raise ReadingError(f"the period is {values['period_us']:.6g} us")
    results = {cell: figures(values, cell) for cell in CELLS}

    print("energy over the fourth period, static power included: "
          + ", ".join(f"{cell} {settled_energy_fj(values, cell):.6g} fJ" for cell in CELLS))
    for found in results.values():
        for name, value in found.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ReadingError as error:
        sys.exit(f"compare: {error}")
