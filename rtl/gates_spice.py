#!/usr/bin/env python3
# ============================================================================
# gates_spice.py: Yosys JSON netlist to a SPICE subcircuit of kit cells
# ============================================================================

import argparse
import json
import re
import sys

SUPPLIES  = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def read_subcircuits(text):
    """Pin order of every .subckt in a SPICE library."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"cell library: '{line.strip()}' has no name")
        name = fields[1]
        ports = [field for field in fields[2:] if "=" not in field]
        if name in pins:
            raise NetlistError(f"cell library: {name} defined twice")
        pins[name] = ports
    if not pins:
        raise NetlistError("cell library: no .subckt found")
    return pins


# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    if not name or not name[0].isalpha():
        name = "n_" + name
    return name


def name_nets(module, port_order):
    """Map each bit to a net name: ports by name, then public nets, then n<bit>."""
    ports = module.get("ports", {})
    if sorted(ports) != sorted(port_order):
        raise NetlistError(f"ports {sorted(ports)} differ from the order given {sorted(port_order)}")
    for supply in SUPPLIES:
        if supply in ports:
            raise NetlistError(f"port {supply} clashes with a supply")

    names = {}
    taken = {supply.lower() for supply in SUPPLIES} | {"0"}

    for port in port_order:
        bits = ports[port].get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {port} has {len(bits)} bits, one expected")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to a constant")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} are one net")
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", port):
            raise NetlistError(f"port {port} is not a SPICE name")
        names[bit] = port
        taken.add(port.lower())

    for net, entry in sorted(module.get("netnames", {}).items()):
        if entry.get("hide_name", 0):
            continue
        bits = entry.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(net if len(bits) == 1 else f"{net}_{index}")
            if name.lower() in taken:
                continue
            names[bit] = name
            taken.add(name.lower())

    return names


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

def convert(design, library_pins, top, port_order):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    names = name_nets(module, port_order)
    inputs = {module["ports"][port]["bits"][0] for port in port_order
              if module["ports"][port].get("direction") == "input"}

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"constant '{bit}' has no supply")
            return CONSTANTS[bit]
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")

    instances = []
    driven = set()
    loads = {}
    used = set()
    for number, (cell_name, cell) in enumerate(cells.items(), 1):
        kind = cell.get("type", "")
        if kind not in library_pins:
            raise NetlistError(f"cell {cell_name}: {kind} not in the cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        kit_pins = library_pins[kind]

        unknown = set(connections) - set(kit_pins)
        if unknown:
            raise NetlistError(f"cell {cell_name}: pins {sorted(unknown)} not on {kind}")

        nodes = []
        for pin in kit_pins:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell_name}: pin {pin} of {kind} not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            direction = directions.get(pin)
            if direction == "output":
                if bit in driven:
                    raise NetlistError(f"cell {cell_name}: net of pin {pin} has two drivers")
                if isinstance(bit, str):
                    raise NetlistError(f"cell {cell_name}: output {pin} tied to a constant")
                driven.add(bit)
            elif direction == "input":
                loads.setdefault(bit, f"{cell_name} pin {pin}")
            else:
                raise NetlistError(f"cell {cell_name}: pin {pin} has no direction")
            nodes.append(net(bit))

        instance = f"Xu{number}" if cell.get("hide_name", 0) else "X" + spice_name(cell_name)
        if instance.lower() in used:
            raise NetlistError(f"instance name {instance} used twice")
        used.add(instance.lower())
        instances.append((instance, nodes, kind))

    # Every load needs a driver, or a gate input floats in the simulation.
    for bit, where in loads.items():
        if isinstance(bit, str) or bit in driven or bit in inputs:
            continue
        raise NetlistError(f"{where}: net {net(bit)} has no driver")
    for port in port_order:
        entry = module["ports"][port]
        if entry.get("direction") == "output" and entry["bits"][0] not in driven:
            raise NetlistError(f"output {port} has no driver")

    return instances


def write(instances, top, port_order, source, wire_load_ff=0.0):
    if not wire_load_ff >= 0:
        raise NetlistError(f"wire load of {wire_load_ff} fF a pin")
    width = max(len(instance) for instance, _, _ in instances)
    lines = [f"* {top} gate netlist of kit cells, written by gates_spice.py from {source}",
             f".subckt {top} {' '.join(port_order)} {' '.join(SUPPLIES)}"]
    for instance, nodes, kind in instances:
        lines.append(f"{instance:<{width}} {' '.join(nodes)} {kind}")

    # estimated wire loads
    if wire_load_ff > 0:
        pins = {}
        for _, nodes, _ in instances:
            for node in nodes:
                if node not in SUPPLIES:
                    pins[node] = pins.get(node, 0) + 1
        for index, (node, count) in enumerate(sorted(pins.items()), 1):
            lines.append(f"{'CW' + str(index):<{width}} {node} VSS {count * wire_load_ff:g}f")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", required=True)
    parser.add_argument("--library", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port order, space separated")
    parser.add_argument("--output", required=True)
    parser.add_argument("--wire-load-ff", type=float, default=0.0, help="wire load a pin, fF")
    options = parser.parse_args(argv[1:])

    try:
        try:
            with open(options.json) as handle:
                design = json.load(handle)
            with open(options.library) as handle:
                library_pins = read_subcircuits(handle.read())
        except OSError as error:
            raise NetlistError(f"{error.filename}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise NetlistError(f"{options.json}: {error}") from None
        port_order = options.ports.split()
        instances = convert(design, library_pins, options.top, port_order)
        text = write(instances, options.top, port_order, options.json,
                     options.wire_load_ff)
        with open(options.output, "w") as handle:
            handle.write(text)
    except NetlistError as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
