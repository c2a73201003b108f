#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys


class MappingError(Exception):
    pass


def default_cell_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise MappingError(f"cannot read {what} {path}: {error.strerror}")


def read_subcircuits(path):
    text = read_text(path, "cell SPICE")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            pins[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    if not pins:
        raise MappingError(f"no .subckt found in {path}")
    return pins


def read_module(path, top):
    try:
        design = json.loads(read_text(path, "netlist"))
    except json.JSONDecodeError as error:
        raise MappingError(f"{path} is not valid JSON: {error}")
    module = design.get("modules", {}).get(top)
    if module is None:
        raise MappingError(f"module {top} not found in {path}")
    return module


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"


class Netlist:
    def __init__(self, module, subcircuits, power, ground):
        self.module = module
        self.subcircuits = subcircuits
        self.supplies = {"VDD": power, "VSS": ground}
        self.taken = {power.lower(), ground.lower()}
        self.nets = {}
        self.ports = []

    def claim(self, name):
        base = spice_name(name)
        candidate = base
        suffix = 1
        while candidate.lower() in self.taken:
            candidate = f"{base}_{suffix}"
            suffix += 1
        self.taken.add(candidate.lower())
        return candidate

    def name_ports(self):
        for port, data in self.module.get("ports", {}).items():
            bits = data["bits"]
            for index, bit in enumerate(bits):
                label = port if len(bits) == 1 else f"{port}[{index}]"
                if isinstance(bit, str):
                    raise MappingError(f"port {label} is tied to constant {bit}, which a subcircuit port cannot carry")
                if bit in self.nets:
                    raise MappingError(f"ports {self.nets[bit]} and {label} are the same net, which a subcircuit cannot express")
                name = self.claim(label)
                if name != spice_name(label):
                    raise MappingError(f"port {label} clashes with a supply or another port")
                self.nets[bit] = name
                self.ports.append((name, data["direction"], bit))

    def name_internal_nets(self):
        public = {}
        for name, data in sorted(self.module.get("netnames", {}).items()):
            if data.get("hide_name"):
                continue
            bits = data["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, str) or bit in self.nets:
                    continue
                label = name if len(bits) == 1 else f"{name}[{index}]"
                if bit not in public or len(label) < len(public[bit]):
                    public[bit] = label
        for bit in sorted(public):
            self.nets[bit] = self.claim(public[bit])

    def net(self, bit):
        if bit not in self.nets:
            self.nets[bit] = self.claim(f"n{bit}")
        return self.nets[bit]

    def check_drivers(self, cells):
        drivers = {}
        loads = set()
        for name, direction, bit in self.ports:
            if direction == "input":
                drivers.setdefault(bit, []).append(f"port {name}")
            else:
                loads.add(bit)
        for cell_name, cell in cells:
            directions = cell.get("port_directions", {})
            for pin, bits in cell["connections"].items():
                direction = directions.get(pin)
                if direction is None:
                    raise MappingError(f"cell {cell_name} ({cell['type']}) has no direction for pin {pin}; read the Liberty with read_liberty -lib before write_json")
                if direction == "output":
                    drivers.setdefault(bits[0], []).append(f"{cell_name}.{pin}")
                else:
                    loads.add(bits[0])
        for bit in sorted(loads):
            if bit not in drivers:
                raise MappingError(f"net {self.net(bit)} has loads but no driver")
        for bit, sources in drivers.items():
            if len(sources) > 1:
                raise MappingError(f"net {self.net(bit)} has several drivers: {', '.join(sources)}")

    def instances(self):
        cells = sorted(self.module.get("cells", {}).items())
        for cell_name, cell in cells:
            kind = cell["type"]
            if kind not in self.subcircuits:
                raise MappingError(f"cell {cell_name} is of type {kind}, which the cell SPICE does not contain")
            pins = self.subcircuits[kind]
            connections = cell["connections"]
            for pin in connections:
                if pin in self.supplies:
                    raise MappingError(f"cell {cell_name} ({kind}) has its supply pin {pin} connected in the netlist")
                if pin not in pins:
                    raise MappingError(f"cell {cell_name} ({kind}) has pin {pin}, which its subcircuit does not have")
            for pin, bits in connections.items():
                if len(bits) != 1:
                    raise MappingError(f"cell {cell_name} ({kind}) pin {pin} is {len(bits)} bits wide")
                if isinstance(bits[0], str):
                    raise MappingError(f"cell {cell_name} ({kind}) pin {pin} is tied to constant {bits[0]}; map constants with hilomap")
            for pin in pins:
                if pin not in self.supplies and pin not in connections:
                    raise MappingError(f"cell {cell_name} ({kind}) leaves pin {pin} unconnected")

        self.check_drivers(cells)

        lines = []
        for cell_name, cell in cells:
            kind = cell["type"]
            directions = cell.get("port_directions", {})
            outputs = [pin for pin in self.subcircuits[kind] if directions.get(pin) == "output"]
            label = self.net(cell["connections"][outputs[0]][0]) if outputs else kind
            instance = self.claim(f"x{label}")
            nodes = []
            for pin in self.subcircuits[kind]:
                if pin in self.supplies:
                    nodes.append(self.supplies[pin])
                else:
                    nodes.append(self.net(cell["connections"][pin][0]))
            lines.append(" ".join([instance] + nodes + [kind]))
        return lines


def convert(arguments):
    if not os.path.isfile(arguments.netlist):
        raise MappingError(f"netlist {arguments.netlist} does not exist")
    if arguments.cells is None:
        raise MappingError("no cell SPICE given and PDK_ROOT is not set")
    if not os.path.isfile(arguments.cells):
        raise MappingError(f"cell SPICE {arguments.cells} does not exist")

    module = read_module(arguments.netlist, arguments.top)
    netlist = Netlist(module, read_subcircuits(arguments.cells), arguments.power, arguments.ground)
    netlist.name_ports()
    netlist.name_internal_nets()
    body = netlist.instances()

    header = [
        f"* {arguments.top}, generated by tools/netlist_to_spice.py from {arguments.netlist}",
        "* do not edit, rebuild it from the RTL",
        f"* cells from {arguments.cells}",
        "",
        " ".join([".subckt", arguments.top] + [name for name, _, _ in netlist.ports] + [arguments.power, arguments.ground]),
    ]
    return "\n".join(header + body + [f".ends {arguments.top}", ""])


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--cells", default=default_cell_spice(), help="cell SPICE of the kit (default from PDK_ROOT)")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    arguments = parser.parse_args()

    try:
        text = convert(arguments)
    except MappingError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    # write through a temporary file so that make never sees half a netlist
    folder = os.path.dirname(arguments.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = arguments.output + ".partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(partial, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
