"""Supply impedance in the package"""

import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

WIRES = (("0.5n", "0.25n"), ("1n", "0.5n"), ("2n", "1n"))
PACKAGE = "Xpackage vdda_board vddd_board vdda vddd vss package"
DRIVE_ENABLE = ("Vdrv_l drv_l_src vss pwl(0 0 10n 0 10.1n {vddl})", "Vdrv_l drv_l_src vss {vddl}")
DRIVE_ENABLE_BAR = ("Vdrv_lb drv_lb_src vss pwl(0 {vddl} 10n {vddl} 10.1n 0)", "Vdrv_lb drv_lb_src vss 0")

ANALYSIS = """
Iprobe vss {node} dc 0 ac 1
.control
set num_threads=1
ac dec 200 100e6 6e9
let z = mag(v({node}) - v(vss))
wrdata {node}.txt z
.endc
.end
"""


def deck(text, l_supply, l_ground, node):
    # Hold both enables on and drop the transient
    for old, new in (DRIVE_ENABLE, DRIVE_ENABLE_BAR):
        if old not in text:
            raise ValueError(f"no line '{old}' in the deck")
        text = text.replace(old, new)
    text = re.sub(r"^\.save.*\n", "", text, flags=re.M)
    text = re.sub(r"^\.control.*?^\.endc\n", "", text, flags=re.M | re.S)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)

    # Set the wires and probe one supply
    if PACKAGE not in text:
        raise ValueError("no plain Xpackage line in the deck")
    text = text.replace(PACKAGE, f"{PACKAGE} l_supply={l_supply} l_ground={l_ground}")
    return text + ANALYSIS.format(node=node)


def peak(frequency, impedance):
    index = int(np.argmax(impedance))
    half = impedance[index] / np.sqrt(2)
    below = frequency[:index][impedance[:index] < half]
    above = frequency[index:][impedance[index:] < half]
    quality = frequency[index] / (above[0] - below[-1]) if len(below) and len(above) else float("nan")
    return frequency[index], impedance[index], quality


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a drive run folder that signoff sim wrote (spec/drive/CORNER)")
    parser.add_argument("--work", default="build/supply_impedance")
    args = parser.parse_args()
    os.makedirs(args.work, exist_ok=True)
    text = open(os.path.join(args.run, "run.sp")).read()
    shutil.copy(os.path.join(args.run, "cells.spice"), args.work)
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(args.run)))), "spice", ".spiceinit")
    if os.path.isfile(init):
        shutil.copy(init, args.work)

    # Run each wire and supply
    print("supply wire ground wire peak_mhz peak_ohm q ohm_at_1.75ghz ohm_at_3.5ghz")
    for l_supply, l_ground in WIRES:
        for node in ("vdda", "vddd"):
            with open(os.path.join(args.work, "ac.sp"), "w") as handle:
                handle.write(deck(text, l_supply, l_ground, node))
            result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=args.work, capture_output=True, text=True)
            table = os.path.join(args.work, f"{node}.txt")
            if result.returncode or not os.path.isfile(table):
                sys.exit(f"supply_impedance: ngspice failed on {node} at {l_supply}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            data = np.loadtxt(table)
            os.remove(table)
            frequency, impedance = data[:, 0], data[:, 1]
            f0, z0, quality = peak(frequency, impedance)
            # A peak without a band 3 dB down on both sides has no Q to print
            q_text = "none" if np.isnan(quality) else f"{quality:.2f}"
            print(f"{node} {l_supply} {l_ground} {f0 / 1e6:.0f} {z0:.2f} {q_text} "
                  f"{np.interp(1.75e9, frequency, impedance):.2f} {np.interp(3.5e9, frequency, impedance):.2f}")


if __name__ == "__main__":
    main()
