# Test helpers for the measurement

import math
import os
import re
import sys
from pathlib import Path

# Keep numpy to one thread before it loads, as signoff does for post scripts.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.__main__ import main  # noqa: E402

RF = 1.75e9
PERIOD = 1 / RF
CLOCK = 52e6


def write_raw(path, columns, binary=True, title="test bench"):
    """Write an ngspice transient raw file; columns maps vector names to arrays, time first."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    points, count = data.shape
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") or name.endswith("#branch")
             else "voltage" for name in names]
    header = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    text = "\n".join(header) + "\n"
    if binary:
        Path(path).write_bytes(text.encode() + b"Binary:\n" + data.astype("<f8").tobytes())
    else:
        rows = []
        for index, row in enumerate(data):
            rows.append(f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]))
            rows.append("\n")
        Path(path).write_text(text + "Values:\n" + "".join(rows))


def time_axis(stop, per_cycle=40, seed=1):
    """Uneven time points, as a variable-step transient gives."""
    generator = np.random.default_rng(seed)
    mean_step = PERIOD / per_cycle
    steps = mean_step * generator.uniform(0.5, 1.5, int(stop / mean_step * 1.1) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def sine(time, amplitude, phase=0.0, frequency=RF):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


DEVICE_CELLS = """\
* pa test cell
.subckt pa_test VDDA VSS OUTP OUTN
XM1 DP OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XM2 DN OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
.ends pa_test
"""

DEVICE_DECK = """\
* test deck
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
Xdut vdda 0 rfout_p rfout_n pa_test
.end
"""


def write_folder(folder, columns, binary=True, deck=DEVICE_DECK, cells=DEVICE_CELLS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    write_raw(folder / "waves.raw", columns, binary)
    return folder


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


class Outcome:
    def __init__(self, code, out, err):
        self.code = code
        self.out = out
        self.err = err
        self.figures = figures(out)

    def __repr__(self):
        return f"exit {self.code}\n{self.out}\n{self.err}"


@pytest.fixture
def measure(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")

    def run(*argv):
        code = main([str(word) for word in argv])
        captured = capsys.readouterr()
        outcome = Outcome(code, captured.out, captured.err)
        print(outcome)
        return outcome

    return run
