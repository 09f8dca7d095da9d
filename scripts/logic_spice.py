#!/usr/bin/env python3
"""Write a mapped Yosys JSON netlist as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
BUFFER_CELL = ("sky130_fd_sc_hd__buf_1", "A", "X")
TIE_CELL = ("sky130_fd_sc_hd__conb_1", "HI", "LO")


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit SPICE {path}: {error}")

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not pins:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return pins


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text.lstrip("\\"))
    name = re.sub(r"_+", "_", name).strip("_")
    if not name or not name[0].isalpha():
        name = "n_" + name
    return name


def flat_names(name, width):
    base = spice_name(name)
    if width == 1:
        return [base]
    return [f"{base}{index}" for index in range(width)]


def load_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
        modules = design["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"cannot parse Yosys JSON {path}: {error}")
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    return modules, modules[top]


def pin_directions(modules, cell_name, cell):
    directions = dict(cell.get("port_directions", {}))
    library = modules.get(cell["type"])
    if library:
        for pin, port in library.get("ports", {}).items():
            directions.setdefault(pin, port["direction"])
    return directions


class Writer:
    def __init__(self, modules, module, kit_pins, port_order=None):
        self.modules = modules
        self.port_order = port_order
        self.module = module
        self.kit_pins = kit_pins
        self.names = {}
        self.taken = {"vdd", "vss"}
        self.instances = []
        self.count = 0

    def unique(self, name):
        candidate = name
        suffix = 1
        while candidate in self.taken:
            candidate = f"{name}_{suffix}"
            suffix += 1
        self.taken.add(candidate)
        return candidate

    def instance(self, cell_type, connections):
        if cell_type not in self.kit_pins:
            raise NetlistError(f"cell {cell_type} has no subcircuit in the kit SPICE")
        nodes = []
        for pin in self.kit_pins[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                raise NetlistError(f"pin {pin} of a {cell_type} has no connection")
        self.count += 1
        self.instances.append((f"X{self.count}", nodes, cell_type))

    def ports(self):
        ports = self.module["ports"]
        names = list(ports)
        if self.port_order is not None:
            if sorted(self.port_order) != sorted(names):
                raise NetlistError("the ports differ from those of the netlist that sets their order")
            names = self.port_order
        order = []
        for name in names:
            port = ports[name]
            direction = port.get("direction")
            if direction not in ("input", "output"):
                raise NetlistError(f"port {name} has unsupported direction {direction}")
            for node, bit in zip(flat_names(name, len(port["bits"])), port["bits"]):
                if node in self.taken:
                    raise NetlistError(f"port node {node} is not unique")
                self.taken.add(node)
                order.append((node, bit, direction))
        return order

    def bind_ports(self, order):
        # an output that shares its net with an earlier port, or is a
        # constant, is driven through a cell to keep the port nodes distinct
        for node, bit, direction in order:
            if bit in CONSTANTS:
                if direction != "output":
                    raise NetlistError(f"input port {node} is tied to a constant")
                cell, high, low = TIE_CELL
                spare = self.unique(f"{node}_tie")
                pins = {high: node, low: spare} if bit == "1" else {high: spare, low: node}
                self.instance(cell, pins)
            elif isinstance(bit, str):
                raise NetlistError(f"port {node} is undriven ({bit})")
            elif bit in self.names:
                if direction != "output":
                    raise NetlistError(f"input port {node} is an alias of {self.names[bit]}")
                cell, source, sink = BUFFER_CELL
                self.instance(cell, {source: self.names[bit], sink: node})
            else:
                self.names[bit] = node

    def name_internal(self):
        for name, net in sorted(self.module.get("netnames", {}).items()):
            if net.get("hide_name"):
                continue
            for node, bit in zip(flat_names(name, len(net["bits"])), net["bits"]):
                if isinstance(bit, int) and bit not in self.names:
                    self.names[bit] = self.unique(node)

    def node(self, bit):
        if bit not in self.names:
            self.names[bit] = self.unique(f"n{bit}")
        return self.names[bit]

    def cells(self, inputs):
        driven = set(inputs)
        loads = []
        for cell_name, cell in self.module.get("cells", {}).items():
            cell_type = cell["type"]
            if cell_type not in self.kit_pins:
                raise NetlistError(f"cell {cell_name} of type {cell_type} has no subcircuit in the kit SPICE")
            directions = pin_directions(self.modules, cell_name, cell)
            connections = cell.get("connections", {})
            nodes = {}
            for pin in self.kit_pins[cell_type]:
                if pin in SUPPLY_PINS:
                    continue
                bits = connections.get(pin)
                direction = directions.get(pin)
                if direction is None:
                    raise NetlistError(f"pin {pin} of {cell_name} ({cell_type}) has no known direction")
                if not bits:
                    if direction == "output":
                        nodes[pin] = self.unique(f"{spice_name(cell_name)}_{pin.lower()}")
                        continue
                    raise NetlistError(f"input pin {pin} of {cell_name} ({cell_type}) is unconnected")
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {cell_name} ({cell_type}) is {len(bits)} bits wide")
                bit = bits[0]
                if bit in CONSTANTS and direction == "input":
                    nodes[pin] = CONSTANTS[bit]
                elif isinstance(bit, int):
                    nodes[pin] = self.node(bit)
                    if direction == "output":
                        driven.add(bit)
                    else:
                        loads.append((bit, pin, cell_name))
                else:
                    raise NetlistError(f"pin {pin} of {cell_name} ({cell_type}) is tied to {bit}")
            extra = set(connections) - set(self.kit_pins[cell_type])
            if extra:
                raise NetlistError(f"{cell_name} ({cell_type}) connects pins missing from the kit: {sorted(extra)}")
            self.instance(cell_type, nodes)

        for bit, pin, cell_name in loads:
            if bit not in driven:
                raise NetlistError(f"input pin {pin} of {cell_name} sits on undriven net {self.names[bit]}")
        return driven

    def write(self, top, script, source):
        order = self.ports()
        self.bind_ports(order)
        self.name_internal()
        inputs = [bit for _, bit, direction in order if direction == "input" and isinstance(bit, int)]
        driven = self.cells(inputs)
        for node, bit, direction in order:
            if direction == "output" and isinstance(bit, int) and bit not in driven:
                raise NetlistError(f"output port {node} is undriven")

        lines = [f"* generated by {script} from {source}, do not edit", ""]
        lines += wrap(f".subckt {top}", [node for node, _, _ in order] + ["vdd", "vss"])
        for name, nodes, cell_type in self.instances:
            lines += wrap(name, nodes + [cell_type])
        lines.append(f".ends {top}")
        return "\n".join(lines) + "\n"


def wrap(head, fields, width=100):
    lines = [head]
    for field in fields:
        if len(lines[-1]) + 1 + len(field) > width:
            lines.append("+")
        lines[-1] += " " + field
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON of the mapped design")
    parser.add_argument("--kit", required=True, help="kit cell SPICE (sky130_fd_sc_hd.spice)")
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--port-order", metavar="JSON",
                        help="Yosys JSON whose top module sets the port order, since the routed netlist reorders them")
    args = parser.parse_args()

    try:
        kit_pins = read_kit_pins(args.kit)
        modules, module = load_module(args.json, args.top)
        order = list(load_module(args.port_order, args.top)[1]["ports"]) if args.port_order else None
        text = Writer(modules, module, kit_pins, order).write(args.top, "scripts/logic_spice.py", Path(args.json).name)
    except NetlistError as error:
        sys.exit(f"logic_spice: {error}")
    except (KeyError, TypeError, AttributeError) as error:
        sys.exit(f"logic_spice: cannot parse Yosys JSON {args.json}: malformed entry {error!r}")

    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
