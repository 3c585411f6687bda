# Sequencer netlist tests

import json
import re
import subprocess
import tomllib
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "rtl"))
import to_spice  # noqa: E402

PORTS = "VDDD VSS clk rst_n burst_en settle0 settle1 settle2 en_bias en_bias_n en_drv en_drv_n ready".split()

# Cells without a series pmos stack, besides the flip-flops and the clock gate
LOW_PUMP = re.compile(r"sky130_fd_sc_hd__(inv|clkinv|buf|clkbuf|nand[234]b?|and[234]b?|dfrtp|dlclkp|conb)_\d+")

KIT_PINS = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}


def cell(kind, **pins):
    directions = {"A": "input", "Y": "output", "HI": "output", "LO": "output"}
    return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()},
            "port_directions": {pin: directions[pin] for pin in pins}}


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2, 3]},
                      "y": {"direction": "output", "bits": [4, 5]}}
    return {"modules": {"top": {"ports": ports, "cells": cells,
                                "netnames": {"middle": {"hide_name": 0, "bits": [6]},
                                             "$auto$1": {"hide_name": 1, "bits": [7]}}}}}


def write_spice(tmp_path, netlist):
    source = tmp_path / "top.json"
    source.write_text(netlist if isinstance(netlist, str) else json.dumps(netlist))
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {name} {' '.join(pins)}\n.ends\n" for name, pins in KIT_PINS.items()))
    output = tmp_path / "top.spice"
    code = to_spice.main([str(source), str(output), "--top", "top", "--cells", str(cells)])
    return code, output


@pytest.fixture(scope="module")
def built():
    print("building the sequencer netlist")
    subprocess.run(["make", "sequencer"], cwd=ROOT, check=True)
    return (ROOT / "build/burst_sequencer.spice").read_text()


def test_built_ports(built):
    header = next(line for line in built.splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[1:] == ["burst_sequencer"] + PORTS


def test_built_cells_follow_kit_pin_order(built):
    orders = to_spice.read_pin_orders(to_spice.kit_cell_spice())
    kinds = []
    for line in built.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        kind, nets = words[-1], words[1:-1]
        kinds.append(kind)
        assert kind.startswith("sky130_fd_sc_hd__")
        assert len(nets) == len(orders[kind]), line
        for pin, net in zip(orders[kind], nets):
            if pin in ("VPWR", "VPB"):
                assert net == "VDDD", line
            elif pin in ("VGND", "VNB"):
                assert net == "VSS", line
            else:
                assert net not in ("VDDD", "VSS") or kind == "sky130_fd_sc_hd__conb_1", line
    print(f"{len(kinds)} cells")
    assert kinds.count("sky130_fd_sc_hd__dlclkp_1") == 1
    assert kinds.count("sky130_fd_sc_hd__dfrtp_1") == 7
    assert kinds.count("sky130_fd_sc_hd__buf_4") == 5


def test_built_cells_have_no_series_pmos(built):
    kinds = {line.split()[-1] for line in built.splitlines() if line.startswith("X")}
    print("cells:", " ".join(sorted(kinds)))
    assert sorted(kind for kind in kinds if not LOW_PUMP.fullmatch(kind)) == []


def test_low_pump_pattern():
    print("checking the cell pattern on known names")
    for kind in ("sky130_fd_sc_hd__nand2b_1", "sky130_fd_sc_hd__and3_1", "sky130_fd_sc_hd__clkinv_1"):
        assert LOW_PUMP.fullmatch(kind)
    for kind in ("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__or3_1", "sky130_fd_sc_hd__a21oi_1",
                 "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__xor2_1"):
        assert not LOW_PUMP.fullmatch(kind)


def test_configuration_lists_exactly_the_built_cells(built):
    kinds = {line.split()[-1] for line in built.splitlines() if line.startswith("X")}
    configuration = tomllib.loads((ROOT / "signoff/burst_driver.toml").read_text())
    entries = {entry["name"]: entry for entry in configuration.get("cell", [])
               if entry["name"].startswith("sky130_fd_sc_hd__")}
    print(f"{len(kinds)} kinds in the netlist, {len(entries)} kit-cell [[cell]] entries")
    assert set(entries) == kinds
    for entry in entries.values():
        assert entry.get("parasitics") == "c" and entry.get("schematic") == "", entry["name"]


def test_built_nets_have_wire_loads(built):
    loaded = {line.split()[1] for line in built.splitlines() if line.startswith("Cw_")}
    nets = {net for line in built.splitlines() if line.startswith("X") for net in line.split()[1:-1]}
    assert nets - loaded == {"VDDD", "VSS"}


def test_vector_bits_and_constants(tmp_path):
    cells = {"$abc$1": cell("sky130_fd_sc_hd__inv_1", A=2, Y=6),
             "$abc$2": cell("sky130_fd_sc_hd__inv_1", A=6, Y=4),
             "$abc$3": cell("sky130_fd_sc_hd__inv_1", A=3, Y=7),
             "$abc$4": cell("sky130_fd_sc_hd__inv_1", A=7, Y=5),
             "$abc$5": cell("sky130_fd_sc_hd__inv_1", A="1", Y=8)}
    code, output = write_spice(tmp_path, design(cells))
    assert code == 0
    text = output.read_text()
    print(text)
    assert ".subckt top VDDD VSS a0 a1 y0 y1" in text
    assert "X1 a0 VSS VSS VDDD VDDD middle sky130_fd_sc_hd__inv_1" in text
    assert "X3 a1 VSS VSS VDDD VDDD n7 sky130_fd_sc_hd__inv_1" in text
    assert "X5 VDDD VSS VSS VDDD VDDD n8 sky130_fd_sc_hd__inv_1" in text


def test_wire_load_grows_with_fanout(tmp_path):
    cells = {f"$abc${index}": cell("sky130_fd_sc_hd__inv_1", A=2, Y=10 + index) for index in range(4)}
    cells["$abc$4"] = cell("sky130_fd_sc_hd__inv_1", A=10, Y=4)
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [4]}}
    code, output = write_spice(tmp_path, design(cells, ports))
    assert code == 0
    loads = {line.split()[1]: line.split()[3] for line in output.read_text().splitlines() if line.startswith("Cw_")}
    print(loads)
    assert loads["a"] == f"{0.17 * (4 + 6 * 3):.3g}f"
    assert loads["n11"] == f"{0.17 * 4:.3g}f"


@pytest.mark.parametrize("case, cells, ports", [
    ("unknown cell", {"u": cell("sky130_fd_sc_hd__nokit_1", A=2, Y=4)}, None),
    ("open input", {"u": cell("sky130_fd_sc_hd__inv_1", Y=4)}, None),
    ("unknown value", {"u": cell("sky130_fd_sc_hd__inv_1", A="x", Y=4)}, None),
    ("ports on one net", {"u": cell("sky130_fd_sc_hd__inv_1", A=2, Y=4)},
     {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [4]},
      "z": {"direction": "output", "bits": [4]}}),
    ("no cells", {}, None),
])
def test_bad_netlists_fail(tmp_path, case, cells, ports):
    print(case)
    code, output = write_spice(tmp_path, design(cells, ports))
    assert code == 1
    assert not output.exists()


def test_garbled_and_missing_inputs_fail(tmp_path):
    code, _ = write_spice(tmp_path, '{"modules": {"top": ')
    assert code == 1
    code = to_spice.main([str(tmp_path / "none.json"), str(tmp_path / "out.spice")])
    assert code == 1
