"""Characterise one CORDIAL converter in ngspice: delays, slews, energies, input capacitance and leakage."""

import argparse
import json
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import ngspice_batch
from ngspice_batch import LOG_FILE

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

import convergence
import readings

CONFIG = ROOT / "signoff" / "cordial.toml"
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "char"

# the decks connect the converter by position
PORTS = ("A", "Z", "VDD", "VDDL", "VSS")

DECK_FILE = "run.sp"
WAVE_FILE = "wave.txt"

# table indices
SLEWS_NS = (1, 3, 10, 30, 100, 300, 1000)
LOADS_FF = (0, 5, 10, 20, 40, 70, 100)

# thresholds of the Liberty, as shares of the swing
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
DELAY_LEVEL = 0.5

# Each run repeats the set-up of signoff's arcs check, because the inner nodes settle slowly at low
# VDDL and the figures depend on where a run starts. A run starts at the operating point of the old
# input level, A crosses its middle a fiftieth of the settling step plus one ramp later, and the run
# ends one settling step after the ramp. The settling step is the cell's step_ns, or four delays and
# five slews at the first slew where that is longer.
LEAD_SHARE = 0.02
STEP_POINTS = 20
STEP_DELAYS = 4
STEP_SLEWS = 5
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# signoff's nominal load of 2 fF sets the current tolerance and the quick edge of the capacitance runs
NOMINAL_LOAD = 2e-15
QUICK_SHARE = 1 / 200
QUICK_LEAST = 50e-12

# the settling step depends on the delays measured with it, so the first slew is run again until
# the step repeats within this share
STEP_ROUNDS = 4
STEP_REPEATS = 1e-3

# limits on a run
END_SHARE = 0.9999
CROSSING_SHARE = 1e-3
HELD_SHARE = 0.1

WAVE_COLUMNS = ["time", "v(a)", "v(z)", "i(va)", "i(vvdd)", "i(vvddl)"]
HELD_NAMES = ("held_vdd_a", "held_vddl_a", "held_a_a", "held_vss_a", "held_z_v")

RESULT_KEYS = {"cell", "corner", "process", "vdd", "vddl", "temp", "slews_ns", "loads_ff",
               "cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns",
               "rise_power_fj", "fall_power_fj", "rise_capacitance_ff", "fall_capacitance_ff",
               "leakage_pw", "runs"}
TABLE_UNITS = {"cell_rise": "ns", "cell_fall": "ns", "rise_transition": "ns", "fall_transition": "ns",
               "rise_power": "fj", "fall_power": "fj"}
STATES = ("A", "!A")


class CharacterisationError(Exception):
    pass


# corners

def read_corner_list(path, names=None):
    """Return the corners of the sign-off configuration, all or those named."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{path}: {error}") from error

    corners = []
    for entry in config.get("corner", []):
        try:
            corner = {"name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                      "temp": float(entry["temp"]), "vddl": float(entry["params"]["vddl"])}
        except (KeyError, TypeError, ValueError):
            raise CharacterisationError(f"{path}: each corner needs name, process, vdd, temp and params.vddl") from None
        corners.append(corner)
    if names:
        known = {corner["name"] for corner in corners}
        if unknown := [name for name in names if name not in known]:
            raise CharacterisationError(f"{path} has no corner {', '.join(unknown)}")
        corners = [corner for corner in corners if corner["name"] in names]
    if not corners:
        raise CharacterisationError(f"{path}: no [[corner]] table")
    return corners, config


def read_corners(path, cell, names=None):
    """Return the corners of the sign-off configuration and the converter's settling step in s."""
    corners, config = read_corner_list(path, names)
    entries = [entry for entry in config.get("cell", []) if isinstance(entry, dict) and entry.get("name") == cell]
    if len(entries) != 1:
        raise CharacterisationError(f"{path}: {len(entries)} [[cell]] tables name {cell}, not one")
    step_ns = entries[0].get("step_ns")
    if isinstance(step_ns, bool) or not isinstance(step_ns, (int, float)) or not step_ns > 0:
        raise CharacterisationError(f"{path}: [[cell]] {cell} needs a positive step_ns")
    return corners, step_ns * 1e-9


# netlist

def check_ports(netlist, cell):
    """Raise unless the netlist defines cell once, with its ports in the order of PORTS."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{netlist}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = [words[2:] for words in (line.split() for line in text.splitlines())
             if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower()]
    if len(found) != 1:
        raise CharacterisationError(f"{netlist} defines {cell} {len(found)} times, not once")
    ports = [word.upper() for word in found[0] if "=" not in word]
    if ports != list(PORTS):
        raise CharacterisationError(f"{netlist}: {cell} has the ports {' '.join(found[0])}, "
                                    f"the decks connect {' '.join(PORTS)}")


# settling step and edge timing

def ramp_of(slew):
    """A straight ramp from rail to rail that takes slew between the Liberty's slew thresholds."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def settling_step(least, weights):
    """The longest of least and every edge's weight (4 delays and 5 slews at one load)."""
    return max([least, *weights])


def step_weight(delay, transition):
    return STEP_DELAYS * delay + STEP_SLEWS * transition


def interpolate(points, load):
    """Value at load from {load: value}, straight between the two loads about it, as Liberty reads a table."""
    loads = sorted(points)
    low = max(min(sum(at <= load for at in loads) - 1, len(loads) - 2), 0)
    left, right = loads[low], loads[low + 1]
    return points[left] + (points[right] - points[left]) * (load - left) / (right - left)


def edge_timing(slew, step):
    ramp = ramp_of(slew)
    lead = LEAD_SHARE * step
    cross = lead + ramp
    end = cross + ramp + step
    return {"ramp": ramp, "lead": lead, "cross": cross, "end": end, "longest": (end - lead) / STEP_POINTS}


def abstol(light_step, vdd):
    return NOMINAL_LOAD * vdd / light_step / 1000


def quick_slew(light_step):
    return max(QUICK_LEAST, light_step * QUICK_SHARE)


# decks

def spiceinit_text():
    return ngspice_batch.spiceinit_text(CharacterisationError)


def header(cell, corner, netlist, title):
    return (f"* {cell} at {corner['name']}: {title}\n"
            f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".temp {corner['temp']:g}\n"
            ".option seed=1\n"
            f'.include "{netlist}"\n'
            f"Xdut {' '.join(port.lower() for port in PORTS)} {cell}\n"
            f"Vvdd vdd 0 {corner['vdd']:.9g}\n"
            f"Vvddl vddl 0 {corner['vddl']:.9g}\n"
            "Vvss vss 0 0\n")


def edge_points(run, corner):
    timing = edge_timing(run["slew"], run["step"])
    old, new = (0, corner["vddl"]) if run["edge"] == "rise" else (corner["vddl"], 0)
    start = round(timing["cross"] - timing["ramp"] / 2, 16)
    stop = round(timing["cross"] + timing["ramp"] / 2, 16)
    return [(0, old), (start, old), (stop, new), (1000, new)]


def edge_deck(cell, run, corner, netlist):
    timing = edge_timing(run["slew"], run["step"])
    points = " ".join(f"{moment:.12g} {volts:.9g}" for moment, volts in edge_points(run, corner))
    probes = " ".join(WAVE_COLUMNS[1:])
    title = (f"A {'rising' if run['edge'] == 'rise' else 'falling'}, slew {run['slew'] * 1e9:g} ns, "
             f"load {run['load'] * 1e15:g} fF")
    return (header(cell, corner, netlist, title)
            + f"Va a 0 pwl({points})\n"
            + f"Cload z 0 {run['load']:.9g}\n"
            + f".option {OPTIONS} abstol={run['abstol']:.3g}\n"
            + ".control\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + f"save {probes}\n"
            + f"tran {timing['longest'] / 10:.6g} {timing['end']:.12g} "
            + f"{max(0, timing['lead'] - timing['longest']):.12g} {timing['longest']:.6g}\n"
            + f"wrdata {WAVE_FILE} {probes}\n"
            + ".endc\n"
            + ".end\n")


def held_deck(cell, run, corner, netlist):
    level = corner["vddl"] if run["state"] == "A" else 0
    return (header(cell, corner, netlist, f"A held at {level:g} V")
            + f"Va a 0 {level:.9g}\n"
            + ".control\n"
            + "op\n"
            + "let held_vdd_a = -i(vvdd)\n"
            + "let held_vddl_a = -i(vvddl)\n"
            + "let held_a_a = -i(va)\n"
            + "let held_vss_a = -i(vvss)\n"
            + "let held_z_v = v(z)\n"
            + f"print {' '.join(HELD_NAMES)}\n"
            + ".endc\n"
            + ".end\n")


def run_name(run):
    if run["kind"] == "held":
        return f"held_{'high' if run['state'] == 'A' else 'low'}"
    return f"{run['kind']}_{run['edge']}_s{run['slew'] * 1e9:g}_c{run['load'] * 1e15:g}"


# ngspice

def run_ngspice(folder):
    ngspice_batch.run(folder, DECK_FILE, CharacterisationError)


# ngspice output

def read_wave(path, end):
    """Return {column: [values]} of a transient that runs from 0 s to end, or raise CharacterisationError."""
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing, so ngspice wrote no waveform")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or [word.lower() for word in lines[0].split()] != WAVE_COLUMNS:
        found = lines[0] if lines else "nothing"
        raise CharacterisationError(f"{path}, line 1: expected the columns {' '.join(WAVE_COLUMNS)}, found {found!r}")

    wave = {column: [] for column in WAVE_COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(WAVE_COLUMNS):
            raise CharacterisationError(f"{path}, line {number}: expected {len(WAVE_COLUMNS)} numbers, found {line!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacterisationError(f"{path}, line {number}: not a number in {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise CharacterisationError(f"{path}, line {number}: not a finite number in {line!r}")
        if wave["time"] and values[0] <= wave["time"][-1]:
            raise CharacterisationError(f"{path}, line {number}: time {values[0]:g} s does not follow "
                                        f"{wave['time'][-1]:g} s")
        for column, value in zip(WAVE_COLUMNS, values):
            wave[column].append(value)

    times = wave["time"]
    if len(times) < 2 or times[0] != 0 or times[-1] < end * END_SHARE:
        ends = f"{times[0]:g} s to {times[-1]:g} s" if times else "no points"
        raise CharacterisationError(f"{path}: the waveform must run from 0 s to {end:g} s, found {ends}")
    return wave


def read_values(path, names):
    return readings.read_values(path, names, CharacterisationError)


# measurements

def crossings(times, values, level, rising):
    """Times at which values pass level in the given direction, interpolated straight between points."""
    found = []
    for index in range(len(times) - 1):
        before, after = values[index] - level, values[index + 1] - level
        if not rising:
            before, after = -before, -after
        if before < 0 <= after:
            found.append(times[index] + (times[index + 1] - times[index]) * before / (before - after))
    return found


def one_crossing(wave, column, level, rising, name):
    """The single time at which column passes level in the edge's direction, with no pass back."""
    onward = crossings(wave["time"], wave[column], level, rising)
    back = crossings(wave["time"], wave[column], level, not rising)
    if len(onward) != 1 or back:
        raise CharacterisationError(f"{name} passes {level:.6g} V {len(onward)} times "
                                    f"{'up' if rising else 'down'} and {len(back)} times back")
    return onward[0]


def charge(times, amperes):
    """Charge that a source delivered over the run, less its current at the end (the standing current)."""
    standing = amperes[-1]
    return sum((amperes[index] + amperes[index + 1] - 2 * standing) / 2 * (times[index + 1] - times[index])
               for index in range(len(times) - 1))


def delivered(wave, column):
    # ngspice gives a source's current into its positive node, so the current it delivers is the negative
    return [-value for value in wave[column]]


def edge_figures(wave, run, corner):
    """Delay from A at half VDDL to Z at half VDD, Z's slew, internal energy and the charge through A."""
    timing = edge_timing(run["slew"], run["step"])
    rising = run["edge"] == "rise"
    vdd, vddl = corner["vdd"], corner["vddl"]

    a_cross = one_crossing(wave, "v(a)", DELAY_LEVEL * vddl, rising, "A")
    if abs(a_cross - timing["cross"]) > CROSSING_SHARE * timing["ramp"]:
        raise CharacterisationError(f"A passes half its swing at {a_cross:.6g} s, the deck puts it at "
                                    f"{timing['cross']:.6g} s")
    lower, middle, upper = (one_crossing(wave, "v(z)", share * vdd, rising, "Z")
                            for share in (SLEW_LOWER, DELAY_LEVEL, SLEW_UPPER))

    times = wave["time"]
    energy = vdd * charge(times, delivered(wave, "i(vvdd)")) + vddl * charge(times, delivered(wave, "i(vvddl)"))
    # the load's own energy comes from VDD as Z rises
    if rising:
        energy -= run["load"] * vdd ** 2
    return {"delay": middle - timing["cross"], "transition": abs(upper - lower), "energy": energy,
            "input_charge": charge(times, delivered(wave, "i(va)"))}


def held_figures(values, run, corner):
    """Leakage power from both supplies with A held, once Z is seen to hold its level."""
    vdd = corner["vdd"]
    currents = {terminal: values[f"held_{terminal}_a"] * 1e12 for terminal in ("vdd", "vddl", "a", "vss")}
    convergence.check_sum(currents, f"A held with {run['state']}", CharacterisationError)
    z = values["held_z_v"]
    if run["state"] == "A" and z < (1 - HELD_SHARE) * vdd or run["state"] == "!A" and z > HELD_SHARE * vdd:
        raise CharacterisationError(f"Z is at {z:.6g} V at the operating point with {run['state']}, "
                                    f"not within {HELD_SHARE:.0%} of its rail")
    power = vdd * values["held_vdd_a"] + corner["vddl"] * values["held_vddl_a"]
    if power <= 0:
        raise CharacterisationError(f"the leakage power with {run['state']} is {power:.6g} W, not positive")
    return {"leakage": power}


def capacitance(input_charge, vddl):
    return abs(input_charge) / vddl


def pin_capacitance(rise, fall):
    """The greater of the two, so that a driver is never timed against less than A takes."""
    return max(rise, fall)


# runs

def measure(folder, run, corner):
    try:
        if run["kind"] == "held":
            return held_figures(read_values(folder / LOG_FILE, HELD_NAMES), run, corner)
        wave = read_wave(folder / WAVE_FILE, edge_timing(run["slew"], run["step"])["end"])
        return edge_figures(wave, run, corner)
    except CharacterisationError as error:
        raise CharacterisationError(f"{folder}: {error}") from None


def prepare(folder, cell, run, corner, netlist, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    for name in (WAVE_FILE, LOG_FILE):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    deck = (held_deck if run["kind"] == "held" else edge_deck)(cell, run, corner, netlist)
    (folder / DECK_FILE).write_text(deck)


class Pool:
    """Runs each batch of ngspice runs on as many workers as asked, and counts them."""

    def __init__(self, work, cell, corner, netlist, jobs):
        self.work, self.cell, self.corner, self.netlist, self.jobs = work, cell, corner, netlist, jobs
        self.spiceinit = spiceinit_text()
        self.runs = 0

    def batch(self, runs):
        folders = [self.work / self.cell / self.corner["name"] / run_name(run) for run in runs]
        for folder, run in zip(folders, runs):
            prepare(folder, self.cell, run, self.corner, self.netlist, self.spiceinit)

        ngspice_batch.run_all(run_ngspice, folders, self.jobs)
        self.runs += len(runs)
        return [measure(folder, run, self.corner) for folder, run in zip(folders, runs)]


def edge_run(kind, edge, slew, load, step, light_step, vdd):
    return {"kind": kind, "edge": edge, "slew": slew, "load": load, "step": step,
            "abstol": abstol(light_step, vdd)}


def steps_from(first, least):
    """The settling step at each load and at the nominal load, from the runs at the first slew."""
    steps = {}
    for load in LOADS_FF:
        weights = [step_weight(first[edge, load]["delay"], first[edge, load]["transition"]) for edge in ("rise", "fall")]
        steps[load] = settling_step(least, weights)
    light = settling_step(least, [interpolate({load: step_weight(first[edge, load]["delay"],
                                                                  first[edge, load]["transition"])
                                               for load in LOADS_FF}, NOMINAL_LOAD * 1e15)
                                  for edge in ("rise", "fall")])
    return steps, light


def repeats(old, new):
    return abs(new - old) <= STEP_REPEATS * old


def characterise_corner(cell, corner, netlist, work, jobs, least):
    pool = Pool(work, cell, corner, netlist, jobs)
    vdd, first_slew = corner["vdd"], SLEWS_NS[0] * 1e-9
    steps, light = {load: least for load in LOADS_FF}, least

    for _ in range(STEP_ROUNDS):
        keys = [(edge, load) for load in LOADS_FF for edge in ("rise", "fall")]
        runs = [edge_run("edge", edge, first_slew, load * 1e-15, steps[load], light, vdd) for edge, load in keys]
        first = dict(zip(keys, pool.batch(runs)))
        new_steps, new_light = steps_from(first, least)
        settled = repeats(light, new_light) and all(repeats(steps[load], new_steps[load]) for load in LOADS_FF)
        if settled:
            break
        steps, light = new_steps, new_light
    else:
        raise CharacterisationError(f"{cell} at {corner['name']}: the settling step still moves after "
                                    f"{STEP_ROUNDS} rounds")

    keys = [(edge, slew, load) for slew in SLEWS_NS[1:] for load in LOADS_FF for edge in ("rise", "fall")]
    runs = [edge_run("edge", edge, slew * 1e-9, load * 1e-15, steps[load], light, vdd) for edge, slew, load in keys]
    runs += [edge_run("input", edge, quick_slew(light), LOADS_FF[0] * 1e-15, steps[LOADS_FF[0]], light, vdd)
             for edge in ("rise", "fall")]
    runs += [{"kind": "held", "state": state} for state in STATES]
    found = pool.batch(runs)

    grid = {(edge, SLEWS_NS[0], load): first[edge, load] for edge, load in first}
    grid |= dict(zip(keys, found))
    inputs = dict(zip(("rise", "fall"), found[len(keys):len(keys) + 2]))
    held = dict(zip(STATES, found[len(keys) + 2:]))
    return assemble(cell, corner, grid, inputs, held, pool.runs)


def assemble(cell, corner, grid, inputs, held, runs):
    def table(edge, figure, scale):
        return [[grid[edge, slew, load][figure] * scale for load in LOADS_FF] for slew in SLEWS_NS]

    return {
        "cell": cell,
        "corner": corner["name"],
        "process": corner["process"],
        "vdd": corner["vdd"],
        "vddl": corner["vddl"],
        "temp": corner["temp"],
        "slews_ns": list(SLEWS_NS),
        "loads_ff": list(LOADS_FF),
        "cell_rise_ns": table("rise", "delay", 1e9),
        "cell_fall_ns": table("fall", "delay", 1e9),
        "rise_transition_ns": table("rise", "transition", 1e9),
        "fall_transition_ns": table("fall", "transition", 1e9),
        "rise_power_fj": table("rise", "energy", 1e15),
        "fall_power_fj": table("fall", "energy", 1e15),
        "rise_capacitance_ff": capacitance(inputs["rise"]["input_charge"], corner["vddl"]) * 1e15,
        "fall_capacitance_ff": capacitance(inputs["fall"]["input_charge"], corner["vddl"]) * 1e15,
        "leakage_pw": {state: held[state]["leakage"] * 1e12 for state in STATES},
        "runs": runs,
    }


# results

def results_path(folder, cell, corner_name):
    return Path(folder) / f"{cell}_{corner_name}.json"


def _number(value, where, positive=False, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise CharacterisationError(f"{where} is {value!r}, not positive")
    if least is not None and value < least:
        raise CharacterisationError(f"{where} is {value!r}, below {least}")
    return float(value)


def _index(value, where, positive):
    if not isinstance(value, list) or len(value) < 2:
        raise CharacterisationError(f"{where} is not a list of two or more numbers")
    numbers = [_number(item, f"{where}[{at}]", positive=positive, least=0) for at, item in enumerate(value)]
    if any(after <= before for before, after in zip(numbers, numbers[1:])):
        raise CharacterisationError(f"{where} does not rise: {numbers}")
    return numbers


def read_results_header(path, corner, cell, keys):
    """Return one corner's results file as a dict, checked to hold cell at that corner."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing, so {cell} has not been characterised at {corner['name']}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if not isinstance(data, dict) or set(data) != keys:
        found = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise CharacterisationError(f"{path}: expected the keys {sorted(keys)}, found {found}")

    if data["cell"] != cell or data["corner"] != corner["name"] or data["process"] != corner["process"]:
        raise CharacterisationError(f"{path}: holds {data['cell']} at {data['corner']} ({data['process']}), "
                                    f"not {cell} at {corner['name']} ({corner['process']})")
    for name in ("vdd", "vddl", "temp"):
        value = _number(data[name], f"{path}: {name}")
        if abs(value - corner[name]) > 1e-9:
            raise CharacterisationError(f"{path}: characterised at {name} {value:g}, the corner has {corner[name]:g}")
    return data


def read_results(path, cell, corner):
    """Return the characterisation data of cell at one corner, checked against both, or raise CharacterisationError."""
    data = read_results_header(path, corner, cell, RESULT_KEYS)

    result = {"slews_ns": _index(data["slews_ns"], f"{path}: slews_ns", True),
              "loads_ff": _index(data["loads_ff"], f"{path}: loads_ff", False)}
    rows, columns = len(result["slews_ns"]), len(result["loads_ff"])
    for table, unit in TABLE_UNITS.items():
        key = f"{table}_{unit}"
        values = data[key]
        if not isinstance(values, list) or len(values) != rows or any(
                not isinstance(row, list) or len(row) != columns for row in values):
            raise CharacterisationError(f"{path}: {key} is not a table of {rows} by {columns}")
        # energies may be negative, because the standing current after the edge is taken off the whole run
        positive = unit == "ns"
        result[key] = [[_number(value, f"{path}: {key}[{row}][{column}]", positive=positive)
                        for column, value in enumerate(line)] for row, line in enumerate(values)]

    for key in ("rise_capacitance_ff", "fall_capacitance_ff"):
        result[key] = _number(data[key], f"{path}: {key}", positive=True)
    leakage = data["leakage_pw"]
    if not isinstance(leakage, dict) or set(leakage) != set(STATES):
        raise CharacterisationError(f"{path}: leakage_pw must give the states {', '.join(STATES)}")
    result["leakage_pw"] = {state: _number(leakage[state], f"{path}: leakage_pw {state}", positive=True)
                            for state in STATES}
    return result


def write_results(results, folder):
    for data in results:
        path = results_path(folder, data["cell"], data["corner"])
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, help="the converter, with a [[cell]] table in the configuration")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--netlist", type=Path, help="its extracted netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--work", type=Path, default=WORK, help="run folders and the results of each corner")
    parser.add_argument("--corner", action="append", help="only this corner (default: every corner)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    cell = arguments.cell
    corners, least = read_corners(arguments.config, cell, arguments.corner)
    netlist = (arguments.netlist or EXTRACTED / f"{cell}.spice").resolve()
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist} is missing; make extract writes it")
    check_ports(netlist, cell)

    # old results go first, so that a failure leaves none to be mistaken for these
    for corner in corners:
        results_path(arguments.work, cell, corner["name"]).unlink(missing_ok=True)

    results, start = [], time.monotonic()
    for corner in corners:
        began = time.monotonic()
        results.append(characterise_corner(cell, corner, netlist, arguments.work, arguments.jobs, least))
        print(f"{cell} at {corner['name']}: {results[-1]['runs']} ngspice runs in {time.monotonic() - began:.1f} s")
    print(f"{cell}: {sum(data['runs'] for data in results)} ngspice runs on {arguments.jobs} workers in "
          f"{time.monotonic() - start:.1f} s")
    write_results(results, arguments.work)


if __name__ == "__main__":
    try:
        main()
    except CharacterisationError as error:
        sys.exit(f"characterise: {error}")
