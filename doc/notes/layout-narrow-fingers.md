# Narrow fingers in the output stage

## Failure

With 5 um fingers contacted at both ends, the finger poly alone gives each bottom gate 1.18 ohm, and the licon contacts another 0.59 ohm, so the gate resistance cannot reach about 1 ohm a side at that width. The units were redrawn with 32 fingers of 2.5 um (W = 80 um each, four units a row as before), with the plates cut back to the fingers, 1.0 um gate bars and 6.0 um bottom-gate buses. The bottom-gate resistance fell from 3.05 to 1.52 ohm a side, but GP rose from 136 fF to 199 fF, GN to 212 fF, GTP to 226 fF and DP to 261 fF. On the drive bench at ss_hot, with the package made harmless (`l_supply=1p l_ground=1p`), the core gave 9.02 dBm without and 8.71 dBm with its gate resistance, against 10.64 and 10.16 dBm for the 5 um core.

A core of 20 fingers of 4 um, with the same wiring, gave 2.28 ohm, GP 150 fF and DP 236 fF, and 10.46 and 10.10 dBm on the same bench.

## Cause

Every finger carries its own contact, licon, poly bar and metal bars at both ends, so halving the finger width doubles the gate-end capacitance, and the row becomes twice as long, which lengthens the buses and bars. The drain and top-gate nets grow for the same reason. The pre-driver's tank was tuned for about 89 fF a gate, so the added capacitance costs far more output power than the lower resistance saves.

## Fix

The output stage keeps 16 fingers of 5 um, with the plates cut back to the fingers, 0.70 um gate bars and 6.0 um buses (`pa-core-layout.md`). The gate resistance then costs 0.40 dB at ss_hot, over its 0.15 dB budget. Narrow fingers can meet the budget only once the pre-driver is tuned for the larger gate load.
