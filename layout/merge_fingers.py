#!/usr/bin/env python3
# Merge extracted transistor fingers

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import numpy
import scipy.sparse
import scipy.sparse.linalg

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
GATE_NETS = ("GP", "GN", "GTP", "GTN")
SUPPLY_NETS = ("VSS", "DP", "DN")

# Layers of the wiring: Magic's tech line, the kit's parameter and its nominal value. The kit gives
# via2 and via3 the same values, and metal 1 and 2, and metal 3 and 4, but each keeps its own name.
LAYERS = (
    ("poly", "resist (allpolynonres)/active", "sw_rp1", 48.2),
    ("licon", "contact pc,xpc", "sw_rcp1", 145.0),
    ("li", "resist (allli)/locali", "sw_rl1", 12.3),
    ("mcon", "contact mcon", "sw_rcl1", 9.3),
    ("via1", "contact m2c", "sw_rcvia", 4.5),
    ("via2", "contact m3c", "sw_rcvia2", 3.41),
    ("via3", "contact via3", "sw_rcvia3", 3.41),
    ("via4", "contact via4", "sw_rcvia4", 3.41),
    ("metal1", "resist (allm1)/metal1", "sw_sky130_fd_pr__res_generic_m1_rs", 0.124),
    ("metal2", "resist (allm2)/metal2", "sw_sky130_fd_pr__res_generic_m2_rs", 0.124),
    ("metal3", "resist (allm3)/metal3", "sw_sky130_fd_pr__res_generic_m3_rs", 0.046),
    ("metal4", "resist (allm4)/metal4", "sw_sky130_fd_pr__res_generic_m4_rs", 0.046),
    ("metal5", "resist (allm5)/metal5", "sw_sky130_fd_pr__res_generic_m5_rs", 0.0275),
)
SMALLEST_SHARE = 1e-6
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
        self.replaced = {}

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
        nets = [self.replaced.get(place, net) for place, net in enumerate(first.nets)]
        words = [first.name, *nets, first.model]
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


class Network:
    """Resistor networks of a resistance extraction, with the fingers and capacitor plates on them."""

    def __init__(self, path):
        self.path = path
        self.resistors = {}
        self.fingers = []
        self.plates = {}
        self.ports = set()
        for count, line in logical_lines(path):
            words = line.split()
            try:
                if not words or words[0].startswith("*"):
                    continue
                head = words[0].lower()
                if head == ".subckt":
                    self.ports.update(word.lower() for word in words[2:] if "=" not in word)
                elif head.startswith("r"):
                    if len(words) < 4:
                        raise NetlistError("resistor needs two nets and a value")
                    value = float(number(words[3]))
                    if value <= 0:
                        raise NetlistError("resistance not above zero")
                    if net_of(words[1]) != net_of(words[2]):
                        raise NetlistError("resistor between two nets")
                    self.resistors.setdefault(net_of(words[1]), []).append((words[1], words[2], value))
                elif head.startswith("x"):
                    finger = Finger.parse(words)
                    if finger is not None:
                        self.fingers.append(finger)
                    elif any("cap_mim" in word.lower() for word in words):
                        self.plates.setdefault(net_of(words[1]), []).append(words[1])
            except NetlistError as error:
                raise NetlistError(f"{path}: line {count}: {error}: {line.strip()}") from None
        if not self.resistors:
            raise NetlistError(f"{path}: no resistor network")

    def reference(self, net):
        """The node that a net is measured from: its port, or else its capacitor plate."""
        nodes = {node for first, second, _ in self.resistors[net] for node in (first, second)}
        if net in self.ports:
            found = [node for node in nodes if node.lower() == net]
        else:
            found = [plate for plate in self.plates.get(net, []) if plate in nodes]
        if not found:
            raise NetlistError(f"{self.path}: {net}: neither a port nor a capacitor plate to measure from")
        return found[0]


def reachable(resistors, start):
    """Nodes joined to start through the resistors."""
    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    found = {start}
    waiting = [start]
    while waiting:
        for other in neighbours.get(waiting.pop(), []):
            if other not in found:
                found.add(other)
                waiting.append(other)
    return found


def dissipation(net, resistors, loads, reference):
    """Power that each set of currents (amperes by node) drawn through the resistors from reference dissipates.

    Nodes that are not joined to reference are left out; a current drawn at one of them is an error.
    """
    joined = reachable(resistors, reference)
    for currents in loads:
        loose = sorted(node for node, current in currents.items() if current and node not in joined)
        if loose:
            raise NetlistError(f"{net}: node {loose[0]} is not connected to {reference}")
    nodes = {node: place for place, node in enumerate(sorted(joined - {reference}))}
    if not nodes:
        return [0.0 for _ in loads]
    rows, columns, values = [], [], []
    for first, second, value in resistors:
        if first not in joined:
            continue
        for node, other in ((first, second), (second, first)):
            if node in nodes:
                rows.append(nodes[node])
                columns.append(nodes[node])
                values.append(1 / value)
                if other in nodes:
                    rows.append(nodes[node])
                    columns.append(nodes[other])
                    values.append(-1 / value)
    conductance = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes)))
    drawn = numpy.zeros((len(nodes), len(loads)))
    for column, currents in enumerate(loads):
        for node, current in currents.items():
            if node in nodes:
                drawn[nodes[node], column] += current
    try:
        voltage = scipy.sparse.linalg.splu(conductance).solve(drawn)
    except RuntimeError:
        raise NetlistError(f"{net}: wiring not connected to {reference}") from None
    powers = [float(drawn[:, column] @ voltage[:, column]) for column in range(len(loads))]
    if not all(numpy.isfinite(power) and power >= 0 for power in powers):
        raise NetlistError(f"{net}: wiring not connected to {reference}")
    return powers


def gate_currents(network, net):
    """Currents drawn from a gate net's wiring, 1 A in all, each finger's in proportion to its width.

    The resistors that join a finger's gate terminal to the bars stand for the finger's own poly, which
    is counted from the geometry instead, so they are dropped and the finger's current enters at their
    far ends. Every finger must reach the wiring at two ends or more.
    """
    fingers = [finger for finger in network.fingers if net_of(finger.nets[1]) == net]
    if not fingers:
        raise NetlistError(f"{network.path}: {net}: no finger gate on the net")
    terminals = {finger.nets[1]: finger for finger in fingers}
    ends = {gate: [] for gate in terminals}
    kept = []
    for first, second, value in network.resistors[net]:
        if first in terminals and second in terminals:
            raise NetlistError(f"{network.path}: {net}: resistor between two finger gates")
        if first in terminals:
            ends[first].append(second)
        elif second in terminals:
            ends[second].append(first)
        else:
            kept.append((first, second, value))
    reference = network.reference(net)
    joined = reachable(kept, reference)
    total = sum(float(finger.parameters["w"]) for finger in fingers)
    currents = {}
    for gate, finger in sorted(terminals.items()):
        contacted = sorted({end for end in ends[gate] if end in joined})
        if len(contacted) < 2:
            raise NetlistError(f"{network.path}: {net}: finger {finger.name} ({gate}) reaches the gate wiring "
                               f"at {len(contacted)} end{'' if len(contacted) == 1 else 's'}, not at both")
        for end in contacted:
            currents[end] = currents.get(end, 0.0) + float(finger.parameters["w"]) / total / len(contacted)
    return kept, reference, currents


def supply_currents(network, net):
    """Currents drawn at the finger terminals of a ground or drain net, 1 A for each gate net's fingers.

    Every finger with one of its source or drain on the net draws in proportion to its width, and the
    fingers are grouped by their gate net. Dummies, with both on the net, draw nothing.
    """
    groups = {}
    for finger in network.fingers:
        drain, gate, source, _ = finger.nets
        on_net = [node for node in (drain, source) if net_of(node) == net]
        if len(on_net) == 1 and net_of(gate) != net:
            groups.setdefault(net_of(gate), []).append((on_net[0], float(finger.parameters["w"])))
    if not groups:
        raise NetlistError(f"{network.path}: {net}: no finger has its source or drain on the net")
    currents = {}
    for group, terminals in groups.items():
        total = sum(width for _, width in terminals)
        drawn = currents[group] = {}
        for node, width in terminals:
            drawn[node] = drawn.get(node, 0.0) + width / total
    return currents


def net_resistance(network, net):
    """Series resistance of a net's wiring, by the group of fingers that draw through it.

    A gate net gives {"": ohms}. A ground or drain net gives each gate net's group alone, and "" for
    all the groups at once, each drawing an equal share.
    """
    if net.upper() in GATE_NETS:
        resistors, reference, currents = gate_currents(network, net)
        return {"": dissipation(net, resistors, [currents], reference)[0]}
    reference = network.reference(net)
    resistors = network.resistors[net]
    groups = supply_currents(network, net)
    loads = dict(groups)
    if len(groups) > 1:
        together = loads[""] = {}
        for group, currents in groups.items():
            for node, current in currents.items():
                together[node] = together.get(node, 0.0) + current / len(groups)
    return dict(zip(loads, dissipation(net, resistors, list(loads.values()), reference)))


def read_steps(path):
    """Magic's value of each layer (milliohm) in the typical extraction and in its raised and lowered ones."""
    steps = {}
    names = {name for name, *_ in LAYERS}
    for count, line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 4 or words[0] not in names:
                raise NetlistError("expected a layer and three values")
            typical, raised, lowered = (float(number(word)) for word in words[1:])
            if not lowered < typical < raised:
                raise NetlistError("values not lowered, typical, raised")
        except NetlistError as error:
            raise NetlistError(f"{path}: line {count}: {error}: {line.strip()}") from None
        steps[words[0]] = (typical, raised, lowered)
    missing = sorted(names - set(steps))
    if missing:
        raise NetlistError(f"{path}: no step for {missing[0]}")
    return steps


def layer_shares(folder):
    """Each net's wiring resistance split by layer, from the extractions in folder.

    The reduced resistance is homogeneous of degree one in the layers' values, so it is the sum over the
    layers of each value times the derivative by it, the share that layer dissipates. Each derivative is a
    central difference between the extractions with that layer raised and lowered. What the listed
    layers do not account for is the diffusion and its contacts, which the transistor model carries.
    Returns {(net, group): (ohms, {layer: ohms})}.
    """
    steps = read_steps(folder / "steps.txt")
    typical = Network(folder / "typical" / "pa_core_wiring.spice")
    nets = sorted(set(typical.resistors) & {net.lower() for net in GATE_NETS + SUPPLY_NETS})
    if not nets:
        raise NetlistError(f"{typical.path}: no gate, ground or drain network")
    found = {}
    for net in nets:
        for group, ohms in net_resistance(typical, net).items():
            found[(net, group)] = (ohms, {})
    for layer, _, _, _ in LAYERS:
        value, raised, lowered = steps[layer]
        ends = {}
        for direction in ("raised", "lowered"):
            network = Network(folder / f"{layer}_{direction}" / "pa_core_wiring.spice")
            if set(network.resistors) != set(typical.resistors):
                raise NetlistError(f"{network.path}: not the nets of {typical.path}")
            ends[direction] = {(net, group): ohms for net in nets
                               for group, ohms in net_resistance(network, net).items()}
        for key, (_, shares) in found.items():
            if key not in ends["raised"] or key not in ends["lowered"]:
                raise NetlistError(f"{folder}: {layer}: the fingers of {key[0]} differ between extractions")
            slope = (ends["raised"][key] - ends["lowered"][key]) / ((raised - lowered) / value)
            shares[layer] = slope
    return found


def series_split(shares, net):
    """Common and own resistance of two groups that draw through one net, by layer.

    With fractions a and b of the current, the common part carries both and each own part its group's,
    so that each group alone and both together dissipate as measured.
    """
    groups = sorted(group for group in shares if group)
    if len(groups) == 1:
        return {"": shares[groups[0]]}
    if len(groups) != 2:
        raise NetlistError(f"{net}: {len(groups)} groups of fingers, where two at most can be split")
    fraction = 0.5
    together = shares[""]
    layers = together[1].keys()

    def combine(pick):
        return (pick(together[0], *(shares[group][0] for group in groups)),
                {layer: pick(together[1][layer], *(shares[group][1][layer] for group in groups))
                 for layer in layers})

    common = combine(lambda both, first, second: (both - fraction ** 2 * (first + second)) / (1 - 2 * fraction ** 2))
    split = {"": common}
    for place, group in enumerate(groups):
        split[group] = combine(lambda both, first, second, place=place:
                               (first, second)[place] - (both - fraction ** 2 * (first + second)) / (1 - 2 * fraction ** 2))
    for group, (ohms, _) in split.items():
        if ohms < 0:
            raise NetlistError(f"{net}: the {'common' if not group else group} part comes out negative ({ohms:.4g} ohm)")
    return split


def scaled(shares):
    """A resistor's value and the scale that carries each layer's share to the corner's parameters.

    signoff reads a resistor's value as a plain number, so the value stays at the typical and the
    corner's parameters enter through the scale, which is exactly 1 at the typical.
    """
    ohms = sum(shares.values())
    if ohms <= 0:
        raise NetlistError(f"wiring resistance {ohms:.4g} ohm is not above zero")
    terms = []
    for layer, _, parameter, nominal in LAYERS:
        fraction = shares.get(layer, 0.0) / ohms
        if abs(fraction) >= SMALLEST_SHARE:
            sign = "-" if fraction < 0 else ("+" if terms else "")
            terms.append(f"{sign}{abs(fraction):.5g}*{parameter}/{nominal:g}")
    return f"{ohms:.5g} scale={{{''.join(terms)}}}"


def at_values(shares, values):
    """Resistance with every layer's parameter at the given values."""
    return sum(share * values[parameter] / nominal for layer, _, parameter, nominal in LAYERS
               for name, share in shares.items() if name == layer)


def wire(items, found, sheet, extension):
    """Feed the merged devices through the wiring of their gate, ground and drain nets.

    Return the new items, and by resistor name its layer shares in ohm.
    """
    output = []
    written = {}
    by_net = {}
    for (net, group), value in found.items():
        by_net.setdefault(net, {})[group] = value
    splits = {net: series_split(groups, net) for net, groups in by_net.items() if net.upper() in SUPPLY_NETS}
    names = {}

    def add(name, first, second, shares):
        written[name] = shares
        output.append(f"{name} {first} {second} {scaled(shares)}")

    used = set()
    for item in items:
        if isinstance(item, Group):
            gate = item.first.nets[1]
            if gate.lower() in by_net and gate.upper() in GATE_NETS:
                inner = f"{gate}_wiring"
                if gate.lower() not in used:
                    used.add(gate.lower())
                    add(f"Rwire_{gate}", gate, inner, by_net[gate.lower()][""][1])
                poly = finger_resistance(item, sheet, extension)
                item.replaced[1] = f"{item.first.name}_gate"
                add(f"R{item.first.name}_gate", inner, item.replaced[1], {"poly": poly})
            for place in (0, 2):
                net = item.first.nets[place]
                other = item.first.nets[2 - place]
                if net.lower() not in splits or other == net:
                    continue
                split = splits[net.lower()]
                inner = names.setdefault(net.lower(), f"{net}_wiring")
                if net.lower() not in used:
                    used.add(net.lower())
                    add(f"Rsd_{net}", net, inner, split[""][1])
                group = gate.lower()
                if len(split) > 1:
                    if group not in split:
                        raise NetlistError(f"{net}: device {item.first.name} has a gate net the wiring does not know")
                    own = f"{net}_{gate}"
                    if (net.lower(), group) not in used:
                        used.add((net.lower(), group))
                        add(f"Rsd_{net}_{gate}", inner, own, split[group][1])
                    item.replaced[place] = own
                else:
                    item.replaced[place] = inner
        output.append(item)
    unused = sorted(set(by_net) - {key for key in used if isinstance(key, str)})
    if unused:
        raise NetlistError(f"wiring net {unused[0]} reaches no transistor in the netlist")
    return output, written


def finger_resistance(group, sheet, extension):
    """Gate resistance of a merged device's fingers, from the poly drawn in each finger.

    A finger fed at both ends acts as a twelfth of its poly, and the poly between the diffusion and the
    contact bar adds in parallel from both ends.
    """
    width = group.width / group.fingers
    length = group.first.parameters["l"]
    squares = (width / 12 + extension / 2) / length
    return float(squares) * sheet / float(group.fingers)


def corner_values(path):
    """The kit's resistor parameters from one of its parameters_res files."""
    values = {}
    pattern = re.compile(r"\.param\s+(\w+)\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}")
    for _, line in logical_lines(path):
        match = pattern.match(line.strip())
        if match:
            values[match[1]] = float(match[2]) + float(match[3])
    missing = sorted({parameter for _, _, parameter, _ in LAYERS} - set(values))
    if missing:
        raise NetlistError(f"{path}: no parameter {missing[0]}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("--most-fingers", type=int, default=None, metavar="N",
                        help="start a new device once a group holds N fingers (default: no limit)")
    parser.add_argument("--wiring", type=Path, default=None, metavar="FOLDER",
                        help="resistance extractions of the gate, ground and drain nets (steps.txt, typical/ and "
                             "each layer raised and lowered); adds their resistance to the merged devices")
    parser.add_argument("--corners", type=Path, nargs=2, default=None, metavar=("HIGH", "LOW"),
                        help="the kit's parameters_res files whose values the report gives beside the typical")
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

    # Feed the devices through their wiring
    written = {}
    corners = None
    if arguments.wiring is not None:
        print(f"merge_fingers: reading the wiring extractions in {arguments.wiring}")
        try:
            found = layer_shares(arguments.wiring)
            items, written = wire(items, found, arguments.poly_sheet, Decimal(str(arguments.gate_extension)))
            if arguments.corners:
                corners = [corner_values(path) for path in arguments.corners]
        except OSError as error:
            print(f"merge_fingers: error: {error}", file=sys.stderr)
            return 1
        except NetlistError as error:
            print(f"merge_fingers: error: {error}", file=sys.stderr)
            return 1

        # Report each wiring resistor and what its layers leave to the transistor model
        for (net, group), (ohms, shares) in sorted(found.items()):
            rest = ohms - sum(shares.values())
            print(f"merge_fingers: {net} {group or 'all'}: {ohms:.4f} ohm, {rest:.4f} ohm of it in diffusion and contacts")
        for name, shares in written.items():
            if not name.startswith(("Rwire_", "Rsd_")):
                continue
            line = f"merge_fingers: {name}: {sum(shares.values()):.4f} ohm"
            if corners:
                high, low = (at_values(shares, values) for values in corners)
                line += f", {high:.4f} high, {low:.4f} low"
            print(line)

    # Write
    lines = [item.line() if isinstance(item, Group) else item for item in items]
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("\n".join(lines) + "\n", encoding="utf-8")
    print(f"merge_fingers: {fingers_in} fingers into {devices_out} transistors, wrote {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
