#!/usr/bin/env python3
# Merge extracted transistor fingers

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import numpy

SCALES = {
    "t": Decimal("1e12"),
    "g": Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k": Decimal("1e3"),
    "m": Decimal("1e-3"),
    "u": Decimal("1e-6"),
    "n": Decimal("1e-9"),
    "p": Decimal("1e-12"),
    "f": Decimal("1e-15"),
}
JUNCTION = ("ad", "as", "pd", "ps")
POLY_SHEET = 48.2
GATE_EXTENSION = 0.11
FINGER_KEYS = {"w", "l", "nf", *JUNCTION}
TRANSISTOR_MODEL = re.compile(r"fet|mos", re.IGNORECASE)


class NetlistError(Exception):
    pass


def number(text):
    lower = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lower.endswith(suffix) and len(lower) > len(suffix):
            mantissa, scale = lower[: -len(suffix)], SCALES[suffix]
            break
    else:
        mantissa, scale = lower, Decimal(1)
    try:
        value = Decimal(mantissa)
    except InvalidOperation:
        raise NetlistError(f"not a number: {text!r}") from None
    if not value.is_finite():
        raise NetlistError(f"not a number: {text!r}")
    return value * scale


def spelled(value):
    text = f"{value:f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text or "0"


def logical_lines(path):
    """Yield (line number, text) with '+' continuations joined."""
    pending = None
    with open(path, encoding="utf-8") as source:
        for count, raw in enumerate(source, start=1):
            line = raw.rstrip("\n")
            if line.startswith("+"):
                if pending is None:
                    raise NetlistError(f"line {count}: continuation with no line before it")
                pending = (pending[0], pending[1] + " " + line[1:].strip())
                continue
            if pending is not None:
                yield pending
            pending = (count, line)
    if pending is not None:
        yield pending


class Finger:
    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.nets = nets
        self.model = model
        self.parameters = parameters

    @classmethod
    def parse(cls, words):
        """Return a Finger for a transistor line, or None for any other subcircuit call."""
        positional = [word for word in words if "=" not in word]
        pairs = words[len(positional):]
        if any("=" not in word for word in pairs):
            raise NetlistError("positional word after a parameter")
        if len(positional) < 3:
            raise NetlistError("too few nodes for a subcircuit call")
        parameters = {}
        for pair in pairs:
            key, _, value = pair.partition("=")
            key = key.lower()
            if not key or not value:
                raise NetlistError(f"empty parameter {pair!r}")
            if key in parameters:
                raise NetlistError(f"parameter {key} given twice")
            parameters[key] = value
        name, *nets, model = positional
        values = {key: number(parameters[key]) for key in parameters}
        if not TRANSISTOR_MODEL.search(model) and not parameters.keys() & {"nf", *JUNCTION}:
            return None
        missing = sorted({"w", "l", *JUNCTION} - parameters.keys())
        if missing:
            raise NetlistError(f"transistor without {missing[0]}")
        if len(nets) != 4:
            raise NetlistError(f"a transistor needs four nets, found {len(nets)}")
        if "m" in parameters or "mult" in parameters:
            raise NetlistError("multiplied transistor")
        extra = parameters.keys() - FINGER_KEYS
        if extra:
            raise NetlistError(f"unexpected parameter {sorted(extra)[0]}")
        if "nf" not in values:
            values["nf"] = Decimal(1)
        count = values["nf"]
        if count <= 0 or count != count.to_integral_value():
            raise NetlistError(f"finger count {parameters['nf']!r} is not a positive integer")
        return cls(name, nets, model, values)

    def key(self):
        drain, gate, source, body = self.nets
        ends = tuple(sorted((drain, source)))
        finger_width = self.parameters["w"] / self.parameters["nf"]
        return (self.model.lower(), ends, gate, body, self.parameters["l"], finger_width)


class Group:
    def __init__(self, first):
        self.first = first
        self.width = Decimal(0)
        self.fingers = Decimal(0)
        self.members = 0
        self.junction = dict.fromkeys(JUNCTION, Decimal(0))
        self.gate = None

    def add(self, finger):
        values = finger.parameters
        self.width += values["w"]
        self.fingers += values["nf"]
        self.members += 1

        # Swap the drain and source figures of a finger drawn the other way round
        if finger.nets[0] == self.first.nets[0]:
            pairs = {"ad": "ad", "as": "as", "pd": "pd", "ps": "ps"}
        else:
            pairs = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        for key, taken in pairs.items():
            self.junction[key] += values[taken]

    def line(self):
        first = self.first
        drain, gate, source, body = first.nets
        words = [first.name, drain, self.gate or gate, source, body, first.model]
        words += [f"{key}={spelled(self.junction[key])}" for key in ("ad", "pd", "as", "ps")]
        words += [f"w={spelled(self.width)}", f"l={spelled(first.parameters['l'])}",
                  f"nf={spelled(self.fingers)}"]
        return " ".join(words)


def check_element(words):
    letter = words[0][0].upper()
    if letter in "CR":
        if len(words) < 4:
            raise NetlistError(f"{letter} element needs two nets and a value")
        if "=" not in words[3]:
            number(words[3])
    elif letter not in "DLMQ":
        raise NetlistError(f"unknown element {words[0]!r}")


def merge(lines, most=None):
    """Return the merged lines and counts of fingers in and devices out."""
    output = []
    groups = {}
    fingers_in = 0
    inside = False
    for count, line in lines:
        words = line.split()
        try:
            if not words or words[0].startswith("*"):
                output.append(line)
                continue
            head = words[0].lower()
            if head.startswith("."):
                if head == ".subckt":
                    if inside:
                        raise NetlistError(".subckt inside a .subckt")
                    inside = True
                    groups = {}
                elif head == ".ends":
                    if not inside:
                        raise NetlistError(".ends with no .subckt")
                    inside = False
                elif head != ".end":
                    raise NetlistError(f"unexpected control line {words[0]}")
                output.append(line)
                continue
            if head.startswith("x"):
                finger = Finger.parse(words)
                if finger is None:
                    output.append(line)
                    continue
                fingers_in += 1
                key = finger.key()
                group = groups.get(key)
                if group is None or (most and group.fingers + finger.parameters["nf"] > most):
                    group = groups[key] = Group(finger)
                    output.append(group)
                group.add(finger)
                continue
            check_element(words)
            output.append(line)
        except NetlistError as error:
            raise NetlistError(f"line {count}: {error}: {line.strip()}") from None
    if inside:
        raise NetlistError("missing .ends")
    devices_out = sum(isinstance(item, Group) for item in output)
    return output, fingers_in, devices_out


def net_of(node):
    return node.split(".", 1)[0].lower()


def read_gate_network(path):
    """Return the resistors, finger gates, capacitor plates and ports of a resistance extraction, by net."""
    resistors = {}
    fingers = {}
    plates = {}
    ports = set()
    for count, line in logical_lines(path):
        words = line.split()
        try:
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports.update(word.lower() for word in words[2:] if "=" not in word)
            elif head.startswith("r"):
                if len(words) < 4:
                    raise NetlistError("resistor needs two nets and a value")
                value = float(number(words[3]))
                if value < 0:
                    raise NetlistError("negative resistance")
                resistors.setdefault(net_of(words[1]), []).append((words[1], words[2], value))
            elif head.startswith("x"):
                finger = Finger.parse(words)
                if finger is not None:
                    gate = finger.nets[1]
                    fingers.setdefault(net_of(gate), []).append((gate, float(finger.parameters["w"])))
                elif any("cap_mim" in word.lower() for word in words):
                    plates.setdefault(net_of(words[1]), []).append(words[1])
        except NetlistError as error:
            raise NetlistError(f"line {count}: {error}: {line.strip()}") from None
    if not resistors:
        raise NetlistError("no resistor in the gate network")
    return resistors, fingers, plates, ports


def wiring_resistance(net, resistors, fingers, reference):
    """Series resistance of a gate net's wiring, from the power its fingers' currents dissipate in it.

    Every finger draws a current in proportion to its width. The resistors that join a finger's
    gate terminal to the bars stand for the finger's own poly, which is counted from the geometry
    instead, so they are dropped and the finger's current enters at their far ends.
    """
    terminals = {gate: width for gate, width in fingers}
    entries = {}
    kept = []
    for first, second, value in resistors:
        if first in terminals and second in terminals:
            raise NetlistError(f"{net}: resistor between two finger gates")
        if first in terminals or second in terminals:
            gate, end = (first, second) if first in terminals else (second, first)
            entries.setdefault(gate, []).append(end)
        else:
            kept.append((first, second, value))
    missing = sorted(set(terminals) - set(entries))
    if missing:
        raise NetlistError(f"{net}: finger gate {missing[0]} is not in the network")

    # Index every node but the reference
    nodes = {}
    for first, second, _ in kept:
        for node in (first, second):
            if node != reference and node not in nodes:
                nodes[node] = len(nodes)
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, value in kept:
        if value == 0:
            raise NetlistError(f"{net}: resistor of zero ohm between {first} and {second}")
        for node, other in ((first, second), (second, first)):
            if node in nodes:
                conductance[nodes[node], nodes[node]] += 1 / value
                if other in nodes:
                    conductance[nodes[node], nodes[other]] -= 1 / value

    # Draw a total of 1 A from the fingers
    total = sum(terminals.values())
    current = numpy.zeros(len(nodes))
    for gate, ends in entries.items():
        for end in ends:
            if end == reference:
                continue
            if end not in nodes:
                raise NetlistError(f"{net}: finger gate {gate} ends on a node with no wiring")
            current[nodes[end]] += terminals[gate] / total / len(ends)
    try:
        voltage = numpy.linalg.solve(conductance, current)
    except numpy.linalg.LinAlgError:
        raise NetlistError(f"{net}: wiring not connected to {reference}") from None
    resistance = float(current @ voltage)
    if not numpy.isfinite(resistance) or resistance < 0:
        raise NetlistError(f"{net}: wiring not connected to {reference}")
    return resistance


def gate_wiring(path):
    """Return each gate net's wiring resistance in ohm, keyed by lower-case net name."""
    resistors, fingers, plates, ports = read_gate_network(path)
    wiring = {}
    for net in sorted(resistors):
        if net not in fingers:
            raise NetlistError(f"{net}: no finger gate on the net")
        if net in ports:
            reference = next((node for first, second, _ in resistors[net] for node in (first, second)
                              if node.lower() == net), None)
        else:
            reference = (plates.get(net) or [None])[0]
        if reference is None:
            raise NetlistError(f"{net}: neither a port nor a capacitor plate to measure from")
        wiring[net] = wiring_resistance(net, resistors[net], fingers[net], reference)
    return wiring


def finger_resistance(group, ends, sheet, extension):
    """Gate resistance of a merged device's fingers, from the poly drawn in each finger.

    A finger fed at both ends acts as a twelfth of its poly, fed at one end as a third, and the poly
    between the diffusion and the contact bar adds at each end.
    """
    width = group.width / group.fingers
    length = group.first.parameters["l"]
    if ends == 2:
        squares = (width / 12 + extension / 2) / length
    else:
        squares = (width / 3 + extension) / length
    return float(squares) * sheet / float(group.fingers)


def add_gate_resistance(items, wiring, ends, sheet, extension):
    """Feed every merged device's gate through its fingers' poly and its net's wiring.

    Return the new items and, for each gate net, its wiring and its fingers' resistance in parallel.
    """
    output = []
    fingers = {}
    for item in items:
        if isinstance(item, Group) and item.first.nets[1].lower() in wiring:
            gate = item.first.nets[1]
            inner = f"{gate}_wiring"
            if gate not in fingers:
                fingers[gate] = 0.0
                output.append(f"Rwire_{gate} {gate} {inner} {wiring[gate.lower()]:.4g}")
            value = finger_resistance(item, ends, sheet, extension)
            item.gate = f"{item.first.name}_gate"
            output.append(f"R{item.first.name}_gate {inner} {item.gate} {value:.4g}")
            fingers[gate] += 1 / value
        output.append(item)
    unused = sorted(set(wiring) - {gate.lower() for gate in fingers})
    if unused:
        raise NetlistError(f"gate network net {unused[0]} drives no transistor in the netlist")
    return output, {gate: (wiring[gate.lower()], 1 / total) for gate, total in fingers.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("--most-fingers", type=int, default=None, metavar="N",
                        help="start a new device once a group holds N fingers (default: no limit)")
    parser.add_argument("--gate-network", type=Path, default=None, metavar="FILE",
                        help="resistance extraction of the gate nets; adds gate resistors to the merged devices")
    parser.add_argument("--gate-ends", type=int, choices=(1, 2), default=2,
                        help="ends at which every finger's gate is contacted (default: 2)")
    parser.add_argument("--poly-sheet", type=float, default=POLY_SHEET, metavar="OHM",
                        help=f"poly sheet resistance in ohm per square (default: {POLY_SHEET})")
    parser.add_argument("--gate-extension", type=float, default=GATE_EXTENSION, metavar="UM",
                        help=f"poly from the diffusion edge to the gate contact bar (default: {GATE_EXTENSION})")
    arguments = parser.parse_args(argv)
    if arguments.most_fingers is not None and arguments.most_fingers < 1:
        parser.error("--most-fingers must be at least 1")
    if arguments.poly_sheet <= 0 or arguments.gate_extension < 0:
        parser.error("--poly-sheet must be positive and --gate-extension not negative")

    # Read and merge
    print(f"merge_fingers: reading {arguments.extracted}")
    try:
        items, fingers_in, devices_out = merge(logical_lines(arguments.extracted), arguments.most_fingers)
        if fingers_in == 0:
            raise NetlistError("holds no transistor")
    except OSError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: error: {arguments.extracted}: {error}", file=sys.stderr)
        return 1

    # Feed the gates through their resistance
    gates = {}
    if arguments.gate_network is not None:
        print(f"merge_fingers: reading the gate network {arguments.gate_network}")
        try:
            wiring = gate_wiring(arguments.gate_network)
            items, gates = add_gate_resistance(items, wiring, arguments.gate_ends, arguments.poly_sheet,
                                               Decimal(str(arguments.gate_extension)))
        except OSError as error:
            print(f"merge_fingers: error: {error}", file=sys.stderr)
            return 1
        except NetlistError as error:
            print(f"merge_fingers: error: {arguments.gate_network}: {error}", file=sys.stderr)
            return 1

    # Report the gate resistance of each net
    for gate, (wire, poly) in sorted(gates.items()):
        print(f"merge_fingers: gate {gate}: wiring {wire:.3f} ohm, fingers {poly:.3f} ohm, "
              f"total {wire + poly:.3f} ohm")

    # Write
    lines = [item.line() if isinstance(item, Group) else item for item in items]
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("\n".join(lines) + "\n", encoding="utf-8")
    print(f"merge_fingers: {fingers_in} fingers into {devices_out} transistors, wrote {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
