"""Lowest VDDL of a converter over seeded mismatch samples, on a 10 mV grid."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

from readings import finite_number
from vddl_min import GRID_STEP_MV, SWING_MARGIN

BENCH = "swing_{converter}"
LOAD = "100f"
ROWS = {"low": "swing_low_{converter}_samples", "high": "swing_high_{converter}_samples"}
WHERE = re.compile(r"^(?P<corner>\S+)(?P<conditions>(?: \w+=\S+)*) sample (?P<sample>\d+)$")
MOST_STEPS = 20
SIGNOFF = ["signoff"]


class SearchError(Exception):
    pass


def read_levels(path, converter, samples, corner, vddl):
    """{sample: (worst low level, worst high level)} of Z from the values that signoff sim wrote."""
    if not path.is_file():
        raise SearchError(f"{path} is missing, so signoff sim wrote no values")
    names = {row.format(converter=converter): level for level, row in ROWS.items()}
    levels = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise SearchError(f"{path}: the first line is not the header of signoff's values")
        for number, line in enumerate(table, start=2):
            if len(line) != 5:
                raise SearchError(f"{path}, line {number}: expected 5 columns, found {line!r}")
            row, where, word = line[:3]
            if row not in names:
                continue
            match = WHERE.match(where)
            if not match:
                raise SearchError(f"{path}, line {number}: cannot read the point {where!r}")
            conditions = dict(part.split("=", 1) for part in match["conditions"].split())
            at = f"{path}, line {number}"
            if match["corner"] != corner or conditions.get("cload") != LOAD or not math.isclose(
                    finite_number(conditions.get("vddl", ""), f"{at}: vddl", SearchError), vddl, abs_tol=1e-9):
                raise SearchError(f"{at}: the point {where!r} is not {corner} at vddl={vddl:g} and cload={LOAD}")
            value = finite_number(word, f"{at}: the level", SearchError)
            sample = int(match["sample"])
            pair = levels.setdefault(sample, {})
            if names[row] in pair:
                raise SearchError(f"{path}, line {number}: sample {sample} has a second {names[row]} level")
            pair[names[row]] = value
    if set(levels) != set(range(1, samples + 1)):
        raise SearchError(f"{path}: values for {len(levels)} samples, not for samples 1 to {samples}")
    short = sorted(sample for sample, pair in levels.items() if len(pair) != len(ROWS))
    if short:
        raise SearchError(f"{path}: sample {short[0]} lacks a level of Z")
    return {sample: (pair["low"], pair["high"]) for sample, pair in levels.items()}


def failing(levels, vdd):
    """The samples that miss full swing, in order."""
    return sorted(sample for sample, (low, high) in levels.items()
                  if not (low < SWING_MARGIN * vdd and high > (1 - SWING_MARGIN) * vdd))


def search(count_failing, start_mv):
    """The lowest grid value in mV at which count_failing gives 0 and the step below does not, and
    {mV: failing} of every value run, stepping from start_mv up while values fail or down while
    they pass."""
    counts = {start_mv: count_failing(start_mv)}
    step = GRID_STEP_MV if counts[start_mv] else -GRID_STEP_MV
    millivolts = start_mv
    for _ in range(MOST_STEPS):
        millivolts += step
        if millivolts <= 0:
            raise SearchError("every sample reaches full swing down to 0 V, which no converter does")
        counts[millivolts] = count_failing(millivolts)
        if bool(counts[millivolts]) != bool(counts[millivolts - step]):
            return (millivolts if step > 0 else millivolts - step), counts
    raise SearchError(f"no change between reached and missed in {MOST_STEPS} steps from {start_mv} mV")


def run_sim(config, corner, samples, millivolts, converter, vdd, cores):
    vddl = millivolts / 1000
    bench = BENCH.format(converter=converter)
    out = ROOT / "build" / "vddl_min_samples" / f"{converter}_{corner}"
    command = [*SIGNOFF, "sim", config, bench, "--corner", corner, "--samples", str(samples),
               "--at", f"vddl={vddl:g}", "--at", f"cload={LOAD}", "--out", str(out), "-j", str(cores)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    broken = re.search(r"(?m)^.*runs failed.*$|^SIGNOFF (ERROR|FAIL).*$", result.stdout + result.stderr)
    if broken or result.returncode not in (0, 1):
        raise SearchError(f"{' '.join(command)} did not run: {(broken[0] if broken else result.stderr.strip())[:500]}")
    values = out / "spec" / "values.csv"
    return failing(read_levels(values, converter, samples, corner, vddl), vdd)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--start", type=float, required=True, help="first VDDL in V, on the 10 mV grid")
    parser.add_argument("--converter", default="lcmlc_x1")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--cores", type=int, default=os.cpu_count(), help="cores for signoff sim")
    args = parser.parse_args(argv)
    start_mv = round(args.start * 1000)
    if abs(args.start * 1000 - start_mv) > 1e-6 or start_mv % GRID_STEP_MV:
        raise SearchError(f"--start {args.start} V is not on the {GRID_STEP_MV} mV grid")
    if args.samples < 2:
        raise SearchError("--samples must be 2 or more")

    found = {}

    def count_failing(millivolts):
        found[millivolts] = run_sim(args.config, args.corner, args.samples, millivolts, args.converter, args.vdd, args.cores)
        print(f"{millivolts / 1000:.2f} V: {len(found[millivolts])} of {args.samples} samples miss full swing"
              + (f" (samples {' '.join(map(str, found[millivolts]))})" if found[millivolts] else ""), flush=True)
        return len(found[millivolts])

    lowest, _ = search(count_failing, start_mv)
    print(f"lowest VDDL over {args.samples} samples at {args.corner}: {lowest / 1000:.2f} V")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        sys.exit(f"vddl_min_samples: {error}")
