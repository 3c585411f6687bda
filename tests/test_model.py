# Class-C Verilog-A model

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from model.fit import stack_current

OSDI = ROOT / "build" / "model" / "pa_class_c.osdi"

# a stack near the fitted typical corner, with a mild load
STAGE = {"k": 0.25, "vt": 0.56, "knee": 1.4, "vg": 0.52, "gain": 1.0, "r1": 71.0, "x1": -13.0, "r2": 7.5,
         "x2": -35.0, "r3": 1.3, "x3": -20.0, "rdc": 13.7, "eta": 0.81, "swing": 0.72, "ipre": 3.3e-3,
         "ibias": 0.46e-3}
OUTPUTS = ("i0", "i1", "i2", "pout", "pae", "va", "angle", "clamp")


def run_stage(folder, drive, supply=1.8, **changes):
    """Run the compiled model at one point; returns the exit code, the outputs and the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the model can't be run")
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make all")
    parameters = dict(STAGE, **changes)
    listed = " ".join(f"{key}={value}" for key, value in parameters.items() if value is not None)
    text = (CASES / "model_stage.sp").read_text().format(osdi=OSDI, drive=drive, supply=supply, parameters=listed)
    (folder / "stage.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^v\((\w+)\) = (\S+)$", done.stdout)}
    return done.returncode, values, log


def pulse_coefficients(k, vt, vg, va, count=400001):
    """DC, first and second cosine coefficients of the square-law pulse by direct integration."""
    theta = np.linspace(-math.pi, math.pi, count)
    current = k * np.maximum(vg + va * np.cos(theta) - vt, 0.0) ** 2
    mean = np.trapezoid(current, theta) / (2 * math.pi)
    first = np.trapezoid(current * np.cos(theta), theta) / math.pi
    second = np.trapezoid(current * np.cos(2 * theta), theta) / math.pi
    return mean, first, second


@pytest.mark.parametrize("angle", [60.0, 120.0, 170.0, 240.0, 320.0])
def test_saturation_coefficients(tmp_path, angle):
    va = 0.6
    vg = STAGE["vt"] - va * math.cos(math.radians(angle / 2))
    print(f"model: saturation estimate at {angle:g} deg of conduction, vg {vg:.4f} V")
    code, values, log = run_stage(tmp_path, va, vg=vg, triode=0, loop=0)
    assert code == 0, log
    mean, first, second = pulse_coefficients(STAGE["k"], STAGE["vt"], vg, va)
    assert values["angle"] == pytest.approx(angle, abs=1e-3)
    assert values["i0"] == pytest.approx(mean, rel=1e-5)
    assert values["i1"] == pytest.approx(first, rel=1e-5)
    assert values["i2"] == pytest.approx(second, rel=1e-4, abs=1e-9)
    assert values["va"] == pytest.approx(va)


@pytest.mark.parametrize("angle", [90.0, 170.0, 260.0])
def test_iteration_without_triode_matches_saturation(tmp_path, angle):
    va = 0.6
    vg = STAGE["vt"] - va * math.cos(math.radians(angle / 2))
    print(f"model: iteration with the drain far above the knee at {angle:g} deg")
    light = {"r1": 1e-3, "x1": 0.0, "r2": 1e-3, "x2": 0.0, "r3": 1e-3, "x3": 0.0, "rdc": 0.0}
    code, values, log = run_stage(tmp_path, va, vg=vg, triode=1, loop=0, **light)
    assert code == 0, log
    mean, first, second = pulse_coefficients(STAGE["k"], STAGE["vt"], vg, va)
    assert values["i0"] == pytest.approx(mean, rel=2e-3)
    assert values["i1"] == pytest.approx(first, rel=2e-3)
    assert values["i2"] == pytest.approx(second, rel=5e-3, abs=1e-6)


def test_full_conduction_limit(tmp_path):
    va, vg = 0.3, 0.9
    print("model: full conduction, the gate never falls below threshold")
    code, values, log = run_stage(tmp_path, va, vg=vg, triode=0, loop=0)
    assert code == 0, log
    overdrive = vg - STAGE["vt"]
    assert values["angle"] == pytest.approx(360.0)
    assert values["i0"] == pytest.approx(STAGE["k"] * (overdrive ** 2 + va ** 2 / 2), rel=1e-6)
    assert values["i1"] == pytest.approx(2 * STAGE["k"] * overdrive * va, rel=1e-6)
    assert values["i2"] == pytest.approx(STAGE["k"] * va ** 2 / 2, rel=1e-6)


def test_cut_off_below_threshold(tmp_path):
    print("model: the gate peak stays below threshold")
    code, values, log = run_stage(tmp_path, 0.02, triode=1, loop=0)
    assert code == 0, log
    assert values["angle"] == 0.0
    assert values["i0"] == 0.0
    assert values["i1"] == 0.0


def triode_reference(drive, supply=1.8, count=4096, steps=400):
    """Direct damped iteration of the drain waveform on a fine grid, for comparison."""
    theta = 2 * math.pi * (np.arange(count) + 0.5) / count - math.pi
    load = [complex(STAGE["r1"], STAGE["x1"]), complex(STAGE["r2"], STAGE["x2"]), complex(STAGE["r3"], STAGE["x3"])]
    harmonics = np.zeros(3, dtype=complex)
    mean = 0.0
    for _ in range(steps):
        drain = supply - STAGE["rdc"] * mean - sum(np.real(load[n] * harmonics[n] * np.exp(1j * (n + 1) * theta))
                                                   for n in range(3))
        current = stack_current(STAGE["vg"] + drive * np.cos(theta) - STAGE["vt"], drain, STAGE["k"], STAGE["knee"])
        found = np.array([2 * np.mean(current * np.exp(-1j * (n + 1) * theta)) for n in range(3)])
        harmonics = harmonics + 0.2 * (found - harmonics)
        mean = mean + 0.2 * (np.mean(current) - mean)
    return mean, harmonics


@pytest.mark.parametrize("drive", [0.45, 0.65, 0.8])
def test_triode_iteration_converges(tmp_path, drive):
    print(f"model: triode iteration at {drive:g} V of gate drive against a direct iteration")
    code, values, log = run_stage(tmp_path, drive, triode=1, loop=0)
    assert code == 0, log
    mean, harmonics = triode_reference(drive)
    assert values["i1"] == pytest.approx(harmonics[0].real, rel=2e-3)
    assert values["i0"] == pytest.approx(mean, rel=2e-3)
    saturated = pulse_coefficients(STAGE["k"], STAGE["vt"], STAGE["vg"], drive)[1]
    assert values["i1"] < saturated


def test_loop_settles_below_the_clamp(tmp_path):
    print("model: with ample drive the loop settles below the clamp, with little drive it clamps")
    code, values, log = run_stage(tmp_path, 0.447, gain=2.0)
    assert code == 0, log
    assert values["clamp"] == 0.0
    assert values["va"] < 2.0 * 0.447
    code, low, log = run_stage(tmp_path, 0.447, gain=0.8)
    assert code == 0, log
    assert low["clamp"] == 1.0
    assert low["va"] == pytest.approx(0.8 * 0.447)
    assert low["pout"] < values["pout"]


@pytest.mark.parametrize("change", [{"k": None}, {"swing": None}, {"rdc": None}, {"ipre": None},
                                    {"k": "abc"}, {"vt": -0.5}, {"eta": 1.5}])
def test_bad_parameter_fails(tmp_path, change):
    print(f"model: the run must fail with {change}")
    code, values, log = run_stage(tmp_path, 0.447, **change)
    assert code != 0, log
    assert "pout" not in values, log


def test_source_amplitude_of_zero_dbm():
    from model.bench import source_amplitude
    print("model bench: 0 dBm available from 100 ohm differential is 0.447 V a side")
    assert source_amplitude(0.0) == pytest.approx(math.sqrt(0.2), rel=1e-9)
    assert source_amplitude(6.0) == pytest.approx(math.sqrt(0.2) * 10 ** 0.3, rel=1e-9)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    from model.bench import main
    print("model bench: with no run folder it must exit non-zero and print no figure")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    captured = capsys.readouterr()
    assert "pout_error_db" not in captured.out
    assert "SIGNOFF_DIR" in captured.err
