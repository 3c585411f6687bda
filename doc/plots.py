#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import raw  # noqa: E402
from measure.cycles import Trace, dbm, phasors  # noqa: E402

RUNS = Path("build/signoff/burst_driver/spec")
SWEEPS = Path("build/sweeps")
OUT = Path("doc/plots")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PERIOD = 1 / 1.75e9
NOTE = "extracted output stage, other blocks schematic, in the package, signoff run"
REVISION = ""


def burst_envelope(corner):
    """Output power of each RF cycle through a whole burst, with the enables."""
    waves = raw.read(RUNS / "burst" / corner / "waves.raw")
    output = Trace(waves.time, waves.voltage("rfout_p") - waves.voltage("rfout_n"), "output")
    starts = np.arange(waves.start, waves.stop - PERIOD, PERIOD)
    power = np.maximum(dbm(phasors(output, starts, PERIOD), 100.0), -30.0)
    return waves, starts, power


def plot_burst():
    print("plots: burst envelope")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[3, 1])
    for corner in ("tt", "ss_hot", "ff_cold"):
        if not (RUNS / "burst" / corner / "waves.raw").exists():
            raise SystemExit(f"plots: no burst run at {corner} in {RUNS}")
        waves, starts, power = burst_envelope(corner)
        top.plot(starts * 1e9, power, label=corner, linewidth=1)
    top.axhline(10, color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("output power (dBm)")
    top.set_ylim(-30, 18)
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"Burst from sleep\n{NOTE}", fontsize=8)
    for node in ("burst_en", "xdut.en_drv_l"):
        if waves.has_voltage(node):
            bottom.plot(waves.time * 1e9, waves.voltage(node), label=f"{node.split('.')[-1]} ({corner})", linewidth=1)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "burst.png", dpi=100)


def plot_corners():
    print("plots: drive figures over corners")
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    figures = {}
    for corner in corners:
        log = RUNS / "drive" / corner / "post.log"
        if not log.exists():
            raise SystemExit(f"plots: no drive run at {corner} in {RUNS}")
        values = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
        figures[corner] = (float(values["pout_dbm"]), float(values["pae_pct"]))
    figure, left = plt.subplots(figsize=(6, 3))
    place = np.arange(len(corners))
    left.bar(place - 0.2, [figures[corner][0] for corner in corners], 0.4, label="output power (dBm)")
    right = left.twinx()
    right.bar(place + 0.2, [figures[corner][1] for corner in corners], 0.4, color="tab:orange", label="PAE (%)")
    left.axhline(10, color="grey", linestyle=":", linewidth=1)
    left.set_xticks(place, corners)
    left.set_ylabel("output power (dBm)")
    right.set_ylabel("PAE (%)")
    left.set_title(f"Drive bench, 0 dBm in\n{NOTE}", fontsize=8)
    figure.legend(loc="lower center", fontsize=8, ncol=2)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(OUT / "corners.png", dpi=100)


def read_table(path):
    if not path.exists():
        raise SystemExit(f"plots: no {path}; run make sweeps first")
    with path.open(newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records:
        raise SystemExit(f"plots: {path} holds no records")
    return records


def plot_sweep(sweep, axis_key, label, name):
    """Model curves of one sweep at every corner, with the transistor points that make sweeps checked."""
    print(f"plots: model over {sweep}")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        model = [record for record in read_table(SWEEPS / f"model_{corner}.csv") if record["sweep"] == sweep]
        if not model:
            raise SystemExit(f"plots: no {sweep} sweep at {corner}")
        place = [float(record[axis_key]) for record in model]
        top.plot(place, [float(record["pout_dbm"]) for record in model], color=colour, linewidth=1, label=corner)
        bottom.plot(place, [float(record["pae_pct"]) for record in model], color=colour, linewidth=1)

        # transistor points of this sweep
        fixed = "supply_v" if sweep == "drive" else "pin_dbm"
        held = model[0][fixed]
        checks = [record for record in read_table(SWEEPS / f"checks_{corner}.csv")
                  if abs(float(record[fixed]) - float(held)) < 1e-6]
        top.plot([float(record[axis_key]) for record in checks], [float(record["pout_dbm"]) for record in checks],
                 "o", color=colour, markersize=4)
        bottom.plot([float(record[axis_key]) for record in checks], [float(record["pae_pct"]) for record in checks],
                    "o", color=colour, markersize=4)
    top.axhline(10, color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("output power (dBm)")
    top.legend(loc="lower right", fontsize=8, ncol=2)
    top.set_title(f"Model over {sweep} (lines) and transistors (dots), make sweeps of {REVISION}", fontsize=9)
    bottom.set_ylabel("PAE (%)")
    bottom.set_xlabel(label)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100)


def main():
    global RUNS, NOTE, REVISION
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run or from make sweeps.")
    parser.add_argument("source", choices=["signoff", "sweeps"],
                        help="signoff: burst and drive plots from the last signoff run; sweeps: model curves")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"signoff's spec folder (default: {RUNS})")
    parser.add_argument("--revision", required=True, help="revision that the run simulated, named in each title")
    options = parser.parse_args()
    NOTE = f"{NOTE} of {options.revision}"
    REVISION = options.revision
    OUT.mkdir(parents=True, exist_ok=True)
    if options.source == "signoff":
        RUNS = options.runs
        plot_burst()
        plot_corners()
    else:
        plot_sweep("drive", "pin_dbm", "available drive (dBm)", "model_drive.png")
        plot_sweep("supply", "supply_v", "supply (V), 0 dBm drive", "model_supply.png")


if __name__ == "__main__":
    main()
