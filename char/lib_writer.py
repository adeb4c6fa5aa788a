"""Write the CORDIAL Liberty, one file per corner of the sign-off configuration."""

import argparse
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parents[1] / "layout"))

import cell_table
import characterise_tie
import lef
from characterise import (DELAY_LEVEL, SLEW_LOWER, SLEW_UPPER, CharacterisationError, pin_capacitance,
                          read_results, results_path)
from liberty.types import Attribute, EscapedString, Group

# signal pins of each kind of the cell table
SIGNALS = {"filler": (), "tap": (), "converter": ("A", "Z"), "tie": ("Y",)}

# row cells without logic, with the attributes that set them apart
ROW_KINDS = {"filler": {"is_filler_cell": True}, "tap": {}}

# the Liberty covers VDDL from the corner's recorded value to this much above it
VDDL_SPAN = 0.20

# VDDL is a primary supply, as iovdd is beside vdd in the kit's IO cells, because it powers the
# converter inputs in normal operation and is no backup or retention rail
SUPPLIES = (
    ("VDD", "primary_power"),
    ("VDDL", "primary_power"),
    ("VSS", "primary_ground"),
)

# table templates and the decimals of each figure in its Liberty unit
DELAY_TEMPLATE = "cordial_delay"
ENERGY_TEMPLATE = "cordial_energy"
TIME_PLACES = 4
ENERGY_PLACES = 7
CAPACITANCE_PLACES = 7
LEAKAGE_PLACES = 4

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class LibertyError(Exception):
    pass


# corners

def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {key} must be a number, found {value!r}")
    return float(value)


def read_corners(path):
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from error

    entries = config.get("corner")
    if not isinstance(entries, list) or not entries:
        raise LibertyError(f"{path}: no [[corner]] table")

    corners = []
    for index, entry in enumerate(entries):
        where = f"{path}: corner {index + 1}"
        if not isinstance(entry, dict):
            raise LibertyError(f"{where}: not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not NAME.match(name):
            raise LibertyError(f"{where}: bad name {name!r}")
        where = f"{path}: corner {name}"
        process = entry.get("process")
        if not isinstance(process, str) or not process:
            raise LibertyError(f"{where}: bad process {process!r}")
        params = entry.get("params")
        if not isinstance(params, dict) or "vddl" not in params:
            raise LibertyError(f"{where}: no params.vddl")

        corner = {
            "name": name,
            "process": process,
            "vdd": _number(entry, "vdd", where),
            "temp": _number(entry, "temp", where),
            "vddl": _number(params, "vddl", where),
        }
        if not 0 < corner["vddl"] < corner["vdd"]:
            raise LibertyError(f"{where}: vddl {corner['vddl']} V is not between 0 and vdd")
        corners.append(corner)

    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise LibertyError(f"{path}: corner names repeat: {names}")
    return corners


# layouts

def read_layouts(paths):
    """Sizes as {cell: (width, height)} in Decimal um, from each prBoundary, and pin names as {cell: set}."""
    sizes = {}
    pins = {}
    for path in paths:
        try:
            layout, top = lef.read_top(path)
            where = f"{path} ({top.name})"
            box = lef.boundary(layout, top, where)
            size = tuple(Decimal(lef.number(length, layout.dbu)) for length in (box.width(), box.height()))
            found = lef.ports(layout, top, where)
        except lef.LefError as error:
            raise LibertyError(str(error)) from None
        if top.name in sizes:
            raise LibertyError(f"{path}: {top.name} is also in an earlier GDS")
        sizes[top.name] = size
        pins[top.name] = set(found)
    return sizes, pins


def cell_size(name, signals, sizes, pins):
    if name not in sizes:
        raise LibertyError(f"no GDS of {name} is given")
    expected = {supply for supply, _ in SUPPLIES} | set(signals)
    if missing := sorted(expected - pins[name]):
        raise LibertyError(f"the layout of {name} lacks pins {missing}")
    if extra := sorted(pins[name] - expected):
        raise LibertyError(f"the layout of {name} has pins {extra}, which its Liberty cell does not list")
    return sizes[name]


# Liberty groups

def _format(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def _fixed(value, places):
    text = f"{value:.{places}f}"
    return "0" if float(text) == 0 else text


class Quoted:
    """A value that Liberty writes in double quotes."""

    def __init__(self, text):
        self.text = text


def _attribute(key, value):
    if isinstance(value, tuple):
        return Attribute(key, [_format(item) for item in value])
    if isinstance(value, Quoted):
        return Attribute(key, EscapedString(value.text))
    return Attribute(key, _format(value))


def group(name, args=(), attributes=(), groups=()):
    return Group(name, list(args), [_attribute(key, value) for key, value in attributes], list(groups))


def _area(size):
    width, height = size
    return format((width * height).normalize(), "f")


def _supplies():
    return [group("pg_pin", [supply], [("voltage_name", supply), ("pg_type", kind)]) for supply, kind in SUPPLIES]


def _series(values, places):
    return EscapedString(", ".join(_fixed(value, places) for value in values))


def _table(name, template, rows, scale, places):
    values = [_series([value * scale for value in row], places) for row in rows]
    return Group(name, [template], [Attribute("values", values)])


def templates(data):
    slews = EscapedString(", ".join(_format(float(slew)) for slew in data["slews_ns"]))
    loads = EscapedString(", ".join(_format(load / 1000) for load in data["loads_ff"]))
    found = []
    for name, kind, transition in ((DELAY_TEMPLATE, "lu_table_template", "input_net_transition"),
                                   (ENERGY_TEMPLATE, "power_lut_template", "input_transition_time")):
        found.append(Group(kind, [name], [
            Attribute("variable_1", transition),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [slews]),
            Attribute("index_2", [loads]),
        ]))
    return found


def row_cell(name, size, extra):
    attributes = [
        ("area", _area(size)),
        ("cell_leakage_power", 0),
        ("dont_touch", True),
        ("dont_use", True),
    ]
    attributes += list(extra.items())
    return group("cell", [name], attributes, _supplies())


def converter_cell(name, size, corner, data):
    leakage = data["leakage_pw"]
    # placed by the floorplan only, never picked by synthesis as a buffer
    attributes = [
        ("area", _area(size)),
        ("cell_leakage_power", _fixed(sum(leakage.values()) / len(leakage), LEAKAGE_PLACES)),
        ("dont_use", True),
        ("is_level_shifter", True),
        ("level_shifter_type", "LH"),
        ("input_voltage_range", (corner["vddl"], round(corner["vddl"] + VDDL_SPAN, 6))),
        ("output_voltage_range", (corner["vdd"], corner["vdd"])),
    ]
    groups = _supplies()
    groups += [group("leakage_power", [], [("when", Quoted(state)), ("value", _fixed(watts, LEAKAGE_PLACES))])
               for state, watts in leakage.items()]

    capacitances = {"rise": data["rise_capacitance_ff"] / 1000, "fall": data["fall_capacitance_ff"] / 1000}
    groups.append(group("pin", ["A"], [
        ("direction", "input"),
        ("related_power_pin", "VDDL"),
        ("related_ground_pin", "VSS"),
        ("input_signal_level", "VDDL"),
        ("level_shifter_data_pin", True),
        ("capacitance", _fixed(pin_capacitance(capacitances["rise"], capacitances["fall"]), CAPACITANCE_PLACES)),
        ("rise_capacitance", _fixed(capacitances["rise"], CAPACITANCE_PLACES)),
        ("fall_capacitance", _fixed(capacitances["fall"], CAPACITANCE_PLACES)),
    ]))

    timing = group("timing", [], [
        ("related_pin", Quoted("A")),
        ("timing_sense", "positive_unate"),
        ("timing_type", "combinational"),
    ], [_table(table, DELAY_TEMPLATE, data[f"{table}_ns"], 1, TIME_PLACES)
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")])
    # internal energy in pJ, the load's charge and the standing current taken off
    power = group("internal_power", [], [("related_pin", Quoted("A"))],
                  [_table(table, ENERGY_TEMPLATE, data[f"{table}_fj"], 1e-3, ENERGY_PLACES)
                   for table in ("rise_power", "fall_power")])

    # VDDL is left out of the power-down function, because with VDDL absent the converter
    # holds Z at 0 rather than leaving it unknown
    groups.append(group("pin", ["Z"], [
        ("direction", "output"),
        ("function", Quoted("A")),
        ("related_power_pin", "VDD"),
        ("related_ground_pin", "VSS"),
        ("power_down_function", Quoted("!VDD + VSS")),
        ("max_capacitance", _format(data["loads_ff"][-1] / 1000)),
    ], [timing, power]))
    return group("cell", [name], attributes, groups)


def tie_cell(name, size, data):
    # placed by the floorplan beside the converter input that it holds, because its 1 is at VDDL;
    # synthesis must never pick it to tie a VDD input, and no repair may remove or resize it
    attributes = [
        ("area", _area(size)),
        ("cell_leakage_power", _fixed(data["leakage_pw"], LEAKAGE_PLACES)),
        ("dont_touch", True),
        ("dont_use", True),
    ]
    output = group("pin", ["Y"], [
        ("direction", "output"),
        ("function", Quoted("1")),
        ("related_power_pin", "VDDL"),
        ("related_ground_pin", "VSS"),
    ])
    return group("cell", [name], attributes, _supplies() + [output])


def library(corner, cells, tables):
    name = f"cordial_{corner['name']}"
    attributes = [
        ("delay_model", "table_lookup"),
        ("time_unit", Quoted("1ns")),
        ("capacitive_load_unit", (1, "pf")),
        ("voltage_unit", Quoted("1V")),
        ("current_unit", Quoted("1uA")),
        ("leakage_power_unit", Quoted("1pW")),
        ("pulling_resistance_unit", Quoted("1kohm")),
    ]
    # the thresholds at which char/characterise.py measures
    for kind, share in (("input", DELAY_LEVEL), ("output", DELAY_LEVEL),
                        ("slew_lower", SLEW_LOWER), ("slew_upper", SLEW_UPPER)):
        attributes += [(f"{kind}_threshold_pct_{edge}", round(share * 100)) for edge in ("rise", "fall")]
    attributes += [
        ("slew_derate_from_library", 1),
        ("nom_process", 1),
        ("nom_temperature", corner["temp"]),
        ("nom_voltage", corner["vdd"]),
        ("voltage_map", ("VDD", corner["vdd"])),
        ("voltage_map", ("VDDL", corner["vddl"])),
        ("voltage_map", ("VSS", 0)),
        ("default_operating_conditions", name),
    ]
    conditions = group("operating_conditions", [name], [
        ("process", 1),
        ("process_corner", Quoted(corner["process"])),
        ("temperature", corner["temp"]),
        ("voltage", corner["vdd"]),
    ])
    # liberty-parser writes no comments, so the line that names the generator is added here
    header = "/* Generated by char/lib_writer.py. Do not edit. */"
    return f"{header}\n{group('library', [name], attributes, tables + [conditions] + cells)}\n"


def read_characterisation(folder, cell, corner):
    try:
        return read_results(results_path(folder, cell, corner["name"]), cell, corner)
    except CharacterisationError as error:
        raise LibertyError(str(error)) from None


def read_tie(folder, cell, corner):
    try:
        return characterise_tie.read_results(characterise_tie.results_path(folder, corner["name"], cell), corner, cell)
    except CharacterisationError as error:
        raise LibertyError(str(error)) from None


def check_indices(data, corner):
    """Every converter must share the first one's slews and loads, because the templates are common."""
    names = list(data)
    first = names[0] if names else None
    for name in names[1:]:
        for key in ("slews_ns", "loads_ff"):
            if data[name][key] != data[first][key]:
                own, first_own = (", ".join(f"{value:g}" for value in data[cell][key]) for cell in (name, first))
                raise LibertyError(f"{name} at {corner['name']} has {key} {own}, {first} has {first_own}")


def build(config, gds, char, table=cell_table.TABLE):
    corners = read_corners(config)
    try:
        cells = cell_table.read(table)
    except cell_table.TableError as error:
        raise LibertyError(str(error)) from None
    sizes, pins = read_layouts(gds)
    if stray := [name for name in sizes if name not in {cell["name"] for cell in cells}]:
        raise LibertyError(f"the GDS of {', '.join(stray)} is given, but the cell table {table} does not list it")
    cell_sizes = {cell["name"]: cell_size(cell["name"], SIGNALS[cell["kind"]], sizes, pins) for cell in cells}
    converters = [cell["name"] for cell in cells if cell["kind"] == "converter"]

    texts = {}
    for corner in corners:
        data = {name: read_characterisation(char, name, corner) for name in converters}
        check_indices(data, corner)
        groups = []
        for cell in cells:
            name, kind = cell["name"], cell["kind"]
            if kind in ROW_KINDS:
                groups.append(row_cell(name, cell_sizes[name], ROW_KINDS[kind]))
            elif kind == "converter":
                groups.append(converter_cell(name, cell_sizes[name], corner, data[name]))
            else:
                groups.append(tie_cell(name, cell_sizes[name], read_tie(char, name, corner)))
        tables = templates(data[converters[0]]) if converters else []
        texts[f"cordial_{corner['name']}.lib"] = library(corner, groups, tables)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="sign-off TOML with [[corner]] tables")
    parser.add_argument("--gds", required=True, nargs="+", help="the GDS of every cell of the table, one per cell")
    parser.add_argument("--table", default=str(cell_table.TABLE), help="the cell table")
    parser.add_argument("--char", required=True, help="folder with the characterisation results of every corner")
    parser.add_argument("--out", required=True, help="folder for the Liberty files")
    args = parser.parse_args(argv)

    # every corner is built before any file is written, so a failure leaves no partial set
    try:
        texts = build(args.config, args.gds, args.char, args.table)
    except LibertyError as error:
        print(f"lib_writer.py: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
        print(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
