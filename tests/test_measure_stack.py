# Conduction angle and stack sharing

import math

import numpy as np
import pytest

from conftest import RF, sine, time_axis, write_folder
from test_measure_drive import drive_columns
from measure import savelist

STACK_CELLS = """\
* stacked test cell
.subckt pa_stack VSS GP GN VCAS DP DN
XB1P MIDP GP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XB2P VSS GP MIDP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XTP DP GTP MIDP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XBN MIDN GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1 as=1 pd=4 ps=4
XTN MIDN GTN DN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1 as=1 pd=4 ps=4
XD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=1 as=1 pd=4 ps=4
.ends pa_stack
"""

STACK_DECK = """\
* stacked test deck
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
Xdut 0 gp gn vcas dp dn pa_stack
.end
"""

MIDDLE_V, GATE_DC, GATE_PEAK = 0.9, 0.3, 0.5


def current_name(device):
    return f"i(@m.xdut.{device}.msky130_fd_pr__nfet_01v8[id])"


def pulse(time, angle_deg, peak):
    """Cosine-topped pulse that conducts for exactly angle_deg of each cycle."""
    floor = math.cos(math.radians(angle_deg) / 2)
    shape = np.maximum(0.0, np.cos(2 * math.pi * RF * time) - floor) / (1 - floor)
    return peak * shape


def expected_angle(angle_deg, share=0.02):
    floor = math.cos(math.radians(angle_deg) / 2)
    return 2 * math.degrees(math.acos(floor + share * (1 - floor)))


def stack_columns(time, angle_p=150.0, angle_n=200.0, swap_sides=False):
    columns = drive_columns(time, swap_sides=swap_sides)
    columns["v(dp)"] = columns.pop("v(xdut.dp)")
    columns["v(dn)"] = columns.pop("v(xdut.dn)")
    columns["v(xdut.midp)"] = np.full_like(time, MIDDLE_V)
    columns["v(xdut.midn)"] = np.full_like(time, MIDDLE_V)
    columns["v(gp)"] = GATE_DC + sine(time, GATE_PEAK)
    columns["v(gn)"] = GATE_DC + sine(time, GATE_PEAK, math.pi)
    columns["v(xdut.gtp)"] = np.full_like(time, 1.4)
    columns["v(xdut.gtn)"] = np.full_like(time, 1.4)
    columns["v(vcas)"] = np.full_like(time, 1.4)

    # Halve the P side over two devices, one of them turned round, as an extraction may give.
    columns[current_name("xb1p")] = pulse(time, angle_p, 20e-3)
    columns[current_name("xb2p")] = pulse(time, angle_p, 20e-3)
    columns[current_name("xbn")] = pulse(time, angle_n, 40e-3)
    return columns


def run_stack(tmp_path, measure, columns, *extra):
    folder = write_folder(tmp_path, columns, deck=STACK_DECK, cells=STACK_CELLS)
    return measure("drive", "--dir", folder, "--stack", "--drains", "dp,dn", *extra)


@pytest.mark.parametrize("angles", [(150.0, 200.0), (200.0, 150.0)], ids=["n_wider", "p_wider"])
def test_conduction_of_known_pulses_in_both_orders(tmp_path, measure, angles):
    print(f"stack: cosine pulses of {angles[0]:g} (P) and {angles[1]:g} (N) degrees, 2% threshold")
    time = time_axis(60e-9, per_cycle=200)
    outcome = run_stack(tmp_path, measure, stack_columns(time, *angles))
    assert outcome.code == 0
    assert outcome.figures["conduction_deg"] == pytest.approx(expected_angle(200.0), abs=1.0)


def test_class_b_pulse_reads_under_180(tmp_path, measure):
    print("stack: a class-B half sine reads 180 degrees less the 2% tails")
    time = time_axis(60e-9, per_cycle=200)
    outcome = run_stack(tmp_path, measure, stack_columns(time, 180.0, 180.0))
    assert outcome.figures["conduction_deg"] == pytest.approx(expected_angle(180.0), abs=1.0)
    assert outcome.figures["conduction_deg"] < 180.0


@pytest.mark.parametrize("swap", [False, True], ids=["n_worse", "p_worse"])
def test_sharing_of_known_waveforms_in_both_orders(tmp_path, measure, swap):
    print(f"stack: bottom |Vgd| 1.10 V on both sides, top |Vds| 1.95 and 2.15 V, sides swapped {swap}")
    time = time_axis(60e-9, per_cycle=200)
    outcome = run_stack(tmp_path, measure, stack_columns(time, swap_sides=swap))
    bottom = MIDDLE_V - (GATE_DC - GATE_PEAK)
    top = 1.80 + 1.25 - MIDDLE_V
    assert outcome.figures["sharing_v"] == pytest.approx(top - bottom, abs=5e-3)
    assert outcome.figures["drain_peak_v"] == pytest.approx(1.80 + 1.25, abs=5e-3)


WIRED_CELLS = (STACK_CELLS.replace("XTP DP GTP", "XTP DP_wiring GTP").replace("GTN DN VSS", "GTN DN_wiring VSS")
               .replace(".ends", "Rsd_DP DP DP_wiring 0.6\nRsd_DN DN DN_wiring 0.6\n.ends"))
WIRING_DROP = 0.1


@pytest.mark.parametrize("swap", [False, True], ids=["n_worse", "p_worse"])
def test_sharing_on_the_wiring_nodes(tmp_path, measure, swap):
    print(f"stack: top devices behind drain wiring that drops {WIRING_DROP} V, sides swapped {swap}")
    time = time_axis(60e-9, per_cycle=200)
    columns = stack_columns(time, swap_sides=swap)
    columns["v(xdut.dp_wiring)"] = columns["v(dp)"] - WIRING_DROP
    columns["v(xdut.dn_wiring)"] = columns["v(dn)"] - WIRING_DROP
    folder = write_folder(tmp_path, columns, deck=STACK_DECK, cells=WIRED_CELLS)
    outcome = measure("drive", "--dir", folder, "--stack", "--drains", "dp,dn")
    assert outcome.code == 0
    bottom = MIDDLE_V - (GATE_DC - GATE_PEAK)
    top = 1.80 + 1.25 - WIRING_DROP - MIDDLE_V
    assert outcome.figures["sharing_v"] == pytest.approx(top - bottom, abs=5e-3)
    assert outcome.figures["drain_peak_v"] == pytest.approx(1.80 + 1.25, abs=5e-3)


def test_missing_bottom_current_fails(tmp_path, measure):
    print("stack: a bottom device whose current was not saved must fail")
    time = time_axis(60e-9, per_cycle=200)
    columns = stack_columns(time)
    del columns[current_name("xb2p")]
    outcome = run_stack(tmp_path, measure, columns)
    assert outcome.code != 0
    assert "xb2p" in outcome.err
    assert "conduction_deg" not in outcome.figures


def test_drain_without_stack_fails(tmp_path, measure):
    print("stack: a drain node with no devices on it must fail")
    time = time_axis(60e-9, per_cycle=200)
    columns = stack_columns(time)
    columns["v(dq)"] = columns["v(dp)"]
    outcome = run_stack(tmp_path, measure, columns, "--drains", "dq,dn")
    assert outcome.code != 0
    assert "middle nodes" in outcome.err


def test_stress_from_the_enable_on(tmp_path, measure):
    print("stack: a top-gate spike before the drive enable is left out of vstress, and counted without --enable")
    time = time_axis(60e-9, per_cycle=200)
    columns = stack_columns(time)
    columns["v(en_drv_l)"] = np.where(time > 10e-9, 1.4, 0.0)
    spike = (time > 2e-9) & (time < 3e-9)
    columns["v(xdut.gtp)"] = np.where(spike, 2.5 + MIDDLE_V, 1.4)
    folder = write_folder(tmp_path, columns, deck=STACK_DECK, cells=STACK_CELLS)
    whole = measure("drive", "--dir", folder, "--drains", "dp,dn").figures["vstress_v"]
    later = measure("drive", "--dir", folder, "--drains", "dp,dn", "--enable", "en_drv_l").figures
    # The spike's gate at 3.4 V against the P drain's lowest 0.65 V
    assert whole == pytest.approx(2.5 + MIDDLE_V - (1.75 - 1.10), abs=2e-3)
    assert later["vstress_v"] < 2.4
    assert later["vstress_ns"] > 10.0


def test_save_list_names_bottom_currents(tmp_path):
    print("stack: the node list saves the current of each bottom device and no other")
    (tmp_path / "cells.spice").write_text(STACK_CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text(STACK_DECK)
    lines = savelist.save_lines(deck, [tmp_path / "cells.spice"], ["dp", "dn"])
    currents = sorted(line for line in lines if "@m" in line)
    assert currents == sorted(f".save {current_name(device)[2:-1]}" for device in ("xb1p", "xb2p", "xbn"))


def test_save_list_keeps_drains_behind_wiring(tmp_path):
    print("stack: the node list keeps the drain ports when the devices sit on the wiring nodes")
    (tmp_path / "cells.spice").write_text(WIRED_CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text(STACK_DECK)
    lines = savelist.save_lines(deck, [tmp_path / "cells.spice"], ["dp", "dn"], ["vcas"])
    for node in ("dp", "dn", "xdut.dp_wiring", "xdut.dn_wiring", "vcas"):
        assert f".save v({node})" in lines
    currents = sorted(line for line in lines if "@m" in line)
    assert currents == sorted(f".save {current_name(device)[2:-1]}" for device in ("xb1p", "xb2p", "xbn"))
