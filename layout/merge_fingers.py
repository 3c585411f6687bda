#!/usr/bin/env python3
# Merge extracted transistor fingers

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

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
        words = [first.name, *first.nets, first.model]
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
    text = [item.line() if isinstance(item, Group) else item for item in output]
    return text, fingers_in, devices_out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("--most-fingers", type=int, default=None, metavar="N",
                        help="start a new device once a group holds N fingers (default: no limit)")
    arguments = parser.parse_args(argv)
    if arguments.most_fingers is not None and arguments.most_fingers < 1:
        parser.error("--most-fingers must be at least 1")

    # Read and merge
    print(f"merge_fingers: reading {arguments.extracted}")
    try:
        lines, fingers_in, devices_out = merge(logical_lines(arguments.extracted), arguments.most_fingers)
    except OSError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: error: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    if fingers_in == 0:
        print(f"merge_fingers: error: {arguments.extracted} holds no transistor", file=sys.stderr)
        return 1

    # Write
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("\n".join(lines) + "\n", encoding="utf-8")
    print(f"merge_fingers: {fingers_in} fingers into {devices_out} transistors, wrote {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
