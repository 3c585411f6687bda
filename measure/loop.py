# Swing-loop headroom

from dataclasses import dataclass

import numpy as np

from . import MeasureError, say
from .cycles import Trace


@dataclass
class LoopDevices:
    integrator: str
    floor: object
    clamp: object


def parse(text):
    parts = [part.strip().lower() for part in text.split(",")]
    if len(parts) != 3 or not all(parts):
        raise MeasureError(f"--loop takes INTEGRATOR,FLOOR_DEVICE,CLAMP_DEVICE, not '{text}'")
    return parts


def parameter_vector(device, parameter):
    return f"@m.{device.name}.m{device.model}[{parameter}]"


def find(devices, name):
    found = [device for device in devices if device.name == name]
    if len(found) != 1:
        raise MeasureError(f"the netlist holds {len(found)} devices named {name}, not one")
    return found[0]


def locate(devices, text):
    """The integrator node, the floor follower that holds it from below and the amplifier device that drives it."""
    integrator, floor_name, clamp_name = parse(text)
    floor, clamp = find(devices, floor_name), find(devices, clamp_name)

    # check the roles against the netlist
    if floor.source != integrator:
        raise MeasureError(f"the floor follower {floor.name} has its source on {floor.source}, not on {integrator}")
    if integrator not in (clamp.drain, clamp.source):
        raise MeasureError(f"the amplifier device {clamp.name} does not drive {integrator}")
    return LoopDevices(integrator, floor, clamp)


def save_lines(loop):
    return [f".save {parameter_vector(loop.floor, 'vth')}", f".save {parameter_vector(loop.clamp, 'vdsat')}"]


def parameter(waves, device, name):
    key = parameter_vector(device, name).lower()
    for table in (waves.voltages, waves.currents):
        if key in table:
            return table[key]
    raise MeasureError(f"{waves.path.name} holds no {name} of {device.name} ({key})")


def headroom(waves, loop, start, stop):
    """Mean distance of the integrator above its floor and below its clamp, in V, over start to stop.

    The floor is the level at which the follower turns on: its gate less its threshold. The clamp is the top
    of the amplifier's output range: the source of its output device less that device's saturation voltage.
    """
    clamp_source = loop.clamp.source if loop.clamp.drain == loop.integrator else loop.clamp.drain
    integrator = waves.voltage(loop.integrator)
    floor = waves.voltage(loop.floor.gate) - np.abs(parameter(waves, loop.floor, "vth"))
    clamp = waves.voltage(clamp_source) - np.abs(parameter(waves, loop.clamp, "vdsat"))
    above = Trace(waves.time, integrator - floor, "integrator above its floor").mean(start, stop)
    below = Trace(waves.time, clamp - integrator, "integrator below its clamp").mean(start, stop)
    level = Trace(waves.time, integrator, loop.integrator).mean(start, stop)
    say(f"integrator {loop.integrator} at {level:.4f} V, {above * 1e3:.1f} mV above the turn-on of "
        f"{loop.floor.name} and {below * 1e3:.1f} mV below the saturation edge of {loop.clamp.name}")
    return above, below
