# Measurement of real ngspice records

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from measure import raw, stress


def simulate(case, folder):
    """Run one small deck of tests/cases in its own folder, as signoff does."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the record can't be made")
    (folder / "run.sp").write_text((CASES / case).read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / "waves.raw").is_file()
    return folder


@pytest.fixture(scope="module")
def sine_run(tmp_path_factory):
    print("ngspice: running tests/cases/sine_drive.sp")
    return simulate("sine_drive.sp", tmp_path_factory.mktemp("sine"))


@pytest.fixture(scope="module")
def hierarchy_run(tmp_path_factory):
    print("ngspice: running tests/cases/hierarchy.sp")
    return simulate("hierarchy.sp", tmp_path_factory.mktemp("hierarchy"))


def test_binary_and_ascii_agree(sine_run):
    print("ngspice: the binary and ascii files of one run hold the same vectors")
    binary = raw.read(sine_run / "waves.raw")
    ascii = raw.read(sine_run / "waves_ascii.raw")
    assert binary.names == ascii.names
    assert binary.names[:4] == ["time", "v(rfout_p)", "v(rfout_n)", "i(vdda)"]
    assert np.allclose(binary.voltage("xdut.dp"), ascii.voltage("xdut.dp"), rtol=1e-12)
    assert np.allclose(binary.current("vdda"), ascii.current("vdda"), rtol=1e-12)


@pytest.mark.parametrize("name", ["waves.raw", "waves_ascii.raw"])
def test_sine_through_the_chain(sine_run, measure, name):
    print(f"ngspice: 1 V differential sine into 100 ohm read from {name}")
    outcome = measure("drive", "--dir", sine_run, "--raw", name)
    assert outcome.code == 0
    found = outcome.figures

    # 1 V differential peak is 5 mW; the 0.1 pF load capacitors take 0.003 dB
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(5.0), abs=0.01)

    # 20 mA and 1 mA from the supply resistors, 2 x 1.8 V / 11 kohm through the drains
    idd = 20e-3 + 1e-3 + 2 * 1.8 / 11e3
    assert found["idd_ma"] == pytest.approx(idd * 1e3, rel=1e-3)
    pout = 1e-3 * 10 ** (found["pout_dbm"] / 10)
    assert found["pae_pct"] == pytest.approx(100 * (pout - 1e-3) / (1.8 * idd), rel=1e-3)
    assert found["drain_dc_v"] == pytest.approx(1.8 * 10 / 11, abs=1e-3)

    # drain at 1.636 V against a gate swinging down to -0.05 V
    assert found["vstress_v"] == pytest.approx(1.8 * 10 / 11 + 0.05, abs=5e-3)


def test_node_names_of_a_hierarchy(hierarchy_run):
    print("ngspice: flattened device nodes match the names ngspice writes")
    waves = raw.read(hierarchy_run / "waves.raw")
    devices = stress.flatten(stress.read_netlist(hierarchy_run / "run.sp"))
    assert len(devices) == 8
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    assert "xdut.xseq.x_2_.a_27_47#" in nodes
    assert "xdut.xcore.mid" in nodes
    assert all(waves.has_voltage(node) for node in nodes)
    assert {device.block for device in devices} == {"core", "sequencer"}


def test_stress_of_a_hierarchy(hierarchy_run):
    print("ngspice: stress per block of the hierarchy deck")
    waves = raw.read(hierarchy_run / "waves.raw")
    worst, blocks = stress.device_stress(waves, hierarchy_run / "run.sp")

    # The clock swings rail to rail across the inverter's devices.
    assert blocks["sequencer"].volts == pytest.approx(1.8, abs=1e-6)
    mid = waves.voltage("xdut.xcore.mid")
    expected = max(np.max(np.abs(waves.voltage("vdda") - mid)), np.max(np.abs(waves.voltage("xdut.dp") - mid)),
                   np.max(np.abs(waves.voltage("vdda") - waves.voltage("xdut.dp"))), np.max(np.abs(mid)),
                   np.max(np.abs(waves.voltage("gp"))), np.max(np.abs(waves.voltage("gp") - mid)))
    assert blocks["core"].volts == pytest.approx(expected, rel=1e-12)
    assert worst.volts == max(blocks["sequencer"].volts, blocks["core"].volts)
