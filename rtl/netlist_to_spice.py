#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
CONSTANTS = {"0": "vss", "1": "vdd"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


# KIT
def read_kit_pins(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


# JSON
def member(container, key, kind, where):
    value = container.get(key) if isinstance(container, dict) else None
    if not isinstance(value, kind):
        raise NetlistError(f"{where}: no valid '{key}' entry")
    return value


def load_top(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: garbled JSON ({error})")

    modules = member(data, "modules", dict, path)
    blackboxes = {}
    designs = []
    for name, module in modules.items():
        if not isinstance(module, dict):
            raise NetlistError(f"{path}: module {name} is not a JSON object")
        if "blackbox" in (module.get("attributes") or {}):
            blackboxes[name] = module
        else:
            designs.append(name)
    if len(designs) != 1:
        raise NetlistError(f"{path}: expected one module besides the cell blackboxes, found {len(designs)}")
    return designs[0], modules[designs[0]], blackboxes


# NET NAMES
def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
    # A node called 0 would be ground, so names that start with a digit get a letter.
    return "n" + name if name[0].isdigit() else name


def unique(name, taken):
    # SPICE names are case-insensitive, so collisions are checked in lower case.
    candidate = name
    suffix = 1
    while candidate.lower() in taken:
        candidate = f"{name}_{suffix}"
        suffix += 1
    taken.add(candidate.lower())
    return candidate


def name_nets(module, ports, cells, where):
    node = {}
    taken = {"vdd", "vss"}
    for port, bit in ports:
        if bit in node:
            raise NetlistError(f"{where}: ports {node[bit]} and {port} are one net and need a buffer cell")
        if spice_name(port).lower() in taken:
            raise NetlistError(f"{where}: port {port} clashes with another port or a supply")
        node[bit] = spice_name(port)
        taken.add(node[bit].lower())

    # Named wires win over generated ones, and wider vectors over narrower
    # ones, which keeps a shift chain under one name.
    candidates = {}
    for name, net in member(module, "netnames", dict, where).items():
        bits = member(net, "bits", list, f"{where}: net {name}")
        generated = bool(net.get("hide_name")) or name.lstrip("\\").startswith(("_", "$"))
        offset = net.get("offset", 0)
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in node:
                continue
            label = name
            if len(bits) > 1:
                index = offset + (len(bits) - 1 - position if net.get("upto") else position)
                label = f"{name}[{index}]"
            key = (generated, -len(bits), label)
            if bit not in candidates or key < candidates[bit]:
                candidates[bit] = key
    for cell in cells.values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in node and bit not in candidates:
                    candidates[bit] = (True, 0, f"n{bit}")
    for bit in sorted(candidates, key=lambda bit: candidates[bit]):
        node[bit] = unique(spice_name(candidates[bit][2]), taken)
    return node, taken


# CONVERSION
def convert(netlist_path, kit_spice, port_order=None):
    top, module, blackboxes = load_top(netlist_path)
    where = f"{netlist_path}: {top}"
    kit_pins = read_kit_pins(kit_spice)

    # PORTS
    declared = member(module, "ports", dict, where)
    order = port_order or list(declared)
    if sorted(order) != sorted(declared):
        raise NetlistError(f"{where}: ports are {' '.join(declared)}, not {' '.join(order)}")
    ports = []
    for port in order:
        direction = member(declared[port], "direction", str, f"{where}: port {port}")
        bits = member(declared[port], "bits", list, f"{where}: port {port}")
        if direction not in ("input", "output"):
            raise NetlistError(f"{where}: port {port} is {direction}, which the subcircuit cannot map")
        if len(bits) != 1:
            raise NetlistError(f"{where}: port {port} has {len(bits)} bits, and only single-bit ports can be mapped")
        if not isinstance(bits[0], int):
            raise NetlistError(f"{where}: port {port} is tied to the constant {bits[0]}")
        ports.append((port, bits[0]))

    # CELL CHECKS
    cells = member(module, "cells", dict, where)
    for name, cell in cells.items():
        label = f"{where}: cell {name}"
        cell_type = member(cell, "type", str, label)
        if not cell_type.startswith(CELL_PREFIX) or cell_type not in kit_pins:
            raise NetlistError(f"{label}: unknown cell {cell_type}")
        for pin, bits in member(cell, "connections", dict, label).items():
            if pin not in kit_pins[cell_type] or pin in POWER_PINS:
                raise NetlistError(f"{label}: {cell_type} has no signal pin {pin}")
            if not isinstance(bits, list):
                raise NetlistError(f"{label}: pin {pin} has no list of bits")
            if len(bits) > 1:
                raise NetlistError(f"{label}: pin {pin} is connected to {len(bits)} bits")
            if bits and not isinstance(bits[0], int) and bits[0] not in CONSTANTS:
                raise NetlistError(f"{label}: pin {pin} is connected to the undriven value {bits[0]}")

    node, taken = name_nets(module, ports, cells, where)

    # INSTANCES
    lines = []
    instance_names = set()
    for name, cell in cells.items():
        label = f"{where}: cell {name}"
        cell_type = cell["type"]
        connections = cell["connections"]
        directions = dict(cell.get("port_directions") or {})
        for pin, value in blackboxes.get(cell_type, {}).get("ports", {}).items():
            directions.setdefault(pin, value.get("direction"))

        nodes = []
        for pin in kit_pins[cell_type]:
            bits = connections.get(pin) or []
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif bits:
                nodes.append(node.get(bits[0]) or CONSTANTS[bits[0]])
            elif directions.get(pin) == "output":
                # An output left open gets a floating node of its own.
                nodes.append(unique(f"{spice_name(name)}_{pin}_open", taken))
            else:
                raise NetlistError(f"{label}: pin {pin} of {cell_type} is missing")
        instance = unique("X" + spice_name(name), instance_names)
        lines.append(f"{instance} {' '.join(nodes)} {cell_type}")

    header = [
        f"* Generated by rtl/netlist_to_spice.py from {netlist_path}, do not edit",
        "",
        f".subckt {top} {' '.join(node[bit] for _, bit in ports)} vdd vss",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""]), len(lines)


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd"
    arguments = argparse.ArgumentParser(description="Convert a Yosys JSON netlist of kit cells to a SPICE subcircuit.")
    arguments.add_argument("netlist", help="netlist from Yosys write_json")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--kit-spice", default=f"{library}/spice/sky130_fd_sc_hd.spice")
    arguments.add_argument("--ports", help="subcircuit port order, separated by spaces (default: the netlist's own)")
    options = arguments.parse_args()

    try:
        spice, cell_count = convert(options.netlist, options.kit_spice, options.ports and options.ports.split())
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist_to_spice.py: error: {error}")
    except (TypeError, AttributeError, KeyError, ValueError) as error:
        sys.exit(f"netlist_to_spice.py: error: {options.netlist}: unexpected JSON structure ({error!r})")

    # Write through a temporary file so that a failed run leaves no partial netlist.
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(spice)
    temporary.replace(output)
    print(f"{output}: {cell_count} cells")


if __name__ == "__main__":
    main()
