# Thin-oxide device stress

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError, ns, say
from .raw import GROUND

THIN_OXIDE = re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?")
KIT_PREFIX = "sky130_fd_pr__"
KIT_CELL = "sky130_"
PAIRS = (("gd", 1, 0), ("gs", 1, 2), ("ds", 0, 2))


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    types: tuple
    block: str = ""


@dataclass
class Stress:
    device: Device
    volts: float
    pair: str
    time: float


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.top = []
        self.globals = set(GROUND)


def read_netlist(deck):
    deck = Path(deck)
    netlist = Netlist()
    _read_file(deck, netlist, title=True, seen=set())
    return netlist


def _logical_lines(path, title):
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    lines = text.split("\n")
    if title:
        lines = lines[1:]
    joined = []
    for line in lines:
        line = re.split(r";|\s\$\s|^\$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"{path} starts with a continuation line")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def _is_kit_model_file(path):
    root = os.environ.get("PDK_ROOT")
    resolved = path.resolve()
    if root and resolved.is_relative_to(Path(root).resolve()):
        return "libs.ref" not in resolved.parts
    return "libs.tech" in resolved.parts


def _read_file(path, netlist, title, seen):
    if path.resolve() in seen:
        raise MeasureError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    defining, skipping = None, None
    for original in _logical_lines(path, title):
        line = original.lower()
        words = line.split()
        card = words[0]

        # skip control blocks and library sections
        if skipping:
            if card == skipping:
                skipping = None
            continue
        if card == ".control":
            skipping = ".endc"
            continue
        if card == ".lib":
            if len(words) == 2:
                skipping = ".endl"
            continue
        if card == ".end":
            break

        # follow includes
        if card in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError(f"{path}: an .include without a file")
            # Keep the case of a path, which ngspice does too.
            target = Path(original.split()[1].strip("\"'"))
            target = target if target.is_absolute() else path.parent / target
            if _is_kit_model_file(target):
                continue
            if not target.is_file():
                raise MeasureError(f"{path} includes {target}, which is missing")
            _read_file(target, netlist, title=False, seen=seen)
            continue

        # collect subcircuits and instances
        if card == ".global":
            netlist.globals.update(words[1:])
        elif card == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: a .subckt without a name")
            ports = [word for word in _plain_words(words[2:]) if "=" not in word]
            defining = words[1]
            netlist.subckts.setdefault(defining, (ports, []))
        elif card == ".ends":
            defining = None
        elif card[0] in "xm":
            (netlist.subckts[defining][1] if defining else netlist.top).append(line)
    if defining:
        raise MeasureError(f"{path}: .subckt {defining} has no .ends")


def _plain_words(words):
    taken = []
    for word in words:
        if word == "params:":
            break
        taken.append(word)
    return taken


def _instance(line):
    # Glue expressions and "name = value" together before splitting the card.
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: match[0].replace(" ", ""), line)
    line = re.sub(r"\s*=\s*", "=", line)
    words = [word for word in _plain_words(line.split()) if "=" not in word]
    if words[0].startswith("m"):
        if len(words) < 6:
            raise MeasureError(f"a MOSFET card with too few fields: '{line}'")
        return words[0], words[1:5], words[5]
    if len(words) < 2:
        raise MeasureError(f"an instance card with no subcircuit: '{line}'")
    return words[0], words[1:-1], words[-1]


def flatten(netlist):
    devices = []
    _expand(netlist, netlist.top, prefix="", ports={}, types=[], devices=devices, stack=[])
    groups = Groups(netlist)
    for device in devices:
        device.block = groups.block(device.types)
    return devices


class Groups:
    """Finds the block of a device from the subcircuit types on its path."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.memo = {}

    def block(self, types):
        if not types:
            return "bench"

        # Look through a subcircuit that only groups blocks (burst_rf under burst_driver, for example).
        for model in types[1:]:
            if not self.grouping(model):
                return model
        return types[0]

    def grouping(self, model):
        models = [_instance(line)[2] for line in self.netlist.subckts[model][1]]
        if any(THIN_OXIDE.fullmatch(child) for child in models):
            return False
        holding = {child for child in models if child in self.netlist.subckts and not child.startswith(KIT_CELL)
                   and self.holds(child)}
        return len(holding) >= 2

    def holds(self, model):
        if model not in self.memo:
            self.memo[model] = False
            models = [_instance(line)[2] for line in self.netlist.subckts[model][1]]
            self.memo[model] = any(THIN_OXIDE.fullmatch(child) or child in self.netlist.subckts and self.holds(child)
                                   for child in models)
        return self.memo[model]


def _expand(netlist, lines, prefix, ports, types, devices, stack):
    def node(name):
        if name in ports:
            return ports[name]
        if name in netlist.globals:
            return "0" if name in GROUND else name
        return prefix + name

    for line in lines:
        name, nodes, model = _instance(line)
        path = prefix + name
        if THIN_OXIDE.fullmatch(model):
            if len(nodes) != 4:
                raise MeasureError(f"{path} ({model}) has {len(nodes)} nodes, not 4")
            drain, gate, source = (node(item) for item in nodes[:3])
            devices.append(Device(path, model, drain, gate, source, tuple(types)))
        elif model in netlist.subckts:
            formal, body = netlist.subckts[model]
            if len(formal) != len(nodes):
                raise MeasureError(f"{path} connects {len(nodes)} nodes to {model}, which has {len(formal)} ports")
            if model in stack:
                raise MeasureError(f"{path}: subcircuit {model} instantiates itself")
            mapping = {port: node(actual) for port, actual in zip(formal, nodes)}
            _expand(netlist, body, path + ".", mapping, types + [model], devices, stack + [model])
        elif name.startswith("x") and not model.startswith(KIT_PREFIX):
            raise MeasureError(f"{path} uses subcircuit {model}, which no file of the run defines")


def worst_stress(waves, devices, start=None):
    needed = sorted({node for device in devices for node in (device.drain, device.gate, device.source)})
    missing = [node for node in needed if not waves.has_voltage(node)]
    if missing:
        shown = ", ".join(missing[:8]) + (", ..." if len(missing) > 8 else "")
        raise MeasureError(f"vstress can't run: {len(missing)} device nodes are not in {waves.path.name} "
                           f"({shown}); the deck must save them")

    # compute each node pair once
    keep = slice(None) if start is None else waves.time >= start
    times = waves.time[keep]
    if not len(times):
        raise MeasureError(f"vstress can't run: the record ends before {ns(start)}")
    peaks = {}
    results = []
    for device in devices:
        terminals = (device.drain, device.gate, device.source)
        best = None
        for label, first, second in PAIRS:
            key = (terminals[first], terminals[second])
            if key not in peaks:
                difference = np.abs(waves.voltage(key[0])[keep] - waves.voltage(key[1])[keep])
                index = int(np.argmax(difference))
                peaks[key] = (float(difference[index]), float(times[index]))
            volts, time = peaks[key]
            if best is None or volts > best.volts:
                best = Stress(device, volts, label, time)
        results.append(best)
    return results


def largest(results):
    worst = results[0]
    for result in results[1:]:
        if result.volts > worst.volts:
            worst = result
    return worst


def by_block(results):
    blocks = {}
    for result in results:
        held = blocks.get(result.device.block)
        if held is None or result.volts > held.volts:
            blocks[result.device.block] = result
    return blocks


def device_stress(waves, deck, start=None, devices=None):
    if devices is None:
        devices = flatten(read_netlist(deck))
    if not devices:
        raise MeasureError(f"vstress can't run: {Path(deck).name} and its includes hold no thin-oxide MOSFET")
    if start is not None:
        say(f"device stress read from {ns(start)} on")
    results = worst_stress(waves, devices, start)
    blocks = by_block(results)
    say(f"{len(devices)} thin-oxide MOSFETs in {len(blocks)} blocks ({', '.join(sorted(blocks))})")
    worst = largest(results)
    for block, result in sorted(blocks.items()):
        say(f"block {block}: worst device {describe(result)}")
    say(f"worst device {describe(worst)}")
    return worst, blocks


def describe(result):
    return (f"{result.device.name} ({result.device.model}), |V{result.pair}| {result.volts:.4f} V "
            f"at {ns(result.time)}")


def figure_name(block):
    return "vstress_" + re.sub(r"\W", "_", block) + "_v"
