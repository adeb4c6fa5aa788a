"""Characterise cordial_tiehi_vddl in ngspice: leakage power and the level of Y, from the operating point."""

import argparse
import json
import sys
from pathlib import Path

from characterise import (CONFIG, DECK_FILE, LOG_FILE, ROOT, CharacterisationError, _number,
                          read_corner_list, read_results_header, read_values, run_ngspice,
                          spiceinit_text)

import convergence

CELL = "cordial_tiehi_vddl"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
WORK = ROOT / "build" / "char"

VALUE_NAMES = ("tie_vdd_a", "tie_vddl_a", "tie_vss_a", "tie_y_v")
RESULT_KEYS = {"cell", "corner", "process", "vdd", "vddl", "temp", "leakage_pw", "y_v"}

# Y must sit within this share of the swing from VDDL, as signoff's logic check asks of a 1
LEVEL_SHARE = 0.1


def read_corners(path, names=None):
    return read_corner_list(path, names)[0]


def deck(corner, netlist):
    # Y is left open, as a tie is in a netlist with no load; every source's current is read
    return (f"* {CELL} at {corner['name']}: operating point, Y open\n"
            f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".temp {corner['temp']:g}\n"
            f'.include "{netlist}"\n'
            f"Xdut y vdd vddl vss {CELL}\n"
            f"Vvdd vdd 0 {corner['vdd']:.9g}\n"
            f"Vvddl vddl 0 {corner['vddl']:.9g}\n"
            "Vvss vss 0 0\n"
            ".control\n"
            "op\n"
            "let tie_vdd_a = -i(vvdd)\n"
            "let tie_vddl_a = -i(vvddl)\n"
            "let tie_vss_a = -i(vvss)\n"
            "let tie_y_v = v(y)\n"
            f"print {' '.join(VALUE_NAMES)}\n"
            ".endc\n"
            ".end\n")


def figures(values, corner):
    """Leakage power from every source and the level of Y, once Y is seen at VDDL."""
    currents = {terminal: values[f"tie_{terminal}_a"] * 1e12 for terminal in ("vdd", "vddl", "vss")}
    convergence.check_sum(currents, "the operating point", CharacterisationError)
    y = values["tie_y_v"]
    vddl = corner["vddl"]
    if abs(y - vddl) > LEVEL_SHARE * vddl:
        raise CharacterisationError(f"Y is at {y:.6g} V, not within {LEVEL_SHARE:.0%} of VDDL ({vddl:g} V)")
    power = corner["vdd"] * values["tie_vdd_a"] + vddl * values["tie_vddl_a"]
    if not power > 0:
        raise CharacterisationError(f"the leakage power is {power:.6g} W, not positive")
    return {"leakage_pw": power * 1e12, "y_v": y}


def characterise_corner(corner, netlist, work):
    folder = Path(work) / corner["name"] / "tie_held"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG_FILE).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / DECK_FILE).write_text(deck(corner, netlist))
    run_ngspice(folder)
    try:
        found = figures(read_values(folder / LOG_FILE, VALUE_NAMES), corner)
    except CharacterisationError as error:
        raise CharacterisationError(f"{folder}: {error}") from None
    return {"cell": CELL, "corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
            "vddl": corner["vddl"], "temp": corner["temp"]} | found


def results_path(folder, corner_name, cell=CELL):
    return Path(folder) / f"{cell}_{corner_name}.json"


def read_results(path, corner, cell=CELL):
    """Return {leakage_pw, y_v} of one corner, checked against that corner, or raise CharacterisationError."""
    data = read_results_header(path, corner, cell, RESULT_KEYS)
    result = {name: _number(data[name], f"{path}: {name}") for name in ("leakage_pw", "y_v")}
    if result["leakage_pw"] <= 0:
        raise CharacterisationError(f"{path}: leakage_pw is {result['leakage_pw']!r}, not positive")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--work", type=Path, default=WORK, help="run folders and the results of each corner")
    parser.add_argument("--corner", action="append", help="only this corner (default: every corner)")
    arguments = parser.parse_args(argv)

    corners = read_corners(arguments.config, arguments.corner)
    netlist = arguments.netlist.resolve()
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist} is missing; make extract writes it")

    for corner in corners:
        results_path(arguments.work, corner["name"]).unlink(missing_ok=True)
    results = [characterise_corner(corner, netlist, arguments.work) for corner in corners]
    for data in results:
        path = results_path(arguments.work, data["corner"])
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"{path}: leakage {data['leakage_pw']:.4g} pW, Y at {data['y_v']:.6g} V")


if __name__ == "__main__":
    try:
        main()
    except CharacterisationError as error:
        sys.exit(f"characterise_tie: {error}")
