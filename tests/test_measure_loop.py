# Swing-loop headroom

import math

import numpy as np
import pytest

from conftest import CASES, RF
from measure import MeasureError
from measure import loop as swing_loop
from measure import savelist, stress
from measure.raw import Waves

LOOP = "xdut.xbias.int,xdut.xbias.xmf4,xdut.xbias.xmb"
FLOOR_VECTOR = "@m.xdut.xbias.xmf4.msky130_fd_pr__nfet_01v8[vth]"
CLAMP_VECTOR = "@m.xdut.xbias.xmb.msky130_fd_pr__pfet_01v8[vdsat]"
START, STOP = 20e-9, 40e-9


def waves(integrator=0.9, gate=1.3, vth=0.5, tail=1.6, vdsat=-0.2, drop=()):
    time = np.linspace(0, STOP, 4001)
    ripple = 0.03 * np.sin(2 * math.pi * RF * time)
    columns = {"time": time,
               "v(xdut.xbias.int)": integrator + ripple,
               "v(xdut.xbias.vf2)": np.full_like(time, gate),
               "v(xdut.xbias.tail)": np.full_like(time, tail),
               FLOOR_VECTOR: np.full_like(time, vth),
               CLAMP_VECTOR: np.full_like(time, vdsat)}
    for name in drop:
        columns.pop(name)
    names = list(columns)
    return Waves("waves.raw", names, np.column_stack([columns[name] for name in names]))


def devices(clamp_reversed=False):
    netlist = stress.read_netlist(CASES / "loop_deck.sp")
    found = stress.flatten(netlist)
    if clamp_reversed:
        for device in found:
            if device.name == "xdut.xbias.xmb":
                device.drain, device.source = device.source, device.drain
    return found


def test_headroom_known_answer():
    print("integrator at 0.9 V, floor at 1.3 - 0.5 V, clamp at 1.6 - 0.2 V")
    above, below = swing_loop.headroom(waves(), swing_loop.locate(devices(), LOOP), START, STOP)
    assert above == pytest.approx(0.100, abs=1e-4)
    assert below == pytest.approx(0.500, abs=1e-4)


def test_headroom_follows_the_integrator_both_ways():
    print("a lower integrator is nearer its floor and further from its clamp, and the reverse")
    loop = swing_loop.locate(devices(), LOOP)
    low = swing_loop.headroom(waves(integrator=0.82), loop, START, STOP)
    high = swing_loop.headroom(waves(integrator=1.35), loop, START, STOP)
    assert low == pytest.approx((0.020, 0.580), abs=1e-4)
    assert high == pytest.approx((0.550, 0.050), abs=1e-4)


def test_headroom_below_the_floor_is_negative():
    print("an integrator held under the follower's turn-on reads below zero")
    above, _ = swing_loop.headroom(waves(integrator=0.75), swing_loop.locate(devices(), LOOP), START, STOP)
    assert above == pytest.approx(-0.050, abs=1e-4)


def test_clamp_device_either_orientation():
    print("the clamp device's source is found whichever terminal faces the integrator")
    loop = swing_loop.locate(devices(clamp_reversed=True), LOOP)
    _, below = swing_loop.headroom(waves(), loop, START, STOP)
    assert below == pytest.approx(0.500, abs=1e-4)


def test_threshold_sign_does_not_matter():
    print("a threshold or saturation voltage given with either sign counts by its size")
    loop = swing_loop.locate(devices(), LOOP)
    assert swing_loop.headroom(waves(vth=-0.5, vdsat=0.2), loop, START, STOP) == pytest.approx((0.1, 0.5), abs=1e-4)


@pytest.mark.parametrize("text", ["xdut.xbias.int,xdut.xbias.xmb,xdut.xbias.xmf4",
                                  "xdut.xbias.vf2,xdut.xbias.xmf4,xdut.xbias.xmb"])
def test_roles_swapped_fail(text):
    print(f"roles that the netlist contradicts fail: {text}")
    with pytest.raises(MeasureError):
        swing_loop.locate(devices(), text)


@pytest.mark.parametrize("text", ["xdut.xbias.int,xdut.xbias.xmf9,xdut.xbias.xmb", "xdut.xbias.int,xdut.xbias.xmf4",
                                  "xdut.xbias.int,,xdut.xbias.xmb"])
def test_missing_device_or_garbled_option_fails(text):
    print(f"an unknown device or a garbled option fails: {text}")
    with pytest.raises(MeasureError):
        swing_loop.locate(devices(), text)


@pytest.mark.parametrize("missing", ["v(xdut.xbias.int)", "v(xdut.xbias.tail)", FLOOR_VECTOR, CLAMP_VECTOR])
def test_missing_vector_fails(missing):
    print(f"a record without {missing} fails")
    with pytest.raises(MeasureError):
        swing_loop.headroom(waves(drop=[missing]), swing_loop.locate(devices(), LOOP), START, STOP)


def test_save_lines_name_both_parameters():
    print("the node list saves the follower's threshold and the amplifier's saturation voltage")
    lines = savelist.save_lines(CASES / "loop_deck.sp", [], loop=LOOP)
    assert f".save {FLOOR_VECTOR}" in lines
    assert f".save {CLAMP_VECTOR}" in lines
