"""Static currents of the converters named on the command line, settled by a long transient from two starts.

A net with no DC path, such as a gate left open, has no operating point that ngspice can be
trusted to find. Its state is set by leakage and gate tunnelling currents of well under 1 pA, so
every internal net is started once at VSS and once at VDD and left to settle. The two ends must
agree. Run by signoff as a command bench, once for each corner, with the short names of the
converters (lcmlc_x1 for cordial_lcmlc_x1)."""

import os
import sys
from pathlib import Path

from convergence import check_log, check_sum
from readings import ReadingError, read_values

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "char"))

import ngspice_batch

PORTS = ("A", "Z", "VDD", "VDDL", "VSS")
TERMINALS = ("vdd", "vddl", "a", "vss")
SPAN_V = 0.20

# VDDL and A of each state, in shares of (vddl, span)
STATES = {
    "alow": ((1, 0), (0, 0)),
    "ahigh": ((1, 0), (1, 0)),
    "alow_top": ((1, 1), (0, 0)),
    "ahigh_top": ((1, 1), (1, 1)),
    "absent": ((0, 0), (0, 0)),
}

# at ss and -40 C the open cascode gates of the planted fault still differ by 11% after 0.1 s
STOP_S = 1.0
STEPS = 1000
# ngspice's first step is a tenth of tstep or less. With tstep at 1 ms that step failed from the
# starts of the open-cascode fault at other sizes and the run stopped at the initial timepoint
# ("Timestep too small"), so tstep is 1 ns and tmax keeps the largest step at STOP_S / STEPS.
FIRST_STEP_S = 1e-9
# currents are averaged over the second half, where the displacement currents have died away
AVERAGE_FROM = 0.5

AGREE_PCT = 1.0
FLOOR_PA = 0.1
Z_AGREE_V = 1e-3

# a transient point converges to ngspice's abstol and reltol, not to the tolerance of an operating point
SUM_FLOOR_PA = 1.0
SUM_SHARE = 1e-3

DECK_FILE = "settled.sp"


class SettledError(ReadingError):
    pass


def cell_name(converter):
    return f"cordial_{converter}"


def internal_nets(text, cell):
    """Every net of the cell's subcircuit that is not a port, from a SPICE netlist."""
    nets = None
    ports = ()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0] == "+":
            if words and words[0] == "+" and nets is not None:
                raise SettledError(f"line {number}: continued lines are not read")
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = tuple(word.upper() for word in words[2:])
            if ports != PORTS:
                raise SettledError(f"line {number}: {cell} has the ports {' '.join(words[2:])}, "
                                   f"not {' '.join(PORTS)}")
            nets = []
        elif nets is None:
            continue
        elif head.startswith(".ends"):
            return sorted(set(nets) - {port.lower() for port in ports} - {"0"})
        elif head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            count = 4 if head[0] == "m" else len(nodes)
            if len(nodes) < count or count < 2:
                raise SettledError(f"line {number}: cannot read the nodes of {words[0]}")
            nets += [node.lower() for node in nodes[:count]]
        elif head[0] in "crdb":
            if len(words) < 4:
                raise SettledError(f"line {number}: cannot read the nodes of {words[0]}")
            nets += [node.lower() for node in words[1:3]]
        else:
            raise SettledError(f"line {number}: {words[0]} is no element that this bench reads")
    raise SettledError(f"no .subckt {cell} ... .ends")


def state_levels(state, vddl):
    (vddl_share, vddl_span), (a_share, a_span) = STATES[state]
    return vddl_share * vddl + vddl_span * SPAN_V, a_share * vddl + a_span * SPAN_V


def value_names(converter, state):
    names = [f"{converter}_i{terminal}_{state}_pa" for terminal in TERMINALS]
    return names + [f"{converter}_z_{state}_v"]


def deck(converter, header, netlist, nets, vdd, vddl, start):
    lines = [f"* {cell_name(converter)} settled from every internal net at {start:g} V",
             f'.include "{header}"', f'.include "{netlist}"']
    for state in STATES:
        supply, a = state_levels(state, vddl)
        lines += [f"Vvdd_{state} vdd_{state} 0 {vdd:.9g}",
                  f"Vvddl_{state} vddl_{state} 0 {supply:.9g}",
                  f"Va_{state} a_{state} 0 {a:.9g}",
                  f"Vvss_{state} vss_{state} 0 0",
                  f"X{state} a_{state} z_{state} vdd_{state} vddl_{state} vss_{state} {cell_name(converter)}",
                  ".ic " + " ".join([f"v(z_{state})={start:g}"] + [f"v(x{state}.{net})={start:g}" for net in nets])]
    # trapezoidal integration stopped some runs part way with "Timestep too small" and let the
    # starts of the fault-free cell at other sizes differ by up to 0.4%, so the run integrates by
    # Gear's method
    lines += [".options method=gear", ".control",
              f"tran {FIRST_STEP_S:.6g} {STOP_S:.6g} 0 {STOP_S / STEPS:.6g}"]
    begin = f"{STOP_S * AVERAGE_FROM:.6g}"
    for state in STATES:
        for terminal in TERMINALS:
            lines += [f"meas tran mean_{terminal}_{state} avg i(v{terminal}_{state}) from={begin} to={STOP_S:.6g}",
                      f"let {converter}_i{terminal}_{state}_pa = -mean_{terminal}_{state} * 1e12"]
        lines += [f"meas tran {converter}_z_{state}_v avg v(z_{state}) from={begin} to={STOP_S:.6g}",
                  "print " + " ".join(value_names(converter, state)[:len(TERMINALS)])]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def difference_pct(first, second):
    """Difference of two currents in percent of the larger, 0 under FLOOR_PA."""
    difference = abs(first - second)
    if difference < FLOOR_PA:
        return 0.0
    return difference / max(abs(first), abs(second)) * 100


def settle(converter, starts, vdd, vddl):
    """starts maps each start to its values; return the figures of the settled state and the widest
    difference between the starts as (percent, words), or raise."""
    if len(starts) != 2:
        raise SettledError(f"{converter}: {len(starts)} starts were run, not 2")
    (low_start, low), (high_start, high) = starts.items()
    figures = {}
    spread = (0.0, "none above the floor")
    for state in STATES:
        for values, start in ((low, low_start), (high, high_start)):
            currents = {terminal: values[f"{converter}_i{terminal}_{state}_pa"] for terminal in TERMINALS}
            check_sum(currents, f"{converter}, {state}, started at {start}", SettledError, SUM_FLOOR_PA, SUM_SHARE)

        for terminal in TERMINALS:
            name = f"{converter}_i{terminal}_{state}_pa"
            difference = difference_pct(low[name], high[name])
            if difference > AGREE_PCT:
                raise SettledError(f"{converter}, {state}: the {terminal.upper()} current settles at {low[name]:.6g} pA "
                                   f"from {low_start} and at {high[name]:.6g} pA from {high_start}, {difference:.3g}% "
                                   f"apart, more than {AGREE_PCT:g}%")
            if difference > spread[0]:
                spread = (difference, f"{converter}, {terminal.upper()}, {state}")
            figures[name] = (low[name] + high[name]) / 2

        name = f"{converter}_z_{state}_v"
        if abs(low[name] - high[name]) > Z_AGREE_V:
            raise SettledError(f"{converter}, {state}: Z settles at {low[name]:.6g} V from {low_start} and at "
                               f"{high[name]:.6g} V from {high_start}, more than {Z_AGREE_V * 1000:g} mV apart")
        figures[name] = (low[name] + high[name]) / 2

    for state in STATES:
        supply, _ = state_levels(state, vddl)
        power = (vdd * figures[f"{converter}_ivdd_{state}_pa"]
                 + supply * figures[f"{converter}_ivddl_{state}_pa"])
        figures[f"{converter}_power_{state}_pw"] = power
    figures[f"{converter}_iref_top_na"] = figures[f"{converter}_ivdd_alow_top_pa"] / 1000
    return figures, spread


def widest(spreads):
    """The widest of the (percent, words) spreads of every converter."""
    if not spreads:
        raise SettledError("no converter was settled")
    return max(spreads, key=lambda spread: spread[0])


def environment(name):
    if name not in os.environ:
        raise SettledError(f"{name} must be set, as signoff sets it for a command bench")
    return os.environ[name]


def number(name):
    word = environment(name)
    try:
        return float(word)
    except ValueError:
        raise SettledError(f"{name} is {word!r}, not a number") from None


def run_starts(converter, folder, header, netlist, nets, vdd, vddl):
    """Run the deck of converter from both starts in folders of its own, and return {start: values}."""
    names = [name for state in STATES for name in value_names(converter, state)]
    starts = {}
    for start, level in (("VSS", 0.0), ("VDD", vdd)):
        run = folder / converter / f"start_{start.lower()}"
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(ngspice_batch.spiceinit_text(SettledError))
        (run / DECK_FILE).write_text(deck(converter, header, netlist, nets, vdd, vddl, level))
        log = ngspice_batch.run(run, DECK_FILE, SettledError)
        check_log(log, run / ngspice_batch.LOG_FILE, SettledError)
        starts[start] = read_values(run / ngspice_batch.LOG_FILE, names, SettledError)
    return starts


def main(converters):
    if not converters:
        raise SettledError("name the converters to settle, as lcmlc_x1")
    if len(set(converters)) != len(converters):
        raise SettledError(f"a converter is named twice: {' '.join(converters)}")
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd, vddl = number("SIGNOFF_VDD"), number("SIGNOFF_VDDL")
    if not netlist.is_file():
        raise SettledError(f"{netlist} is missing")
    text = netlist.read_text(errors="replace")
    nets = {converter: internal_nets(text, cell_name(converter)) for converter in converters}

    figures, spreads = {}, []
    for converter in converters:
        starts = run_starts(converter, folder, header, netlist, nets[converter], vdd, vddl)
        found, spread = settle(converter, starts, vdd, vddl)
        figures |= found
        spreads.append(spread)
    spread = widest(spreads)

    for converter in converters:
        print(f"{converter}: {len(nets[converter])} internal nets started at VSS and at VDD: {' '.join(nets[converter])}")
    print(f"widest difference between the starts: {spread[1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"start_spread_pct = {spread[0]:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReadingError as error:
        sys.exit(f"settled: {error}")
