#!/usr/bin/env python3
# Output stage sizing by conduction angle

import numpy as np

# fitted square law of one side's bottom devices (640 um, L = 0.15 um, tt, 27 C, Vds = 0.8 V)
K = 0.324        # A/V^2
VT = 0.604       # V

# operating point
VDD = 1.8
SWING = 1.08     # drain peak per side, 0.6 VDDA
DRIVE = 0.70     # gate peak per side
FREQ = 1.75e9
CHOKE = 10e-9
R_MATCH = 75.0   # the match network's input, per side
R_LOAD = 1 / (1 / R_MATCH + 1 / (8 * 2 * np.pi * FREQ * CHOKE))

THETA = np.linspace(-np.pi, np.pi, 4001)


def harmonics(current):
    """Mean, fundamental and second harmonic of one period of drain current."""
    return [np.trapezoid(current * np.cos(n * THETA), THETA) / (np.pi if n else 2 * np.pi) for n in range(3)]


def saturation(bias):
    overdrive = np.maximum(bias + DRIVE * np.cos(THETA) - VT, 0.0)
    return K * overdrive ** 2, overdrive


def with_triode(bias, swing):
    """Drain current once the drain's low point reaches the stack's knee."""
    current, overdrive = saturation(bias)
    drain = np.maximum(VDD - swing * np.cos(THETA), 1e-3)

    # two equal devices in series act as one of half the width in triode
    triode = (K / 2) * (2 * overdrive * drain - drain ** 2)
    return np.where(drain < overdrive, np.minimum(current, triode), current)


def report(name, bias, current):
    mean, first, second = harmonics(current)
    angle = np.degrees(2 * np.arccos(np.clip((VT - bias) / DRIVE, -1, 1)))
    drain_mw = 0.5 * first ** 2 * R_LOAD * 1e3
    dc_mw = mean * VDD * 1e3
    print(f"{name:22s} swing {first * R_LOAD:.3f} V  angle {angle:5.1f} deg  I0 {mean * 1e3:5.2f} mA  I1 {first * 1e3:5.2f} mA  "
          f"I2/I1 {second / first:5.3f}  drain {drain_mw:5.2f} mW  DC {dc_mw:5.2f} mW  efficiency {100 * drain_mw / dc_mw:4.1f} %")
    return first * R_LOAD


def main():
    print(f"load per side {R_LOAD:.1f} ohm, drive {DRIVE:.2f} V, target swing {SWING:.2f} V")
    for bias in (0.40, 0.48, 0.56):
        print(f"gate bias {bias:.2f} V")

        # saturation-only estimate
        report("  saturation estimate", bias, saturation(bias)[0])

        # bisect on the swing that the clipped current itself supports
        low, high = 0.0, VDD
        for step in range(1, 13):
            swing = (low + high) / 2
            supported = harmonics(with_triode(bias, swing))[1] * R_LOAD
            low, high = (swing, high) if supported > swing else (low, swing)
            if step % 4 == 0:
                report(f"  triode iteration {step}", bias, with_triode(bias, swing))


if __name__ == "__main__":
    main()
