# ngspice raw files

import re
from pathlib import Path

import numpy as np

from . import MeasureError, ns, say

GROUND = ("0", "gnd")
TIME_RESOLUTION = 1e-14


class Waves:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.time = data[:, 0]
        self.voltages = {}
        self.currents = {}
        for column, name in enumerate(names):
            kind, key = classify(name)
            table = self.currents if kind == "current" else self.voltages
            table.setdefault(key, data[:, column])

    @property
    def start(self):
        return self.time[0]

    @property
    def stop(self):
        return self.time[-1]

    def has_voltage(self, node):
        node = node.lower()
        return node in GROUND or node in self.voltages

    def voltage(self, node):
        node = node.lower()
        if node in GROUND:
            return np.zeros_like(self.time)
        if node not in self.voltages:
            raise MeasureError(f"{self.path.name} holds no voltage of node {node} (saved: {self.listing()})")
        return self.voltages[node]

    def current(self, source):
        source = source.lower()
        if source not in self.currents:
            raise MeasureError(f"{self.path.name} holds no branch current of source {source} (saved: {self.listing()})")
        return self.currents[source]

    def listing(self, most=12):
        shown = ", ".join(self.names[1:most + 1])
        return shown + (", ..." if len(self.names) > most + 1 else "")


def classify(name):
    name = name.lower()
    if match := re.fullmatch(r"v\(([^,()]+)\)", name):
        return "voltage", match[1]
    if match := re.fullmatch(r"i\(([^,()]+)\)", name):
        return "current", match[1]
    if name.endswith("#branch"):
        return "current", name[: -len("#branch")]
    return "voltage", name


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck must write it")
    blob = path.read_bytes()
    header, body, binary = _split(blob, path)
    fields, names, kinds = _header(header, path)

    # check the plot
    plot = fields.get("plotname", "")
    if "transient" not in plot.lower():
        raise MeasureError(f"{path.name} holds the plot '{plot}', not a transient")
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path.name} holds complex data, not a transient")
    count, points = _count(fields, "no. variables", path), _count(fields, "no. points", path)
    if len(names) != count:
        raise MeasureError(f"{path.name} announces {count} variables but lists {len(names)}")
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path.name} does not start with the time vector")
    if points < 2:
        raise MeasureError(f"{path.name} holds {points} points, too few for a transient")

    # read the values
    data = _binary(body, count, points, path) if binary else _ascii(body, count, points, path)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path.name} holds a value that is not a number at point {row}")
    data = _ordered(data, path)
    waves = Waves(path, names, data)
    say(f"read {path.name} ({'binary' if binary else 'ascii'}), {count} vectors, {points} points, "
        f"{ns(waves.start)} to {ns(waves.stop)}")
    return waves


def _split(blob, path):
    for marker, binary in ((b"\nBinary:\n", True), (b"\nValues:\n", False)):
        at = blob.find(marker)
        if at >= 0:
            try:
                header = blob[:at].decode("ascii")
            except UnicodeDecodeError:
                raise MeasureError(f"{path.name} has a garbled header") from None
            return header, blob[at + len(marker):], binary
    raise MeasureError(f"{path.name} is not an ngspice raw file, or is cut off before its data")


def _header(text, path):
    if not text.startswith("Title:"):
        raise MeasureError(f"{path.name} is not an ngspice raw file (no title line)")
    fields, names, kinds = {}, [], []
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            for entry in lines[number + 1:]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise MeasureError(f"{path.name} has a garbled variable line: '{entry.strip()}'")
                names.append(parts[1])
                kinds.append(parts[2])
            break
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path.name} has a garbled header line: '{line.strip()}'")
        fields[key.strip().lower()] = value.strip()
    return fields, names, kinds


def _count(fields, key, path):
    text = fields.get(key, "")
    if not text.isdigit():
        raise MeasureError(f"{path.name} has no valid '{key}' line (read '{text}')")
    return int(text)


def _binary(body, count, points, path):
    size = count * points * 8
    if len(body) < size:
        raise MeasureError(f"{path.name} is truncated: {len(body)} bytes of data, {size} expected "
                           f"for {points} points of {count} vectors")
    rest = body[size:]
    if rest.strip(b"\n\x00 "):
        if rest.lstrip().startswith(b"Title:"):
            raise MeasureError(f"{path.name} holds more than one plot: write one transient plot")
        raise MeasureError(f"{path.name} has {len(rest)} bytes after its data: garbled or more points than announced")
    return np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)


def _ascii(body, count, points, path):
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name} has garbled values (not text)") from None
    tokens = text.split()
    if "Title:" in tokens:
        raise MeasureError(f"{path.name} holds more than one plot: write one transient plot")
    width = count + 1
    if len(tokens) < width * points:
        raise MeasureError(f"{path.name} is truncated: {len(tokens) // width} of {points} points")
    if len(tokens) > width * points:
        raise MeasureError(f"{path.name} has {len(tokens) - width * points} values more than announced")
    table = np.array(tokens, dtype=object).reshape(points, width)
    indices = table[:, 0]
    expected = np.arange(points).astype(str)
    if not np.array_equal(indices.astype(str), expected):
        row = int(np.argmax(indices.astype(str) != expected))
        raise MeasureError(f"{path.name} has a garbled point index at point {row} ('{indices[row]}')")
    try:
        return table[:, 1:].astype(float)
    except ValueError:
        bad = next(token for token in table[:, 1:].ravel() if not _is_number(token))
        raise MeasureError(f"{path.name} has a garbled value '{bad[:20]}'") from None


def _is_number(token):
    try:
        float(token)
        return True
    except ValueError:
        return False


def _ordered(data, path):
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path.name} is garbled: time runs backwards at point {row}")

    # Merge time points closer than 10 fs, keeping the later one. ngspice stacks such points at breakpoints, and a
    # cubic spline through their noise rings by several dB over the next RF cycles.
    if np.all(steps >= TIME_RESOLUTION):
        return data
    keep = np.append(steps >= TIME_RESOLUTION, True)
    return data[keep]
