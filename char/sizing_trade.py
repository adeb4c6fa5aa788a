"""Trade of MN1's size in cordial_lcmlc_x1 between the reference current and the delays of Z."""

import argparse
import hashlib
import math
import os
import re
import sys
import time
import tomllib
from bisect import bisect_right
from pathlib import Path

import ngspice_batch
from ngspice_batch import LOG_FILE

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

import convergence
import readings

SCHEMATIC = ROOT / "cells" / "cordial_lcmlc_x1.cdl"
CONFIG = ROOT / "signoff" / "cordial.toml"
CORNERS = ("tt_27C", "ss_m40C")

DECK_FILE = "sizing_trade.sp"
VARIANT_FILE = "cordial_lcmlc_x1.cdl"
NETLIST_FILE = "cordial_lcmlc_x1.spice"
WAVE_FILE = "wave.txt"

NOTE = "schematic runs without wiring parasitics"

# MN1 sizes
LENGTHS_UM = (0.60, 0.90, 1.20)
WIDTHS_UM = tuple(round(0.15 + 0.05 * step, 2) for step in range(10))

# fractional multipliers scale MN1's drive far below what a drawn device at the chosen L gives,
# which is needed to reach the swing limit; they locate the least current and are not layouts
MULTIPLIER_STEPS_PER_OCTAVE = 6
MULTIPLIER_OCTAVES = 9

# bench
PERIOD = 1e-6
EDGE = 1e-9
LOAD = 100e-15
PERIODS = 4
MAX_STEP = 0.2e-9
SWING_TIME = 400e-9
SWING_MARGIN = 0.02

# the first period lets the power-up state settle; the last is judged and must repeat the one before it
SETTLED_REL = 0.005
SETTLED_ABS = 0.05e-9

VOLTAGE_TOLERANCE = 1e-6
WAVE_COLUMNS = ["time", "v(a)", "v(z)"]
OP_NAMES = ("sizing_vdd_v", "sizing_vddl_v", "sizing_z_held_v", "sizing_iref_a", "sizing_ivddl_a",
            "sizing_ia_a", "sizing_ivss_a")
MN1_LINE = re.compile(r"(?m)^MN1 +B +AN +VSS +VSS +sg13_lv_nmos +w=(\S+)u +l=(\S+)u +m=(\S+) *$")


class TradeError(Exception):
    pass


# corners

def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_corners(path=CONFIG, names=CORNERS):
    """Return the named corners of the sign-off configuration with their process, vdd, temp and vddl."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    found = {corner.get("name"): corner for corner in config.get("corner", [])}
    corners = []
    for name in names:
        if name not in found:
            raise TradeError(f"{path} has no [[corner]] named {name}")
        corner = found[name]
        try:
            corners.append({"name": name, "process": corner["process"], "vdd": float(corner["vdd"]),
                            "temp": float(corner["temp"]), "vddl": float(corner["params"]["vddl"]),
                            "vddl_from": display(path)})
        except (KeyError, TypeError, ValueError):
            raise TradeError(f"{path}: corner {name} needs process, vdd, temp and params.vddl") from None
    return corners


# variants

def fingerprint(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def chosen_size(schematic):
    """Return MN1's (w in um, l in um, m) as the schematic draws it."""
    lines = MN1_LINE.findall(schematic)
    if len(lines) != 1:
        raise TradeError(f"{SCHEMATIC} must hold exactly one line "
                         f"'MN1 B AN VSS VSS sg13_lv_nmos w=Wu l=Lu m=M', found {len(lines)}")
    try:
        w_um, l_um, multiplier = (float(word) for word in lines[0])
    except ValueError:
        raise TradeError(f"{SCHEMATIC}: MN1 has a size that is not a number: {lines[0]}") from None
    return w_um, l_um, multiplier


def number(value):
    return f"{value:.4g}"


def variant_name(variant):
    return f"w{number(variant['w_um'])}_l{number(variant['l_um'])}_m{number(variant['m'])}"


def variants(chosen):
    """Return every MN1 size of the study, each once, with the scale that first named it."""
    w_um, l_um, multiplier = chosen
    sizes = {}

    def add(scale, width, length, count):
        sizes.setdefault((width, length, float(number(count))), scale)

    add("chosen", w_um, l_um, multiplier)
    for length in LENGTHS_UM:
        add("length", w_um, length, multiplier)
    for width in WIDTHS_UM:
        add("width", width, l_um, multiplier)
    for step in range(1, MULTIPLIER_STEPS_PER_OCTAVE * MULTIPLIER_OCTAVES + 1):
        add("multiplier", w_um, l_um, multiplier * 2 ** (-step / MULTIPLIER_STEPS_PER_OCTAVE))
    return [{"scale": scale, "w_um": width, "l_um": length, "m": count}
            for (width, length, count), scale in sizes.items()]


def variant_text(schematic, variant):
    """Return the schematic with MN1 resized and every other line as it was."""
    chosen_size(schematic)
    for name in ("w_um", "l_um"):
        if abs(round(variant[name], 2) - variant[name]) > 1e-9:
            raise TradeError(f"MN1 {name[0]} = {variant[name]:g} um is not on the 0.01 um grid of the schematic")
    line = (f"MN1 B AN VSS VSS sg13_lv_nmos w={variant['w_um']:.2f}u l={variant['l_um']:.2f}u "
            f"m={number(variant['m'])}")
    return MN1_LINE.sub(line, schematic)


def netlist_text(cdl):
    # the kit's devices are subcircuits, so the M cards become X cards, as signoff does
    return re.sub(r"(?m)^M", "XM", cdl)


# deck

def deck_text(corner, variant):
    return f"""\
* cordial_lcmlc_x1 with MN1 {variant_name(variant)} at {corner['name']}: reference current and delays
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']:g}
.option seed=1
.include {NETLIST_FILE}
.param vdd={corner['vdd']:g} vddl={corner['vddl']:g} period={PERIOD * 1e6:g}u edge={EDGE * 1e9:g}n cload={LOAD * 1e15:g}f

* A held low for the operating point
Vdd_held vdd_held 0 {{vdd}}
Vddl_held vddl_held 0 {{vddl}}
Va_held a_held 0 0
Vss_held vss_held 0 0
Xheld a_held z_held vdd_held vddl_held vss_held cordial_lcmlc_x1

* A switching at 1 MHz
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vddl}}
Va a 0 pulse(0 {{vddl}} 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
Xdut a z vdd vddl 0 cordial_lcmlc_x1
Cload z 0 {{cload}}

.control
op
let sizing_vdd_v = v(vdd_held)
let sizing_vddl_v = v(vddl_held)
let sizing_z_held_v = v(z_held)
let sizing_iref_a = -i(vdd_held)
let sizing_ivddl_a = -i(vddl_held)
let sizing_ia_a = -i(va_held)
let sizing_ivss_a = -i(vss_held)
print {' '.join(OP_NAMES)}
tran {EDGE * 1e9:g}n {PERIODS * PERIOD * 1e6:g}u 0 {MAX_STEP * 1e9:g}n
set wr_singlescale
set wr_vecnames
wrdata {WAVE_FILE} v(a) v(z)
.endc

.end
"""


def spiceinit_text():
    return ngspice_batch.spiceinit_text(TradeError)


def prepare(folder, schematic, spiceinit, corner, variant):
    folder.mkdir(parents=True, exist_ok=True)
    for name in (WAVE_FILE, LOG_FILE):
        (folder / name).unlink(missing_ok=True)
    cdl = variant_text(schematic, variant)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / VARIANT_FILE).write_text(cdl)
    (folder / NETLIST_FILE).write_text(netlist_text(cdl))
    (folder / DECK_FILE).write_text(deck_text(corner, variant))


def run_ngspice(folder):
    return ngspice_batch.run(folder, DECK_FILE, TradeError)


# ngspice output

def read_op(path):
    return readings.read_values(path, OP_NAMES, TradeError)


def read_wave(path):
    """Return {'time': [...], 'a': [...], 'z': [...]} over the whole transient, or raise TradeError."""
    if not path.is_file():
        raise TradeError(f"{path} is missing, so ngspice wrote no waveform")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise TradeError(f"{path} is empty")
    if [word.lower() for word in lines[0].split()] != WAVE_COLUMNS:
        raise TradeError(f"{path}, line 1: expected the columns {' '.join(WAVE_COLUMNS)}, found {lines[0]!r}")

    wave = {"time": [], "a": [], "z": []}
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(WAVE_COLUMNS):
            raise TradeError(f"{path}, line {line_number}: expected {len(WAVE_COLUMNS)} numbers, found {line!r}")
        try:
            moment, a, z = (float(word) for word in words)
        except ValueError:
            raise TradeError(f"{path}, line {line_number}: not a number in {line!r}") from None
        if not all(map(math.isfinite, (moment, a, z))):
            raise TradeError(f"{path}, line {line_number}: not a finite number in {line!r}")
        if wave["time"] and moment <= wave["time"][-1]:
            raise TradeError(f"{path}, line {line_number}: time {moment:g} s does not follow "
                             f"{wave['time'][-1]:g} s")
        wave["time"].append(moment)
        wave["a"].append(a)
        wave["z"].append(z)

    stop = PERIODS * PERIOD
    if len(wave["time"]) < 2 or wave["time"][0] != 0 or abs(wave["time"][-1] - stop) > 1e-12:
        ends = f"{wave['time'][0]:g} s to {wave['time'][-1]:g} s" if wave["time"] else "no points"
        raise TradeError(f"{path}: the waveform must run from 0 s to {stop:g} s, found {ends}")
    return wave


# measurements

def value_at(wave, column, moment):
    times = wave["time"]
    index = bisect_right(times, moment) - 1
    if index < 0 or index >= len(times) - 1:
        raise TradeError(f"{moment:g} s lies outside the waveform")
    fraction = (moment - times[index]) / (times[index + 1] - times[index])
    values = wave[column]
    return values[index] + fraction * (values[index + 1] - values[index])


def crossing(wave, column, level, rising, start, stop):
    """Return the first time in [start, stop) at which column crosses level in the given direction, or None."""
    times, values = wave["time"], wave[column]
    for index in range(max(bisect_right(times, start) - 1, 0), len(times) - 1):
        if times[index] >= stop:
            break
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before > level >= after):
            moment = times[index] + (level - before) / (after - before) * (times[index + 1] - times[index])
            if start <= moment < stop:
                return moment
    return None


def edge_figures(wave, vdd, vddl, edge_start, rising):
    """Delay of Z from A's crossing of VDDL/2 and the level of Z SWING_TIME after the edge starts."""
    window_end = edge_start + PERIOD / 2
    a_cross = crossing(wave, "a", vddl / 2, rising, edge_start, window_end)
    if a_cross is None:
        raise TradeError(f"A does not cross {vddl / 2:g} V between {edge_start:g} s and {window_end:g} s")
    z_cross = crossing(wave, "z", vdd / 2, rising, a_cross, window_end)
    delay = None if z_cross is None else z_cross - a_cross
    return delay, value_at(wave, "z", edge_start + SWING_TIME)


def settled(before, after):
    if before is None or after is None:
        return before is None and after is None
    return abs(after - before) <= max(SETTLED_ABS, SETTLED_REL * abs(after))


def measure(wave, vdd, vddl):
    """Judge every edge after the first period and take the delays from the last period."""
    periods = []
    for period in range(1, PERIODS):
        start = period * PERIOD
        rise_delay, z_after_rise = edge_figures(wave, vdd, vddl, start, True)
        fall_delay, z_after_fall = edge_figures(wave, vdd, vddl, start + PERIOD / 2, False)
        periods.append({"rise_delay": rise_delay, "fall_delay": fall_delay,
                        "z_after_rise": z_after_rise, "z_after_fall": z_after_fall})

    before, last = periods[-2], periods[-1]
    figures = {
        "rise_delay": last["rise_delay"],
        "fall_delay": last["fall_delay"],
        "z_after_rise": min(period["z_after_rise"] for period in periods),
        "z_after_fall": max(period["z_after_fall"] for period in periods),
        "settled": all(settled(before[name], last[name]) for name in ("rise_delay", "fall_delay")),
    }
    figures["passes"] = (figures["z_after_rise"] > (1 - SWING_MARGIN) * vdd
                         and figures["z_after_fall"] < SWING_MARGIN * vdd)

    # a full swing that does not repeat cannot be judged, so it stops the study
    if figures["passes"] and not figures["settled"]:
        raise TradeError(f"the delays of the last two periods differ (rise {before['rise_delay']:g} s and "
                         f"{last['rise_delay']:g} s, fall {before['fall_delay']:g} s and "
                         f"{last['fall_delay']:g} s), so the last period has not settled")
    if figures["passes"] and None in (figures["rise_delay"], figures["fall_delay"]):
        raise TradeError("Z swings fully but does not cross VDD/2 after A")
    return figures


def result(folder, corner, variant):
    """Return the row of one run from its log and waveform."""
    op = read_op(folder / LOG_FILE)
    currents = {name: op[name] * 1e12 for name in ("sizing_iref_a", "sizing_ivddl_a", "sizing_ia_a", "sizing_ivss_a")}
    convergence.check_sum(currents, f"{folder / LOG_FILE}, A held low", TradeError)
    for name, expected in (("sizing_vdd_v", corner["vdd"]), ("sizing_vddl_v", corner["vddl"])):
        if abs(op[name] - expected) > VOLTAGE_TOLERANCE:
            raise TradeError(f"{folder / LOG_FILE}: {name} is {op[name]:g} V, the corner asks for {expected:g} V")
    if op["sizing_z_held_v"] > SWING_MARGIN * corner["vdd"]:
        raise TradeError(f"{folder / LOG_FILE}: Z is at {op['sizing_z_held_v']:g} V with A held low")
    if op["sizing_iref_a"] <= 0:
        raise TradeError(f"{folder / LOG_FILE}: the VDD current with A held low is {op['sizing_iref_a']:g} A")

    try:
        figures = measure(read_wave(folder / WAVE_FILE), corner["vdd"], op["sizing_vddl_v"])
    except TradeError as error:
        raise TradeError(f"{folder}: {error}") from None
    return dict(variant) | {"corner": corner["name"], "vdd": corner["vdd"], "vddl": corner["vddl"],
                            "iref": op["sizing_iref_a"]} | figures


# least passing reference current

def least_passing(rows):
    """Return the passing row of least reference current, the failing row of greatest current below
    it, and every failing row at or above it (greatest current first)."""
    passing = [row for row in rows if row["passes"]]
    if not passing:
        return None, None, sorted(rows, key=lambda row: row["iref"], reverse=True)
    least = min(passing, key=lambda row: row["iref"])
    below = [row for row in rows if not row["passes"] and row["iref"] < least["iref"]]
    above = [row for row in rows if not row["passes"] and row["iref"] >= least["iref"]]
    bracket = max(below, key=lambda row: row["iref"]) if below else None
    return least, bracket, sorted(above, key=lambda row: row["iref"], reverse=True)


# study

def study(work, jobs, corners):
    schematic = SCHEMATIC.read_text()
    spiceinit = spiceinit_text()
    chosen = chosen_size(schematic)
    runs = [(corner, variant, work / corner["name"] / variant_name(variant))
            for corner in corners for variant in variants(chosen)]
    for corner, variant, folder in runs:
        prepare(folder, schematic, spiceinit, corner, variant)

    ngspice_batch.run_all(run_ngspice, [folder for _, _, folder in runs], jobs)

    rows = [result(folder, corner, variant) for corner, variant, folder in runs]
    return {"size": chosen, "sha256": fingerprint(schematic)}, rows


# reports

def nanoseconds(delay):
    return "none" if delay is None else f"{delay * 1e9:.2f}"


def write_csv(rows, path, corners, schematic):
    path.parent.mkdir(parents=True, exist_ok=True)
    levels = ", ".join(f"{corner['name']} vddl {corner['vddl']:g} V" for corner in corners)
    lines = [f"# generated by char/sizing_trade.py from cells/cordial_lcmlc_x1.cdl (sha256 {schematic['sha256']}) "
             f"with MN1 resized, {NOTE}; "
             f"{levels}; 1 MHz, 1 ns edges, 100 fF; iref is the VDD current at the operating point with A "
             f"held low; delays from VDDL/2 at A to VDD/2 at Z in the last of {PERIODS} periods; "
             f"z levels {SWING_TIME * 1e9:g} ns after every edge after the first period, the worst kept",
             "corner,vdd_v,vddl_v,scale,mn1_w_um,mn1_l_um,mn1_m,iref_na,rise_delay_ns,fall_delay_ns,"
             "z_after_rise_v,z_after_fall_v,swing"]
    for row in rows:
        lines.append(f"{row['corner']},{row['vdd']:g},{row['vddl']:g},{row['scale']},{row['w_um']:g},"
                     f"{row['l_um']:g},{number(row['m'])},{row['iref'] * 1e9:.4g},{nanoseconds(row['rise_delay'])},"
                     f"{nanoseconds(row['fall_delay'])},{row['z_after_rise']:.5f},{row['z_after_fall']:.5f},"
                     f"{'pass' if row['passes'] else 'fail'}")
    path.write_text("\n".join(lines) + "\n")


def describe(row):
    return (f"{row['iref'] * 1e9:.4g} nA from MN1 w={row['w_um']:g}u l={row['l_um']:g}u m={number(row['m'])} "
            f"({row['scale']}, fall delay {nanoseconds(row['fall_delay'])} ns, "
            f"Z {row['z_after_fall']:.4f} V {SWING_TIME * 1e9:g} ns after A falls)")


def print_report(rows, corners, schematic):
    w_um, l_um, multiplier = schematic["size"]
    print(f"cordial_lcmlc_x1 (cells/cordial_lcmlc_x1.cdl, sha256 {schematic['sha256']}), MN1 resized from "
          f"w={w_um:g}u l={l_um:g}u m={number(multiplier)}; {NOTE}")
    print(f"1 MHz, 1 ns edges, 100 fF; full swing is Z within {SWING_MARGIN:.0%} of its rail "
          f"{SWING_TIME * 1e9:g} ns after every edge after the first period")
    print("multiplier rows scale MN1's drive with a fractional m and are not drawable sizes")
    least = {}
    for corner in corners:
        selected = sorted((row for row in rows if row["corner"] == corner["name"]),
                          key=lambda row: row["iref"], reverse=True)
        least[corner["name"]] = least_passing(selected)
        found, bracket, _ = least[corner["name"]]
        print()
        print(f"{corner['name']}: {corner['process']} models, {corner['temp']:g} C, VDD {corner['vdd']:g} V, "
              f"VDDL {corner['vddl']:g} V (from {corner['vddl_from']})")
        print(f"  {'scale':10} {'w (um)':>6} {'l (um)':>6} {'m':>8} {'iref (nA)':>10} {'rise (ns)':>10} "
              f"{'fall (ns)':>10} {'Z rise (V)':>11} {'Z fall (V)':>11}  swing")
        for row in selected:
            marks = []
            if row is found:
                marks.append("least passing")
            if row is bracket:
                marks.append("first failing below")
            print(f"  {row['scale']:10} {row['w_um']:6.2f} {row['l_um']:6.2f} {number(row['m']):>8} "
                  f"{row['iref'] * 1e9:10.4g} {nanoseconds(row['rise_delay']):>10} "
                  f"{nanoseconds(row['fall_delay']):>10} {row['z_after_rise']:11.5f} {row['z_after_fall']:11.5f}  "
                  f"{'pass' if row['passes'] else 'fail'}{'  ' + ', '.join(marks) if marks else ''}")

    print()
    bracketed = True
    for corner in corners:
        found, bracket, above = least[corner["name"]]
        if found is None:
            print(f"{corner['name']}: no variant gives the full swing")
            bracketed = False
            continue
        print(f"{corner['name']}: least reference current {describe(found)}")
        if bracket is None:
            print(f"{corner['name']}: every variant passes, so the least reference current lies below the scan")
            bracketed = False
        else:
            print(f"{corner['name']}: the next lower current fails, {describe(bracket)}")
        for row in above:
            print(f"{corner['name']}: a higher current fails, {describe(row)}")
    return bracketed


def vddl_override(word):
    name, _, volts = word.partition("=")
    try:
        return name, float(volts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected CORNER=VOLTS, found {word!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing_trade")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc" / "data" / "sizing_trade.csv")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--vddl", type=vddl_override, action="append", default=[], metavar="CORNER=VOLTS",
                        help="run a corner at another VDDL than signoff/cordial.toml records")
    arguments = parser.parse_args(argv)

    corners = read_corners()
    for name, volts in arguments.vddl:
        matches = [corner for corner in corners if corner["name"] == name]
        if not matches:
            raise TradeError(f"--vddl names {name}, which is not one of {', '.join(CORNERS)}")
        matches[0] |= {"vddl": volts, "vddl_from": "--vddl"}

    start = time.monotonic()
    schematic, rows = study(arguments.work, arguments.jobs, corners)
    elapsed = time.monotonic() - start
    write_csv(rows, arguments.csv, corners, schematic)
    bracketed = print_report(rows, corners, schematic)
    print()
    print(f"{len(rows)} ngspice runs on {arguments.jobs} workers in {elapsed:.1f} s; wrote {arguments.csv}")
    if not bracketed:
        raise TradeError("the scan does not bracket the least reference current at every corner")


if __name__ == "__main__":
    try:
        main()
    except TradeError as error:
        sys.exit(f"sizing_trade: {error}")
