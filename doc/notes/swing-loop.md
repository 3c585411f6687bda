# Swing loop

## Failures

1. The first replica (a diode of 8 um at 100 uA) set VG_C to 0.76 V at tt, far above threshold, so the stage ran in class AB. The kit's nfet_01v8 at L = 0.15 um carries only 0.4 uA/um at 0.6 V of Vgs at tt, so a sub-threshold bias needs a current density near 0.1 uA/um.
2. The error amplifier first stole current from that replica through an nfet on the integrator node. With no RF the integrator sat at 0 V, and it had to charge to the steal device's threshold before VG_C moved, so the loop reacted only 100 ns after the drive arrived.
3. Moving VG_C, the loop limit-cycled at ff_cold with a period of about 70 ns. VG_C could only fall at 4 mV/ns (40 uA into the 9 pF of the gate network behind R_g) and then collapsed to 0.15 V. Where it settled, near 0.2 V, the gate swung 0.7 V below ground, and the bottom device's |Vgd| reached 2.25 V in the burst bench.

## Fixes

1. VG_C comes from a replica of the output unit (64 um at 5 uA, 0.08 uA/um) through a matched follower, which charges the output gates with over 100 uA and is pulled down by 40 uA.
2. The integrator node has a floor near the steal device's threshold, made by a follower from two stacked diodes, so it can never wind up far from where it acts.
3. The loop now regulates the drive instead of the bias: it steals current from the pre-driver's bias replica, so VB_PRE and the drive amplitude fall at the fast corners while VG_C stays below threshold. With a 0.2 pF integrator this loop still rang 74% after a 1 dB drive step at ff_cold (loopstep bench). A 0.8 pF integrator stopped the limit cycle, and a 1.2 pF integrator behind a 10 kohm zero brought the ringing to 11% or less at every corner. At tt and ss_cold the drain peak then settles in 50 to 100 ns after a step, because the steal device works near its threshold there, so the drive bench's record is 350 ns long.
4. At ss_hot the stage could not reach the loop's target, so the loop sat at its clamp (`loopstep-ss-hot.md`). The replica follower now runs at 1.6 times the detector's current, which lowers the target by about 0.11 V at 1.62 V. The lower target made the fast corners take more steal current and ring, so the steal device has 2 kohm under its source, and the integrator is now 0.4 pF behind 30 kohm, which speeds the loop at ss_hot. The drive and loopstep benches start from the soft start, as a burst does.

The first whole circuit started every burst from this clamp, and its output stage read 2.12 V at ff_cold in the first cycles. The soft start that replaced it is described in `enables-and-soft-start.md`.
