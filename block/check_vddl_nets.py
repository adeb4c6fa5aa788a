#!/usr/bin/env python3
import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

CONVERTERS = {"cordial_lcmlc_x1", "cordial_lcmlc_x4", "cordial_cmlc_x1"}
TIE = "cordial_tiehi_vddl"

# the only pins that a VDDL-domain net may reach
VDDL_PINS = {(cell, "A") for cell in CONVERTERS} | {("cordial_antenna_lcin", "A"), (TIE, "Y")}

# the RTL marks each VDDL-domain input port with this attribute
SUPPLY_ATTRIBUTE = "cordial_supply"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
NET = re.compile(rf"^{IDENTIFIER}(?:\s*\[\d+\])?$")
CONSTANT = re.compile(r"^(?:\d*'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)$")


class NetlistError(Exception):
    pass


def plain(name):
    """An escaped identifier without its backslash, and a bit select without spaces."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\s+", "", name)


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return [" ".join(part.split()) for part in text.split(";") if part.strip()]


class Netlist:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        self.ports = {}  # port bit: direction
        self.pins = defaultdict(list)  # net: [(instance, cell, pin)]
        self.connections = {}  # instance: {pin: net, constant or ""}
        self.assigns = []  # (left, right)
        self.cells = {}  # instance: cell
        self.top = None
        self.ended = False

        for statement in statements(path.read_text(errors="replace")):
            self._read(path, statement)
        if self.top is None:
            raise NetlistError(f"{path}: no module")
        if not self.ended:
            raise NetlistError(f"{path}: cut off before endmodule")

    def _read(self, path, statement):
        if self.ended:
            raise NetlistError(f"{path}: text after endmodule: {statement[:60]!r}")
        if statement.startswith("endmodule"):
            self.ended = True
            statement = statement[len("endmodule"):].strip()
            if not statement:
                return
        if match := re.match(rf"^module\s+({IDENTIFIER})\b", statement):
            if self.top is not None:
                raise NetlistError(f"{path}: more than one module")
            self.top = plain(match[1])
            return
        if self.top is None:
            raise NetlistError(f"{path}: text before the module: {statement[:60]!r}")
        if match := DECLARATION.match(statement):
            kind, high, low, names = match.groups()
            for name in (plain(name) for name in names.split(",")):
                bits = [name] if high is None else [f"{name}[{bit}]" for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1)]
                if kind != "wire":
                    self.ports |= dict.fromkeys(bits, kind)
            return
        if match := re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", statement):
            self.assigns.append((plain(match[1]), plain(match[2])))
            return
        if match := INSTANCE.match(statement):
            cell, instance, body = plain(match[1]), plain(match[2]), match[3]
            connections = CONNECTION.findall(body)
            if CONNECTION.sub("", body).replace(",", "").strip():
                raise NetlistError(f"{path}: instance {instance} has connections that are not by name")
            self.cells[instance] = cell
            self.connections[instance] = {plain(pin): plain(net) for pin, net in connections}
            for pin, net in connections:
                if not net or CONSTANT.match(net):
                    continue
                if not NET.match(net):
                    raise NetlistError(f"{path}: instance {instance} pin {plain(pin)} is connected to {net!r}, which is no net")
                self.pins[plain(net)].append((instance, cell, plain(pin)))
            return
        raise NetlistError(f"{path}: cannot read {statement[:60]!r}")


class Rtl:
    """The VDDL-domain ports of the block's RTL, and the source of each converter's A there."""

    def __init__(self, paths, top):
        paths = [Path(path) for path in paths]
        for path in paths:
            if not path.is_file():
                raise NetlistError(f"{path}: no such RTL file")
        yosys = shutil.which("yosys")
        if yosys is None:
            raise NetlistError("yosys is not on PATH, so the RTL cannot be read")

        with tempfile.TemporaryDirectory() as folder:
            design = Path(folder) / "rtl.json"
            result = subprocess.run(
                [yosys, "-q", "-f", "verilog -sv", "-p", f"hierarchy -top {top}; proc; write_json {design}",
                 *map(str, paths)], capture_output=True, text=True)
            if result.returncode or not design.is_file():
                errors = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
                raise NetlistError(f"yosys cannot read the RTL of {top}: {errors[-1] if errors else 'no design written'}")
            module = json.loads(design.read_text())["modules"][top]

        self.ports = {}  # VDDL-domain port bit: yosys bit
        for name, port in module["ports"].items():
            attributes = module["netnames"][name].get("attributes", {})
            if attributes.get(SUPPLY_ATTRIBUTE) != "VDDL":
                continue
            if port["direction"] != "input":
                raise NetlistError(f"the RTL marks {port['direction']} {name} as VDDL-domain, which only an input can be")
            for index, bit in enumerate(port["bits"]):
                self.ports[bit_name(name, index, module["netnames"][name])] = bit
        if not self.ports:
            raise NetlistError(f"the RTL of {top} marks no input with (* {SUPPLY_ATTRIBUTE} = \"VDDL\" *)")

        port_of = {bit: name for name, bit in self.ports.items()}
        tie_of = {cell["connections"]["Y"][0]: instance for instance, cell in module["cells"].items()
                  if cell["type"] == TIE and len(cell["connections"].get("Y", [])) == 1}
        self.converters = {}  # instance: (cell, source of A)
        for instance, cell in module["cells"].items():
            if cell["type"] not in CONVERTERS:
                continue
            bits = cell["connections"].get("A", [])
            if len(bits) != 1:
                source = ("unconnected", "")
            elif isinstance(bits[0], str):
                source = ("constant", f"1'b{bits[0]}")
            elif bits[0] in port_of:
                source = ("port", port_of[bits[0]])
            elif bits[0] in tie_of:
                source = ("tie", tie_of[bits[0]])
            else:
                source = ("net", "a net of no VDDL-domain port or tie")
            self.converters[plain(instance)] = (cell["type"], source)


def bit_name(name, index, netname):
    """The netlist's name of one bit of a port, as yosys numbers it from the least significant."""
    width = len(netname["bits"])
    if width == 1 and "offset" not in netname:
        return name
    offset = netname.get("offset", 0)
    return f"{name}[{offset + (width - 1 - index if netname.get('upto') else index)}]"


def describe(source):
    kind, name = source
    return {"port": f"port {name}", "tie": f"tie {name}", "constant": f"the constant {name}"}.get(kind, name or "nothing")


def source_in_netlist(netlist, net, vddl_ports):
    if net in vddl_ports:
        return ("port", net)
    ties = [instance for instance, cell, pin in netlist.pins[net] if cell == TIE and pin == "Y"]
    if len(ties) == 1:
        return ("tie", ties[0])
    return ("net", f"net {net}")


def check(netlist, rtl):
    """Every failure found; an empty list passes."""
    failures = []
    nets = []
    vddl_ports = list(rtl.ports)
    for port in vddl_ports:
        if port not in netlist.ports:
            failures.append(f"VDDL-domain port {port} is not a port of {netlist.top}")
        elif netlist.ports[port] != "input":
            failures.append(f"VDDL-domain port {port} is an {netlist.ports[port]}, not an input")
        else:
            nets.append(port)
    nets += [net for net, pins in netlist.pins.items() if any(cell == TIE and pin == "Y" for _, cell, pin in pins)]

    for net in nets:
        converters = 0
        for instance, cell, pin in netlist.pins[net]:
            if (cell, pin) not in VDDL_PINS:
                failures.append(f"VDDL-domain net {net} reaches {cell} pin {pin} (instance {instance}), which is not a VDDL-domain pin")
            converters += cell in CONVERTERS
        if not converters:
            failures.append(f"VDDL-domain net {net} reaches no converter input")
        if net in netlist.ports and net not in vddl_ports:
            failures.append(f"VDDL-domain net {net} is also the port {net}")
        for left, right in netlist.assigns:
            if net in (left, right):
                failures.append(f"VDDL-domain net {net} is joined to another net by assign {left} = {right}")

    # every converter on its own, because a port may feed more than one
    vddl_nets = set(nets)
    for instance, cell in netlist.cells.items():
        if cell not in CONVERTERS:
            continue
        net = netlist.connections[instance].get("A")
        if net is None:
            failures.append(f"converter {instance} has no A connection")
            continue
        if not net:
            failures.append(f"converter {instance} leaves A unconnected")
            continue
        if CONSTANT.match(net):
            failures.append(f"converter {instance} ties A to the constant {net}")
            continue
        if net not in vddl_nets:
            failures.append(f"converter {instance} takes A from net {net}, which comes from no VDDL-domain port or tie")
        if instance not in rtl.converters:
            failures.append(f"converter {instance} ({cell}) is not in the RTL")
            continue
        rtl_cell, rtl_source = rtl.converters[instance]
        if cell != rtl_cell:
            failures.append(f"converter {instance} is a {cell}, where the RTL has a {rtl_cell}")
        source = source_in_netlist(netlist, net, vddl_ports)
        if net in vddl_nets and source != rtl_source:
            failures.append(f"converter {instance} takes A from {describe(source)}, where the RTL gives it {describe(rtl_source)}")
    for instance in rtl.converters:
        if netlist.cells.get(instance) not in CONVERTERS:
            failures.append(f"converter {instance} of the RTL is not a converter in the netlist")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks that the VDDL-domain nets of a gate-level netlist reach only converter inputs, "
                                     "and that every converter takes A from the net that the RTL gives it.")
    parser.add_argument("netlist")
    parser.add_argument("--rtl", nargs="+", required=True,
                        help=f"the block's RTL, whose VDDL-domain inputs carry (* {SUPPLY_ATTRIBUTE} = \"VDDL\" *)")
    args = parser.parse_args(argv)

    try:
        netlist = Netlist(args.netlist)
        rtl = Rtl(args.rtl, netlist.top)
    except NetlistError as error:
        print(f"check-vddl: FAIL: {error}")
        return 1
    failures = check(netlist, rtl)
    for failure in failures:
        print(f"check-vddl: FAIL: {failure}")
    if failures:
        return 1
    ties = sum(cell == TIE for cell in netlist.cells.values())
    converters = sum(cell in CONVERTERS for cell in netlist.cells.values())
    print(f"check-vddl: PASS: VDDL-domain nets from {len(rtl.ports)} ports and {ties} ties reach converter inputs alone, "
          f"and each of the {converters} converters in {netlist.top} takes A where the RTL gives it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
