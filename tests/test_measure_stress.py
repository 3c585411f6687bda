# Device stress and netlist flattening

import numpy as np
import pytest

from conftest import write_raw
from measure import MeasureError, raw, stress

CELLS = """\
* The cells of a test bench
.subckt core VSS GP GN VCAS DP DN
XM1 MIDP GP VSS VSS sky130_fd_pr__nfet_01v8 W = 2 L = 0.15 ad=1 as=1 pd=4 ps=4 ; two fingers
XM2 DP VCAS MIDP VSS sky130_fd_pr__nfet_01v8 W={2*1} L=0.15
+ ad=1 as=1 pd=4 ps=4
XM3 MIDN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XM4 DN VCAS MIDN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XC1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XHV DP VCAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends core
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_27_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends
.subckt logic clk vddd vss out
x_5_ clk vss vss vddd vddd out sky130_fd_sc_hd__inv_1
.ends
.subckt top VDDA VDDD VSS CLK GP GN
XPA VSS GP GN VDDA DP DN core
XSEQ CLK VDDD VSS EN logic
MTOP DP EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
"""

DECK = """\
* stress bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
.global vdd_ring
Xdut vdda vddd gnd clk gp gn top
XBENCH clk_src vdd_ring 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.15
.control
xnever a b nokit_subckt
.endc
.end
xafter a b nokit_subckt
"""

EXPECTED_NODES = {
    "xdut.xpa.xm1": ("xdut.xpa.midp", "gp", "0", "core"),
    "xdut.xpa.xm2": ("xdut.dp", "vdda", "xdut.xpa.midp", "core"),
    "xdut.xpa.xm3": ("xdut.xpa.midn", "gn", "0", "core"),
    "xdut.xpa.xm4": ("xdut.dn", "vdda", "xdut.xpa.midn", "core"),
    "xdut.xseq.x_5_.x0": ("0", "clk", "xdut.en", "logic"),
    "xdut.xseq.x_5_.x1": ("vddd", "clk", "xdut.en", "logic"),
    "xdut.xseq.x_5_.x2": ("xdut.en", "clk", "xdut.xseq.x_5_.a_27_47#", "logic"),
    "xdut.mtop": ("xdut.dp", "xdut.en", "0", "top"),
    "xbench": ("clk_src", "vdd_ring", "0", "bench"),
}


def write_deck(folder, deck=DECK, cells=CELLS):
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    return folder / "run.sp"


def test_flatten_names_every_device(tmp_path, monkeypatch):
    print("stress: hierarchy, ports, globals, continuation, parameters and kit files")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    devices = stress.flatten(stress.read_netlist(write_deck(tmp_path)))
    found = {device.name: (device.drain, device.gate, device.source, device.block) for device in devices}
    assert found == EXPECTED_NODES


def test_undefined_subcircuit_fails(tmp_path):
    print("stress: a subcircuit that no file defines must fail")
    deck = write_deck(tmp_path, deck=DECK.replace("XBENCH clk_src", "XWRONG a b nokit_subckt\nXBENCH clk_src"))
    with pytest.raises(MeasureError, match="nokit_subckt, which no file"):
        stress.flatten(stress.read_netlist(deck))


def test_port_count_mismatch_fails(tmp_path):
    print("stress: an instance with the wrong node count must fail")
    deck = write_deck(tmp_path, cells=CELLS.replace("XSEQ CLK VDDD VSS EN logic", "XSEQ CLK VDDD EN logic"))
    with pytest.raises(MeasureError, match="connects 3 nodes to logic, which has 4 ports"):
        stress.flatten(stress.read_netlist(deck))


def test_missing_include_fails(tmp_path):
    print("stress: a missing included file must fail")
    deck = write_deck(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="which is missing"):
        stress.read_netlist(deck)


def test_no_device_fails(tmp_path):
    print("stress: a run without thin-oxide devices can't give vstress")
    deck = tmp_path / "run.sp"
    deck.write_text("* empty bench\nR1 a 0 1k\n.end\n")
    write_raw(tmp_path / "waves.raw", {"time": [0, 1e-9], "v(a)": [0, 1]})
    with pytest.raises(MeasureError, match="no thin-oxide MOSFET"):
        stress.device_stress(raw.read(tmp_path / "waves.raw"), deck)


def stress_columns(first, second):
    """Two devices in two blocks; first and second are the peak drain voltages."""
    time = np.linspace(0, 10e-9, 101)
    pulse = np.exp(-((time - 5e-9) / 1e-9) ** 2)
    return {"time": time, "v(xdut.xa.d)": first * pulse, "v(xdut.xb.d)": second * np.roll(pulse, 20),
            "v(g)": np.zeros_like(time)}


PAIR_CELLS = """\
.subckt alpha G
XM1 D G 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
.subckt beta G
XM1 D G 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
.subckt pair G
XA G alpha
XB G beta
.ends
"""


@pytest.mark.parametrize("first, second", [(1.9, 2.1), (2.1, 1.9)], ids=["beta_worst", "alpha_worst"])
def test_worst_device_and_block_in_both_orders(tmp_path, first, second):
    print(f"stress: drain peaks {first} V in alpha and {second} V in beta")
    deck = write_deck(tmp_path, deck="* pair bench\n.include cells.spice\nXdut g pair\n.end\n", cells=PAIR_CELLS)
    write_raw(tmp_path / "waves.raw", stress_columns(first, second))
    worst, blocks = stress.device_stress(raw.read(tmp_path / "waves.raw"), deck)
    assert blocks["alpha"].volts == pytest.approx(first)
    assert blocks["beta"].volts == pytest.approx(second)
    assert worst.volts == pytest.approx(max(first, second))
    assert worst.device.name == ("xdut.xb.xm1" if second > first else "xdut.xa.xm1")
    assert worst.pair in ("gd", "ds")
    assert worst.time == pytest.approx(5e-9 + (20 * 0.1e-9 if second > first else 0))


@pytest.mark.parametrize("order", ["gd_first", "ds_first"])
def test_worst_pair_of_one_device(tmp_path, order):
    print(f"stress: the largest of |Vgd|, |Vgs|, |Vds| in one device, {order}")
    time = np.linspace(0, 1e-9, 11)
    gate, drain = (np.full_like(time, -0.5), np.full_like(time, 1.2)) if order == "gd_first" \
        else (np.full_like(time, 0.5), np.full_like(time, 1.9))
    deck = tmp_path / "run.sp"
    deck.write_text("* one device\nXM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.end\n")
    write_raw(tmp_path / "waves.raw", {"time": time, "v(d)": drain, "v(g)": gate})
    worst, _ = stress.device_stress(raw.read(tmp_path / "waves.raw"), deck)
    assert worst.pair == ("gd" if order == "gd_first" else "ds")
    assert worst.volts == pytest.approx(1.7 if order == "gd_first" else 1.9)


def test_missing_node_fails(tmp_path):
    print("stress: a device node that the deck did not save must fail")
    deck = write_deck(tmp_path, deck="* pair bench\n.include cells.spice\nXdut g pair\n.end\n", cells=PAIR_CELLS)
    columns = stress_columns(1.0, 1.0)
    del columns["v(xdut.xb.d)"]
    write_raw(tmp_path / "waves.raw", columns)
    with pytest.raises(MeasureError, match=r"1 device nodes are not in waves.raw \(xdut.xb.d\)"):
        stress.device_stress(raw.read(tmp_path / "waves.raw"), deck)


def test_include_path_keeps_its_case(tmp_path):
    print("stress: an included file with capitals in its name is found")
    (tmp_path / "Cells_A.spice").write_text(PAIR_CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text("* pair bench\n.INCLUDE Cells_A.spice\nXdut G pair\n.end\n")
    devices = stress.flatten(stress.read_netlist(deck))
    assert [device.name for device in devices] == ["xdut.xa.xm1", "xdut.xb.xm1"]


def test_kit_standard_cells_are_read(tmp_path, monkeypatch):
    print("stress: a flip-flop from the kit's standard-cell netlist gives its 28 transistors")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    library = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    deck = tmp_path / "run.sp"
    deck.write_text(f"* flip-flop bench\n.include {library}\n"
                    ".include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice\n"
                    "Xseq clk d rst_n 0 0 vddd vddd q sky130_fd_sc_hd__dfrtp_1\n.end\n")
    devices = stress.flatten(stress.read_netlist(deck))
    assert len(devices) == 28
    assert sum(device.model == "sky130_fd_pr__special_nfet_01v8" for device in devices) == 4
    assert {device.block for device in devices} == {"sky130_fd_sc_hd__dfrtp_1"}
    assert "xseq.a_1270_413#" in {device.drain for device in devices}


GROUPED_CELLS = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt unit G D
XM1 D G 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
.subckt array G D
XU1 G D unit
XU2 G D unit
.ends
.subckt bias G
XM1 G G 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
.subckt rf G D
XARRAY G D array
XBIAS G bias
CW D 0 10f
.ends
.subckt logic A Y VDD
X_1_ A 0 0 VDD VDD N sky130_fd_sc_hd__inv_1
X_2_ N 0 0 VDD VDD Y sky130_fd_sc_hd__buf_1
.ends
.subckt chip G D A Y VDD
XRF G D rf
XSEQ A Y VDD logic
.ends
"""


def test_grouping_subcircuit_is_looked_through(tmp_path):
    print("stress: rf only groups array and bias, so they are the blocks; logic of standard cells is one block")
    deck = write_deck(tmp_path, deck="* grouped bench\n.include cells.spice\nXdut g d a y vdd chip\n.end\n",
                      cells=GROUPED_CELLS)
    devices = stress.flatten(stress.read_netlist(deck))
    found = {device.name: device.block for device in devices}
    assert found == {"xdut.xrf.xarray.xu1.xm1": "array", "xdut.xrf.xarray.xu2.xm1": "array",
                     "xdut.xrf.xbias.xm1": "bias", "xdut.xseq.x_1_.x0": "logic", "xdut.xseq.x_1_.x1": "logic",
                     "xdut.xseq.x_2_.x0": "logic"}
