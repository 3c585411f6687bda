# Loop headroom at ss_hot

## Failure

On the d73cacb circuit the swing loop did not regulate at ss_hot. Its integrator INT rested on the floor that the follower XMF4 sets, so the pre-driver ran at its highest drive and the output was whatever that drive gave. With the core's gate resistors scaled by 1.25 and 0.2 ohm of source wiring a side (the estimate of the kit's high values described below), the drive bench gave 10.43 dBm at ss_hot, under the 10.5 dBm budget, with HOLD 7 mV below REFH and INT still falling onto its floor at the end of the record (run `base_drive_ss_hot`).

## Figures

The drive, wake_rf and wake_rf_hi benches print the integrator's settled distance from both ends of its range, averaged over the read window of the settled cycles.

| Figure | Meaning |
| --- | --- |
| loop_floor_mv | INT less the turn-on level of XMF4, which is the gate VF2 less XMF4's threshold (its `vth` from the model, body effect included) |
| loop_clamp_mv | the top of the error amplifier's output range less INT, where the top is the source of the output device XMB (TAIL) less its saturation voltage (`vdsat`) |

A negative loop_floor_mv means the follower holds INT up and the loop has no drive left. On its floor INT sits some 50 mV under the threshold level, because XMF4 carries the amplifier's sink current below threshold (ss_hot, lifted floor, run `w4_wrf_ssh` at 150 ns: INT 0.692 V, VF2 1.444 V, vth 0.805 V). The rows loop_floor, loop_clamp, loop_floor_hi and loop_clamp_hi ask for 20 mV at every corner at 0 dBm (drive) and at +3 dBm (wake_rf_hi). The node list of these benches saves XMF4's `vth` and XMB's `vdsat` (`python3 -m measure.savelist --loop`), and the measure checks that XMF4's source and one channel terminal of XMB are INT.

## Attempts

Each run is the drive bench at the corner shown, on the estimated core (see below), with the pre-driver's input pair and cascodes at the width shown and the VB_PRE replica unchanged, so the pre-driver draws more current at the same VB_PRE.

| Width | ss_hot pout_dbm | ss_hot INT at 345 ns | ss_hot PAE | ff_cold vstress_v (first cycles) |
| --- | --- | --- | --- | --- |
| 32 um (before) | 10.43 | 0.633 V, on its floor | 26.3% | 1.875 V |
| 36 um | 10.86 | 0.731 V, at its floor | 27.4% | not run |
| 40 um | 11.07 | 0.858 V, rising | 28.2% | 2.114 V |
| 44 um | 11.16 | 0.948 V, rising | 28.6% | 2.157 V |

At 36 um INT barely leaves its floor, so 40 um (1.25 times the current) was kept. With the old soft start the first cycles at ff_cold then reached 2.11 V, as in the probe of the fourth review. The soft start of `soft-start-release.md` brings them down again. A series step-up between the coupling MIMs and the gates was not tried, because the probe had shown that it needs more current than the pair gives.

## Results

One `signoff sim signoff/burst_driver.toml BENCH --corner C --samples 0` run a corner, on the merged core of the `core-rc` branch (revision ec64cfa, gate, ground and drain wiring at the corner's resistor values), with the soft start of `soft-start-release.md`. The +3 dBm headroom comes from wake_rf_hi.

| Corner | pout_dbm | pae_pct | vstress_v | loop_floor_mv | loop_clamp_mv | loop_floor_mv at +3 dBm | loop_clamp_mv at +3 dBm |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 12.37 | 32.4 | 1.666 | 629 | 307 | 831 | 123 |
| ss_cold | 11.39 | 31.0 | 1.658 | 448 | 423 | 655 | 236 |
| ss_hot | 10.96 | 27.9 | 1.549 | 461 | 365 | 748 | 109 |
| ff_cold | 13.35 | 35.3 | 1.906 | 715 | 371 | 823 | 270 |
| ff_hot | 13.05 | 31.1 | 1.846 | 672 | 349 | 998 | 49 |

The loop regulates at every corner at both drive levels. The least headroom is below the clamp at ff_hot with +3 dBm (49 mV). Conduction stays at 173 degrees or less and the stack's sharing at 0.094 V or less (ss_cold). The loopstep bench gives 19.3% ringing at ff_cold (6.2% before, against the 20% row) and 0% at ss_hot, because the wider pair raises the loop's gain at the fast corners.

## Loop speed at ss_hot

At ss_hot the plant is compressed, so the error at the detector stays at about 3 mV once the drains are near their target, and INT keeps rising slowly to its settled level. In the drive bench with the new soft start INT rose from 0.723 V at 50 ns to 0.826 V at 349 ns while the drain peak moved from 2.394 V to 2.407 V and back (run `w9_drv_ssh`). The output power has settled within the measure's drift test, and the headroom figure only grows as INT rises. A faster integrator (twice the amplifier's tail current) was tried and made the loop overshoot at ff_cold after the release (3.25 V drain peak against 3.10 V settled, wake_rf_hi at ff_cold, run `w8_wrfhi_ffc`), so the tail stayed at 20 uA.

## Core resistance

The attempts above use an estimate of the core's resistance at the kit's high values: a copy of the merged netlist with every gate resistor scaled by 1.25 and 0.2 ohm of source wiring under each side's bottom devices (0.75 and 0.15 ohm at the fast corners). It lives only in the build folder. The results come from the `core-rc` netlist.

## Mismatch at ss_hot

Eight mismatch samples of the drive bench at ss_hot (`--samples 8`, same netlist) give 10.73 to 11.02 dBm against the 10.3 dBm row, PAE 27.3 to 28.0%, loop_floor_mv 383 to 583 and loop_clamp_mv 243 to 435, and a drain-peak sigma of 8.7 mV.

## Gate-resistance cost

With the loop regulating at ss_hot, `make gate-cost` gives 10.957 dBm with the drawn gates' resistance and 11.044 dBm with every gate resistor shorted, a cost of 0.086 dB against the 0.15 dB budget (PAE 27.9% and 28.6%). On the `core-rc` netlist with the 32 um pair the cost was 0.48 dB, because the pre-driver then ran at its highest drive and could not make up the swing that the resistance takes. The pending row on the cost was removed.
