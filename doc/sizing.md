# Output stage sizing

The output stage is sized from the Fourier coefficients of its drain current, because a device that conducts for part of the cycle has no small-signal description. The method follows "RF CMOS Class C Power Amplifiers for Wireless Communications" (R. S. Narayanaswami, 2001), section 3.4 (Class C Design Methodology). You start from a saturation-only estimate of the drain pulse and then let the drain's low point enter triode, holding the swing that the load needs. `model/sizing.py` carries the calculation and prints every number below (`python3 model/sizing.py`).

## Load and swing

Each drain sees the 50 ohm half-load raised to 75 ohm by the output network, in parallel with the choke's own loss. A 10 nH choke at Q = 8 is a parallel loss of 880 ohm at 1.75 GHz, so the drain load is 69 ohm a side. The swing loop holds the drain peak near 1.6 times VDDA, which is a fundamental swing of about 1.08 V a side at 1.8 V. The stage must therefore deliver 15.6 mA of fundamental current a side. The loop's target was later lowered to about 1.53 times VDDA at tt, so that the loop regulates at ss_hot too (`notes/loopstep-ss-hot.md`). The stage was sized for 1.6 and was not changed.

## Drain pulse

The bottom device's gate carries a bias VG and a drive of amplitude Vd = 0.7 V. In saturation the drain current is

    i(theta) = K (VG + Vd cos(theta) - VT)^2    where VG + Vd cos(theta) > VT, else 0

with a conduction angle of 2 arccos((VT - VG) / Vd). K and VT are a square-law fit of the 640 um bottom devices of one side at tt, 27 C and Vds = 0.8 V (K = 0.324 A/V^2, VT = 0.604 V, fitted between 0.9 and 1.1 V of Vgs from an ngspice DC sweep of the kit's model). The mean I0, fundamental I1 and second harmonic I2 are the Fourier integrals of one period.

In triode the drain's low point, VDDA - V1 cos(theta), limits the current. Two equal devices in series act as one of half the width, so the stack's triode current is (K/2)(2 Vov Vds - Vds^2). The script bisects on the swing V1 that the clipped current itself supports, V1 = I1 R.

## Results

Output of `python3 model/sizing.py`:

```
load per side 69.1 ohm, drive 0.70 V, target swing 1.08 V
gate bias 0.40 V
  saturation estimate  swing 2.048 V  angle 146.1 deg  I0 16.56 mA  I1 29.64 mA  I2/I1 0.704  drain 30.35 mW  DC 29.81 mW  efficiency 101.8 %
  triode iteration 4   swing 1.396 V  angle 146.1 deg  I0 11.73 mA  I1 20.20 mA  I2/I1 0.598  drain 14.09 mW  DC 21.11 mW  efficiency 66.8 %
  triode iteration 8   swing 1.440 V  angle 146.1 deg  I0 12.07 mA  I1 20.84 mA  I2/I1 0.605  drain 15.00 mW  DC 21.72 mW  efficiency 69.1 %
  triode iteration 12  swing 1.442 V  angle 146.1 deg  I0 12.09 mA  I1 20.87 mA  I2/I1 0.605  drain 15.05 mW  DC 21.76 mW  efficiency 69.2 %
gate bias 0.48 V
  saturation estimate  swing 2.932 V  angle 159.6 deg  I0 24.18 mA  I1 42.42 mA  I2/I1 0.659  drain 62.18 mW  DC 43.53 mW  efficiency 142.8 %
  triode iteration 4   swing 1.843 V  angle 159.6 deg  I0 16.04 mA  I1 26.67 mA  I2/I1 0.514  drain 24.57 mW  DC 28.88 mW  efficiency 85.1 %
  triode iteration 8   swing 1.576 V  angle 159.6 deg  I0 13.95 mA  I1 22.81 mA  I2/I1 0.471  drain 17.97 mW  DC 25.11 mW  efficiency 71.6 %
  triode iteration 12  swing 1.570 V  angle 159.6 deg  I0 13.90 mA  I1 22.72 mA  I2/I1 0.470  drain 17.84 mW  DC 25.03 mW  efficiency 71.3 %
gate bias 0.56 V
  saturation estimate  swing 3.994 V  angle 172.8 deg  I0 33.65 mA  I1 57.80 mA  I2/I1 0.614  drain 115.44 mW  DC 60.56 mW  efficiency 190.6 %
  triode iteration 4   swing 1.585 V  angle 172.8 deg  I0 15.17 mA  I1 22.93 mA  I2/I1 0.278  drain 18.17 mW  DC 27.30 mW  efficiency 66.6 %
  triode iteration 8   swing 1.666 V  angle 172.8 deg  I0 15.81 mA  I1 24.11 mA  I2/I1 0.301  drain 20.08 mW  DC 28.46 mW  efficiency 70.6 %
  triode iteration 12  swing 1.667 V  angle 172.8 deg  I0 15.82 mA  I1 24.13 mA  I2/I1 0.302  drain 20.12 mW  DC 28.47 mW  efficiency 70.6 %
```

The saturation estimate alone promises a swing that the supply cannot hold at any bias above 0.4 V, so the stage is current-limited only at small bias and voltage-limited in every useful case. With triode entry the supported swing is 1.4 to 1.7 V, more than the 1.08 V target. The width of 640 um a side therefore leaves the swing loop room to lower the bias at the fast corners and still reach the target at ss_hot, where K falls with mobility.

The square law overstates the current above about 1 V of Vgs, where the kit's model shows velocity saturation, and the calculation ignores the top device's own drop and the pre-driver's loading by the output gates. The transistor runs of the drive bench set the final numbers, which the datasheet lists.

## Stacked cascode

The top device's gate is fed from VCAS through R_CAS (2.3 kohm) and returned to ground by C_CAS (cap_mim_m3_1, 16 um by 16 um, 0.52 pF). Through the device's own gate capacitance the gate follows part of the drain swing, and the mid node follows the gate. A sizing deck of the output stage and output network alone was run on the schematic at tt, with an ideal gate drive, C_CAS of 3, 6, 10 and 16 um sides and VCAS of 1.4 to 1.8 V. It was not kept. A smaller C_CAS lets the gate follow more and lowers the top device's |Vds|, at the cost of gain, because the top gate falls when the device must conduct. The 16 um capacitor put the largest |Vgd| of the bottom device and the largest |Vds| of the top device within 0.25 V of each other at tt (1.42 V and 1.64 V at 11.6 dBm).
