# Loop step at ss_hot

## Design

The swing loop compares the drain peak, seen through the one-fifth capacitive divider (0.208 measured) and the peak detector's followers, with a replica follower on the loop-reference divider. The replica follower now carries 1.6 times the detector's bias current (XMN3 at 0.8 um against XMN2 at 0.5 um), so REFH sits about 23 mV lower at ss_hot and the drain target about 0.11 V lower. The offset is a difference of gate-source voltages at two current densities, so it grows with temperature, as the stage's knee does. The steal device XMST has 2 kohm under its source, and the integrator is 0.4 pF behind 30 kohm.

| Corner | Drain peak before the step | Final after the step | Final before this change |
| --- | --- | --- | --- |
| tt | 2.760 V | 2.761 V | 2.841 V |
| ss_cold | 2.459 V | 2.445 V | 2.517 V |
| ss_hot | 2.379 V | 2.388 V | none, clamp at 2.46 V |
| ff_cold | 3.113 V | 3.113 V | 3.168 V |
| ff_hot | 3.078 V | 3.084 V | 3.170 V |

These are the xdut.dp levels printed by the loopstep measure. The old finals come from `signoff sim signoff/burst_driver.toml loopstep --corner C --samples 0` on the circuit before this change.

## Failure

In the CI run of revision cf6dbd0, the loopstep bench gave no figure at ss_hot, and the row loop_stability had no value there. The measure stopped with "the envelope of xdut.dp does not respond to the step". The drain peak was 2.404 V before the 1 dB drive step and 2.448 V after it. The loop's target at 1.62 V was about 2.51 V (1.07 V above a drain DC of 1.44 V, the detector's offset included), so the loop sat at its clamp before and after the step.

## Cause

At ss_hot the stage is limited by its knee (drain minimum 0.16 to 0.19 V) and by the 0.16 V drop across the choke. An open-loop run with VB_PRE forced from 0.85 to 1.25 V at 0 dBm (the bench's deck with the steal device cut off) gives this:

| VB_PRE | Drain peak | Pout |
| --- | --- | --- |
| 0.916 V | 2.324 V | 10.32 dBm |
| 0.956 V | 2.390 V | 11.07 dBm |
| 0.976 V (old clamp) | 2.414 V | 11.31 dBm |
| 1.016 V | 2.446 V | 11.63 dBm |
| 1.096 V | 2.470 V | 11.84 dBm (most) |

The stage can't reach 2.51 V at any drive, so no drive headroom would bring the old target in reach. The target has to sit below about 2.41 V for the loop to act at 0 dBm, and above about 2.34 V to keep the 10.5 dBm budget.

Two more effects showed up once the target was lowered. First, the loop's gain rises with the current that the steal device takes, and the fast corners take the most, so lowering the target at every corner made ff_cold ring (36%). Second, at ss_hot the plant is compressed, so the error never exceeds about 12 mV at the detector. From its clamp the loop then needs more than 400 ns to wind in, and the bench's step at 150 ns fell in the middle of that wind. The first excursion would then be the wind and not the step response, and the old ss_cold figure was taken the same way (2.541 V before the step, 2.517 V final).

## Attempts

Each attempt was run with ngspice on the deck that `signoff sim signoff/burst_driver.toml loopstep --corner C --samples 0` wrote, with `bias_replica` replaced in its cells file, and read with `python3 -m measure loopstep --step-ns 149.714 --dir RUN`. The output stage is the extracted core, and every other block is schematic. The drive bench was not run for attempts 1 and 2.

| Attempt | Change | ss_hot | ff_cold | tt |
| --- | --- | --- | --- | --- |
| 1a | XMN3 at 0.8 um | 0% printed, but 2.419 V before the step against 2.388 V final, so the loop was still winding | 36.2% | |
| 1b | 1a and XMP5 at 45 um (225 uA, more drive headroom) | no response, still winding at 430 ns | 43.3% | 1.07% |
| 2a | 1a and 2 kohm under XMST, 1.2 pF integrator | 0%, 2.417 V before, 2.408 V final, still winding | 1.05% | |
| 2b | 2a with a 0.3 pF integrator behind 40 kohm | 0%, 2.408 V before, 2.400 V final | 30.5% | |
| 3 | 2a with a 0.4 pF integrator behind 30 kohm, bench started from the soft start | 0%, 2.399 V before, 2.401 V final | 13.9% (static enables) | |

Two narrower replica followers were also tried for the offset: XMDR at 1 um put the ss_hot target at 2.22 V and XMDR at 1.5 um at about 2.41 V. Both depend on the narrow-width shift of the threshold, so the current ratio was kept instead. XMN3 at 1 um put the target at 2.30 V, which costs too much power.

## Fix

Attempt 3 was kept. The loopstep and drive benches now raise en_drv at 10 ns with the bias already on, as at the start of every burst, so the loop comes out of its soft start close to its operating point and is in regulation well before the step. Started from the clamp, the drive bench read 1.998 V on the output stage at 3.9 ns at ff_cold, in first cycles that no burst has, and at ss_hot it still drifted 0.009 dB per 25 ns at the end of its record.

## Results

One `signoff sim signoff/burst_driver.toml BENCH --corner C --samples 0` run a corner and bench. The output stage is the extracted core, and every other block is schematic.

| Corner | loopstep ringing | drive pout | drive PAE | drive vstress | wake_rf vstress |
| --- | --- | --- | --- | --- | --- |
| tt | 0% | 12.56 dBm | 33.14% | 1.641 V | not run |
| ss_cold | 0% | 11.57 dBm | 32.30% | 1.572 V | not run |
| ss_hot | 0% | 10.97 dBm | 28.78% | 1.511 V | not run |
| ff_cold | 6.19% | 13.53 dBm | 34.16% | 1.829 V | 1.933 V |
| ff_hot | 0% | 13.40 dBm | 32.44% | 1.916 V | 1.946 V |

The startup bench at tt gave 21.38 ns. The burst bench was not run, so device_stress, wake_time and function have no figure for this circuit yet.

Output power falls by 0.3 to 0.7 dB against the CI run, because the target is lower at every corner, and ss_hot keeps 0.47 dB above its 10.5 dBm budget.

## Open

In wake_rf at ff_cold the output stage reads 1.933 V (|Vds| of the top device at 162.76 ns, the third cycle of the RF), and the envelope is within 1 dB only 41.9 ns after en_drv, against 32.7 ns in `enables-and-soft-start.md`. The degenerated steal device takes less current at the lifted floor, so the soft start holds the drive less at the fast corners and the first cycles overshoot. A larger lift from EN_DRV_LB (a shorter XRSL) would restore the hold. It was not tried, and the burst bench has to show the wake and stress rows at ff_cold.

The burst bench was then run once at tt, ff_cold and ff_hot on this circuit (`signoff sim signoff/burst_driver.toml burst --corner C --samples 0`, extracted core, every other block schematic). It was not run at the slow corners.

| Corner | pout_dbm | wake_ns | vstress_v | Worst block | vstress_pa_core_v |
| --- | --- | --- | --- | --- | --- |
| tt | 12.54 | 138.9 | 1.749 | level_in | 1.593 |
| ff_cold | 13.52 | 148.6 | 1.916 | bias_replica | 1.839 |
| ff_hot | 13.37 | 137.8 | 1.916 | level_in | 1.908 |

In the whole burst the first cycles at ff_cold stay below the wake_rf figure, and the wake is 18 to 29 ns shorter than in the CI run of revision cf6dbd0.

