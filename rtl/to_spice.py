#!/usr/bin/env python3
"""Gate netlist to transistor-level SPICE"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLY = "VDDD"
GROUND = "VSS"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
CONSTANTS = {"0": GROUND, "1": SUPPLY}

# Wire load estimate
# Metal 1 at 0.17 fF/um over 4 um for a driver and its first load and 6 um for each
# further load, which is the spread of a block of about 30 cells.
WIRE_FF_PER_UM = 0.17
WIRE_BASE_UM = 4.0
WIRE_PER_LOAD_UM = 6.0


class NetlistError(Exception):
    pass


def kit_cell_spice():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_pin_orders(path):
    """Pin order of every .subckt in a SPICE file, continuation lines included."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError(f"{path}: no .subckt found")
    return orders


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.strip("_") or "net"


def top_module(design, top):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist (found {', '.join(sorted(modules)) or 'none'})")
    return modules[top]


def port_nets(module):
    """SPICE port names in declaration order, vector bits from the lowest index up."""
    ports = []
    names = {}
    for name, port in module.get("ports", {}).items():
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name}: direction {port.get('direction')} is not supported")
        bits = port["bits"]
        offset = port.get("offset", 0)
        for index, bit in enumerate(bits):
            label = spice_name(name) + (str(offset + index) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                raise NetlistError(f"port {label} is tied to {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} share one net; buffer one of them")
            names[bit] = label
            ports.append(label)
    return ports, names


def net_names(module, names):
    """A SPICE name for every net bit: its port, else its shortest public name."""
    taken = set(names.values()) | {SUPPLY, GROUND}
    candidates = {}
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name", 0):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                label = name if len(net["bits"]) == 1 else f"{name}[{net.get('offset', 0) + index}]"
                candidates.setdefault(bit, []).append(label)
    for bit, labels in candidates.items():
        if bit in names:
            continue
        for label in sorted(labels, key=lambda label: (label.count("."), len(label), label)):
            label = spice_name(label)
            if label not in taken:
                names[bit] = label
                taken.add(label)
                break
    return names


def node(bit, names, where):
    if isinstance(bit, str):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        raise NetlistError(f"{where} is tied to {bit!r}")
    if bit not in names:
        label = f"n{bit}"
        while label in names.values():
            label += "_"
        names[bit] = label
    return names[bit]


def instances(module, pin_orders, names):
    lines = []
    loads = {}
    used = set()
    for index, (name, cell) in enumerate(sorted(module.get("cells", {}).items()), start=1):
        kind = cell["type"]
        if kind not in pin_orders:
            raise NetlistError(f"cell {name}: type {kind} is not in the kit's cell netlists")
        public = not name.startswith("$")
        label = "X" + (spice_name(name) if public else str(index))
        while label in used:
            label += "_"
        used.add(label)
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(pin_orders[kind])
        if unknown:
            raise NetlistError(f"cell {name}: pins {', '.join(sorted(unknown))} not on {kind}")
        pins = []
        for pin in pin_orders[kind]:
            if pin in POWER_PINS:
                pins.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) == "input" or pin not in directions:
                    raise NetlistError(f"cell {name}: input {pin} is not connected")
                pins.append(f"{label}_{pin}_open")
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {name}: pin {pin} has {len(bits)} bits")
            net = node(bits[0], names, f"cell {name} pin {pin}")
            pins.append(net)
            if net not in (SUPPLY, GROUND):
                loads[net] = loads.get(net, 0) + 1
        lines.append(f"{label} {' '.join(pins)} {kind}")
    return lines, loads


def wire_loads(loads, ports):
    lines = []
    for net in sorted(loads):
        pins = loads[net] + (1 if net in ports else 0)
        length = WIRE_BASE_UM + WIRE_PER_LOAD_UM * max(pins - 2, 0)
        lines.append(f"Cw_{net} {net} {GROUND} {WIRE_FF_PER_UM * length:.3g}f")
    return lines


def convert(design, top, pin_orders):
    module = top_module(design, top)
    ports, names = port_nets(module)
    names = net_names(module, names)
    cells, loads = instances(module, pin_orders, names)
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    for port in ports:
        if port not in loads:
            raise NetlistError(f"port {port} reaches no cell")
    text = [f"* {top.replace('_', ' ').capitalize()} on sky130_fd_sc_hd",
            f".subckt {top} {SUPPLY} {GROUND} {' '.join(ports)}"]
    text += cells
    text.append("")
    text.append("* estimated wire loads")
    text += wire_loads(loads, set(ports))
    text.append(f".ends {top}")
    return "\n".join(text) + "\n", len(cells), len(loads)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="burst_sequencer")
    parser.add_argument("--cells", default=None, help="SPICE file of the kit's cells")
    args = parser.parse_args(argv)

    cells_path = Path(args.cells) if args.cells else kit_cell_spice()
    try:
        print(f"reading pin orders from {cells_path}")
        pin_orders = read_pin_orders(cells_path)
        print(f"reading {args.netlist}")
        design = json.loads(Path(args.netlist).read_text())
        text, count, nets = convert(design, args.top, pin_orders)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}: {count} cells, {nets} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
