# Burst bench run time

## Failure

After the output network was retuned to 75 ohm a side (series inductor 3.4 to 4.2 nH, shunt MIM 24 to 25 um), the burst bench at tt no longer finished within signoff's 30 minutes. The first 250 ns of the record, which hold only sleep and the wake, took 133 s before the change and more than 7 minutes after it, with the trapezoidal method that ngspice uses by default.

## Cause

The output network is a lightly damped LC ladder that the running drive barely excites while the stage sleeps. Trapezoidal integration leaves such a network ringing numerically, and the step control then keeps cutting the time step. Which values ring that way is a matter of chance, so a small retune moved the bench from normal to very slow.

## Fix

Every bench runs with `method=gear` (in `[spice] options`), which damps the numerical ringing. The same 250 ns took 111 s. With it the drive bench's output power moved by at most 0.02 dB at any corner (13.148 against 13.151 dBm at tt).
