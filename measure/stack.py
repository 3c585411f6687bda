# Stacked output devices

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError, ns, say
from .cycles import Trace, grid

CONDUCTION_SHARE = 0.02
WIRING_SUFFIX = "_wiring"
POINTS_PER_DEGREE = 2


@dataclass
class Side:
    drain: str
    middle: str
    top: list
    bottom: list


def channel(device):
    return device.drain, device.source


def other(device, node):
    return device.source if device.drain == node else device.drain


def device_side(devices, drain):
    """The node that the top devices of a drain sit on.

    The merged output stage feeds each drain port through its wiring resistance, so its devices sit on
    the cell's own node PORT_wiring, where PORT is the drain's last name.
    """
    nodes = {node for device in devices for node in channel(device)}
    if drain in nodes:
        return drain
    parent, _, leaf = drain.rpartition(".")
    prefix = parent + "." if parent else ""
    found = sorted(node for node in nodes if node.startswith(prefix) and node.endswith(f".{leaf}{WIRING_SUFFIX}"))
    if len(found) == 1:
        say(f"the devices of drain {drain} sit on its wiring node {found[0]}")
        return found[0]
    return drain


def find_sides(devices, drains):
    """The stack under each drain: top devices from the drain to a middle node, bottom devices below it."""
    sides = []
    for drain in drains:
        drain = device_side(devices, drain)
        top = [device for device in devices if drain in channel(device) and device.drain != device.source]
        middles = {other(device, drain) for device in top}
        if len(middles) != 1:
            raise MeasureError(f"the devices on drain {drain} lead to {len(middles)} middle nodes "
                               f"({', '.join(sorted(middles)) or 'none'}), not one stack")
        middle = middles.pop()
        bottom = [device for device in devices if middle in channel(device) and device not in top]
        if not bottom:
            raise MeasureError(f"no bottom device hangs under the middle node {middle} of drain {drain}")
        sides.append(Side(drain, middle, top, bottom))
        say(f"stack on {drain}: {len(top)} top and {len(bottom)} bottom devices about {middle}")
    return sides


def current_vector(device):
    """Drain current of a kit device as ngspice saves it: the MOSFET inside the kit's subcircuit."""
    return f"@m.{device.name}.m{device.model}[id]"


def save_lines(sides):
    return [f".save {current_vector(device)}" for side in sides for device in side.bottom]


def bottom_current(waves, side):
    # ngspice gives id as a magnitude in the channel's own direction, so the sum needs no orientation.
    total = 0.0
    for device in side.bottom:
        total = total + np.abs(waves.current(current_vector(device)))
    return Trace(waves.time, total, f"bottom current of {side.drain}")


def conduction(waves, sides, starts, period):
    """Worst conduction angle in degrees: share of each cycle with the bottom current above 2% of its peak."""
    points = 360 * POINTS_PER_DEGREE
    worst = None
    for side in sides:
        current = bottom_current(waves, side).at(grid(starts, period, points))
        peaks = np.max(current, axis=1)
        if np.min(peaks) <= 0:
            raise MeasureError(f"the bottom devices of {side.drain} carry no current in a read cycle")
        conducting = current > CONDUCTION_SHARE * peaks[:, None]
        degrees = float(np.mean(np.sum(conducting, axis=1))) / POINTS_PER_DEGREE
        say(f"bottom devices of {side.drain}: peak {np.mean(peaks) * 1e3:.4g} mA, above "
            f"{CONDUCTION_SHARE:.0%} of it for {degrees:.2f} degrees")
        if worst is None or degrees > worst:
            worst = degrees
    return worst


def peak_difference(waves, first, second, start, stop):
    trace = Trace(waves.time, np.abs(waves.voltage(first) - waves.voltage(second)), f"{first}-{second}")
    return trace.maximum(start, stop)


def sharing(waves, sides, start, stop):
    """Worst |bottom |Vgd| peak less top |Vds| peak| over the sides, read from start to stop."""
    worst = None
    for side in sides:
        gate_drain = max(peak_difference(waves, device.gate, side.middle, start, stop) for device in side.bottom)
        drain_source = max(peak_difference(waves, side.drain, side.middle, start, stop) for device in side.top)
        difference = abs(gate_drain - drain_source)
        say(f"stack on {side.drain} from {ns(start)} to {ns(stop)}: bottom |Vgd| {gate_drain:.4f} V, "
            f"top |Vds| {drain_source:.4f} V, apart by {difference:.4f} V")
        if worst is None or difference > worst:
            worst = difference
    if worst is None or not math.isfinite(worst):
        raise MeasureError("no stack to compare")
    return worst
