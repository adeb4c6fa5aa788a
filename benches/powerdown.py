"""A converter with VDDL absent, in one mismatch sample: its state, the margin ln R of BN and the
nominal current of its corner, all from one draw."""

import math
import os
import re
import sys
from pathlib import Path

from convergence import check_sum
from readings import ReadingError, finite_number, read_values

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "char"))

import ngspice_batch

PORTS = ("A", "Z", "VDD", "VDDL", "VSS")
TERMINALS = ("vdd", "vddl", "a", "vss")
BN = "bn"
DEVICES = {"sg13_lv_nmos": "pulldown", "sg13_lv_pmos": "pullup"}

MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_PARAMETER = re.compile(r"(?im)^\s*\.param\s+(sg13g2_lv_(?:nmos|pmos)_\w+_mm)\s*=\s*(\S+)\s*$")
MISMATCH_NAMES = [f"sg13g2_lv_{kind}_{part}_mm" for kind in ("nmos", "pmos")
                  for part in ("delvto", "factuo", "dw", "dl")]

# Rhold leaves BN free at 1e18 ohm (under 1 aA at VDD/2) and holds it at 1 ohm
OPEN_OHMS = 1e18
HELD_OHMS = 1

STATES = {"": "the sample", "_held": "the sample with BN held", "_nominal": "the nominal cell"}
DECK_FILE = "powerdown.sp"
METERED_FILE = "metered.spice"


class PowerdownError(ReadingError):
    pass


def converter(cell):
    if not cell.startswith("cordial_"):
        raise PowerdownError(f"{cell} is not a CORDIAL cell")
    return cell[len("cordial_"):]


def mismatch_deviations(text):
    """The kit's MOS mismatch deviations, {name: value}, from sg13g2_moslv_mismatch.lib."""
    found = {}
    for name, word in MISMATCH_PARAMETER.findall(text):
        found[name.lower()] = finite_number(word, f"the kit's {name}", PowerdownError)
    missing = [name for name in MISMATCH_NAMES if name not in found]
    if missing:
        raise PowerdownError(f"the kit's mismatch file gives no {', '.join(missing)}")
    return {name: found[name] for name in MISMATCH_NAMES}


def metered_netlist(text, cell):
    """The netlist with a 0 V source between BN and each kit MOS device whose drain or source is
    BN, and [(source, model)] of those sources, each metering the current into its device."""
    inside = False
    lines, meters = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if tuple(word.upper() for word in words[2:]) != PORTS:
                raise PowerdownError(f"line {number}: {cell} has the ports {' '.join(words[2:])}, "
                                     f"not {' '.join(PORTS)}")
            inside = True
        elif not inside or not head or head.startswith("*"):
            pass
        elif head.startswith("+"):
            raise PowerdownError(f"line {number}: continued lines are not read")
        elif head.startswith(".ends"):
            lines += [f"V{meter} {BN} {meter} 0" for meter, _ in meters]
            inside = None
        elif head[0] in "xm":
            nodes = [index for index, word in enumerate(words[1:], start=1) if "=" not in word]
            if len(nodes) != 5:
                raise PowerdownError(f"line {number}: cannot read the nodes of {words[0]}")
            model = words[nodes[4]].lower()
            ends = [index for index in (nodes[0], nodes[2]) if words[index].lower() == BN]
            if model in DEVICES and ends:
                if len(ends) > 1:
                    raise PowerdownError(f"line {number}: {words[0]} has BN on both ends")
                meter = f"{BN}_meter{len(meters)}"
                words[ends[0]] = meter
                meters.append((meter, model))
                line = " ".join(words)
        lines.append(line)
    if inside is not None:
        raise PowerdownError(f"no .subckt {cell} ... .ends")
    for model, side in DEVICES.items():
        if not any(meter[1] == model for meter in meters):
            raise PowerdownError(f"{cell} has no {model} on BN, so it has no {side}")
    return "\n".join(lines) + "\n", meters


def current_name(name, terminal, state):
    return f"{name}_i{terminal}{state}_pa"


def deck(header, netlist, cell, vdd, deviations, scale, meters):
    name = converter(cell)
    lines = [f"* {cell} with VDDL absent: the sample, BN held at VDD/2, and the nominal cell",
             f'.include "{header.resolve()}"']
    lines += [f".param {parameter}={value * scale:.9g}" for parameter, value in deviations.items()]
    lines += [f'.include "{netlist.resolve()}"',
              f"Vvdd vdd 0 {vdd:.9g}", "Vvddl vddl 0 0", "Va a 0 0", "Vvss vss 0 0",
              f"Xdut a z vdd vddl vss {cell}",
              f"Rhold xdut.{BN} hold {OPEN_OHMS:g}", f"Vhold hold 0 {vdd / 2:.9g}",
              ".control"]

    def currents(state, extra=()):
        names = [current_name(name, terminal, state) for terminal in (*TERMINALS, *extra)]
        return [f"let {variable} = -i(v{terminal}) * 1e12"
                for variable, terminal in zip(names, (*TERMINALS, *extra))] + ["print " + " ".join(names)]

    lines += ["op", f"let {name}_z_v = v(z)", f"let {name}_bn_v = v(xdut.{BN})",
              f"print {name}_z_v {name}_bn_v", *currents("")]
    lines += [f"alter rhold {HELD_OHMS}", "op", f"let {name}_bn_held_v = v(xdut.{BN})",
              f"print {name}_bn_held_v", *currents("_held", ("hold",))]
    for meter, _ in meters:
        lines += [f"let {name}_{meter}_pa = i(v.xdut.v{meter}) * 1e12", f"print {name}_{meter}_pa"]
    # with the deviations at 0, reset reads the circuit again as the nominal cell of the corner
    lines += [f"alterparam {parameter}=0" for parameter in deviations]
    lines += ["reset", "op", f"let {name}_bn_nominal_v = v(xdut.{BN})",
              f"print {name}_bn_nominal_v", *currents("_nominal"), ".endc", ".end", ""]
    return "\n".join(lines)


def value_names(name, meters):
    names = [f"{name}_z_v", f"{name}_bn_v", f"{name}_bn_held_v", f"{name}_bn_nominal_v"]
    names += [current_name(name, terminal, state) for state in STATES for terminal in TERMINALS]
    names += [current_name(name, "hold", "_held")]
    return names + [f"{name}_{meter}_pa" for meter, _ in meters]


def margin(values, name, meters):
    """ln R, BN's pull-up over pull-down current, and both currents in pA, from the run's values."""
    pullup = pulldown = 0.0
    for meter, model in meters:
        # the current into the device at its BN end: a pull-down takes it, a pull-up gives it
        current = values[f"{name}_{meter}_pa"]
        if DEVICES[model] == "pulldown":
            pulldown += current
        else:
            pullup -= current
    if pullup <= 0 or pulldown <= 0:
        raise PowerdownError(f"with BN held at VDD/2 the pull-up gives {pullup:.6g} pA and the pull-down takes "
                             f"{pulldown:.6g} pA, so there is no margin to take")
    return math.log(pullup / pulldown), pullup, pulldown


def figures(values, name, meters, vdd):
    """The printed figures of one run, after every state's currents have summed to zero."""
    for state, words in STATES.items():
        terminals = (*TERMINALS, "hold") if state == "_held" else TERMINALS
        currents = {terminal: values[current_name(name, terminal, state)] for terminal in terminals}
        check_sum(currents, words, PowerdownError)
    if abs(values[f"{name}_bn_held_v"] - vdd / 2) > 1e-6:
        raise PowerdownError(f"BN is held at {values[f'{name}_bn_held_v']:.6g} V, not at VDD/2")

    nominal = values[current_name(name, "vdd", "_nominal")]
    if nominal <= 0:
        raise PowerdownError(f"the nominal cell draws {nominal:.6g} pA from VDD, so no ratio can be taken")
    ln_r, pullup, pulldown = margin(values, name, meters)
    return {
        f"{name}_z_v": values[f"{name}_z_v"],
        f"{name}_bn_v": values[f"{name}_bn_v"],
        f"{name}_ivdd_pa": values[current_name(name, "vdd", "")],
        f"{name}_ivdd_nominal_pa": nominal,
        f"{name}_ivdd_ratio": values[current_name(name, "vdd", "")] / nominal,
        f"{name}_pullup_pa": pullup,
        f"{name}_pulldown_pa": pulldown,
        f"{name}_ln_r": ln_r,
        f"{name}_bn_nominal_v": values[f"{name}_bn_nominal_v"],
    }


def environment(name):
    if name not in os.environ:
        raise PowerdownError(f"{name} must be set, as signoff sets it for a command bench")
    return os.environ[name]


def mismatch_scale():
    """The corner's parameter mismatch_scale, 1 where the corner gives none."""
    word = os.environ.get("SIGNOFF_MISMATCH_SCALE", "1")
    scale = finite_number(word, "SIGNOFF_MISMATCH_SCALE", PowerdownError)
    if scale < 0:
        raise PowerdownError(f"SIGNOFF_MISMATCH_SCALE is {word}, below 0")
    return scale


def main(arguments):
    if len(arguments) != 1:
        raise PowerdownError("give the converter cell as the one argument")
    cell = arguments[0]
    name = converter(cell)
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = finite_number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD", PowerdownError)
    kit = Path(environment("PDK_ROOT"), MISMATCH_LIB)
    for path in (header, netlist, kit):
        if not path.is_file():
            raise PowerdownError(f"{path} is missing")
    deviations = mismatch_deviations(kit.read_text(errors="replace"))
    metered, meters = metered_netlist(netlist.read_text(errors="replace"), cell)
    (folder / METERED_FILE).write_text(metered)

    (folder / ".spiceinit").write_text(ngspice_batch.spiceinit_text(PowerdownError))
    (folder / DECK_FILE).write_text(deck(header, folder / METERED_FILE, cell, vdd, deviations, mismatch_scale(), meters))
    ngspice_batch.run(folder, DECK_FILE, PowerdownError, mended=True)
    values = read_values(folder / ngspice_batch.LOG_FILE, value_names(name, meters), PowerdownError)
    for figure, value in figures(values, name, meters, vdd).items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReadingError as error:
        sys.exit(f"powerdown: {error}")
