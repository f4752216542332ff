#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_cells.py    Yosys JSON to SPICE netlist of kit cells
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import tempfile

SUPPLY_NETS = {
    "VPWR": "vdd",
    "VPB":  "vdd",
    "VGND": "vss",
    "VNB":  "vss",
}
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
INTERNAL_PATTERN = re.compile(r"n[0-9]+\Z")


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cell ports
# ============================================================================
def read_kit_ports(path):
    with open(path, encoding="utf-8") as handle:
        text = handle.read()

    # Join continuation lines before looking for .subckt headers.
    lines = []
    for raw in text.splitlines():
        stripped = raw.lstrip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        name, pins = fields[1], [field for field in fields[2:] if "=" not in field]
        if name in ports and ports[name] != pins:
            raise NetlistError(f"{path}: {name} defined twice with different ports")
        ports[name] = pins

    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# ============================================================================
# Yosys JSON
# ============================================================================
def load_module(path, top):
    with open(path, encoding="utf-8") as handle:
        try:
            design = json.load(handle)
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path}: no modules section")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path}: module {top} not found")
    return module


def source_name(module, json_path):
    source = module.get("attributes", {}).get("src", "")
    source = source.split("|")[0]
    source = re.sub(r":[0-9][0-9.\-]*\Z", "", source)
    return source or json_path


def bit_index(port, position):
    width = len(port["bits"])
    offset = port.get("offset", 0)
    if port.get("upto", 0):
        return offset + width - 1 - position
    return offset + position


# ============================================================================
# Netlist
# ============================================================================
def port_nets(module):
    ports = module.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise NetlistError("top module has no ports")

    names = {}
    directions = {}
    order = []
    for port_name, port in ports.items():
        if not NAME_PATTERN.match(port_name):
            raise NetlistError(f"port name {port_name} cannot be used in SPICE")
        bits = port.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port_name} has no bits")

        for position, bit in enumerate(bits):
            net = port_name if len(bits) == 1 else f"{port_name}{bit_index(port, position)}"
            if net in ("vdd", "vss") or INTERNAL_PATTERN.match(net):
                raise NetlistError(f"port net {net} clashes with a supply or internal net")
            if not isinstance(bit, int):
                raise NetlistError(f"port {net} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {net} share one net")
            names[bit] = net
            directions[bit] = port.get("direction")
            order.append(net)

    if len(set(order)) != len(order):
        raise NetlistError("port bits collide after renaming")
    return order, names, directions


def instance_lines(module, kit_ports, port_names, port_directions):
    cells = module.get("cells")
    if not isinstance(cells, dict):
        raise NetlistError("top module has no cells section")

    def net_name(bit):
        return port_names.get(bit, f"n{bit}")

    drivers = {}
    loads = set()
    lines = []
    instances = set()
    for cell_name, cell in cells.items():
        cell_type = cell.get("type", "")
        if cell_type not in kit_ports:
            raise NetlistError(f"cell {cell_name}: {cell_type} has no subcircuit in the kit")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", cell_name)
        if instance in instances:
            raise NetlistError(f"cell {cell_name}: instance name {instance} used twice")
        instances.add(instance)

        connections = cell.get("connections", {})
        pin_directions = cell.get("port_directions", {})
        kit_pins = kit_ports[cell_type]
        for pin in connections:
            if pin not in kit_pins:
                raise NetlistError(f"cell {cell_name}: pin {pin} is not a port of {cell_type}")
            if pin in SUPPLY_NETS:
                raise NetlistError(f"cell {cell_name}: supply pin {pin} is connected in the netlist")

        nets = []
        for pin in kit_pins:
            if pin in SUPPLY_NETS:
                nets.append(SUPPLY_NETS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"cell {cell_name}: pin {pin} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name}: pin {pin} is tied to constant {bit!r}")

            direction = pin_directions.get(pin)
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {net_name(bit)} is driven by {drivers[bit]} and {cell_name}")
                drivers[bit] = cell_name
            elif direction == "input":
                loads.add(bit)
            else:
                raise NetlistError(f"cell {cell_name}: pin {pin} has no direction in the JSON")
            nets.append(net_name(bit))

        lines.append(" ".join([instance] + nets + [cell_type]))

    # Drive checks
    for bit, direction in port_directions.items():
        if direction == "output" and bit not in drivers:
            raise NetlistError(f"output {port_names[bit]} is not driven by a cell")
        if direction == "input" and bit in drivers:
            raise NetlistError(f"input {port_names[bit]} is driven by {drivers[bit]}")
    for bit in sorted(loads):
        if bit not in drivers and port_directions.get(bit) != "input":
            raise NetlistError(f"net {net_name(bit)} has no driver")

    return lines


def build_netlist(json_path, kit_path, top):
    kit_ports = read_kit_ports(kit_path)
    module = load_module(json_path, top)
    order, names, directions = port_nets(module)
    lines = instance_lines(module, kit_ports, names, directions)

    text = [
        f"* Generated by scripts/netlist_cells.py from {source_name(module, json_path)}. Do not edit.",
        f".subckt {top} " + " ".join(order + ["vdd", "vss"]),
        *lines,
        f".ends {top}",
    ]
    return "\n".join(text) + "\n"


def write_atomic(path, text):
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temp_path = tempfile.mkstemp(dir=folder, prefix=".netlist_cells.", suffix=".tmp")
    # mkstemp creates the file as 0600. Give it the usual umask permissions.
    umask = os.umask(0)
    os.umask(umask)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temp_path, 0o666 & ~umask)
        os.replace(temp_path, path)
    except BaseException:
        os.unlink(temp_path)
        raise


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a SPICE subcircuit of kit cells from a Yosys JSON netlist.")
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--kit", required=True, help="kit cell SPICE file")
    parser.add_argument("--top", required=True, help="top module name")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        text = build_netlist(args.json, args.kit, args.top)
        write_atomic(args.out, text)
    except NetlistError as error:
        print(f"netlist_cells: error: {error}", file=sys.stderr)
        return 1
    except (OSError, UnicodeDecodeError) as error:
        print(f"netlist_cells: error: {error}", file=sys.stderr)
        return 1
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        print(f"netlist_cells: error: {args.json}: malformed netlist ({error!r})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
