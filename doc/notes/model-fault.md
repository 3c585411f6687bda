# Planted fault for the model

The planted fault `loop_divider_swapped` (`tests/faults/loop_divider_swapped.patch`) swaps the digits of XRL2's length in bias_replica, L=53.0 in place of L=35.0 since the detector was resized (L=21 in place of L=12 before). XRL2 sets the gap between the loop's reference VREF and the detector bias VBD, so the loop asks for a larger drain swing. The fault entry expects the row wake_rf_stress to fail.

## Runs

Both slips below were run in a copy of this tree with the patch applied, outside signoff's own fault check, which was not run. pa_core is its extracted layout, every other block schematic.

| Slip | Run | Clean | With the slip |
| --- | --- | --- | --- |
| XRL2 L=21 | wake_rf at ff_hot, vstress_v | 1.94 V (CI run of revision cf6dbd0) | 1.990 V, row missed |
| XRL2 L=21 | model at ff_hot: model_pout_dbm, model_clamp, model_drive_v | 13.428 dBm, 0, 0.604 V | 14.302 dBm, 1, 0.740 V |
| XRL2 L=21 | model at ff_hot: pout_dbm (transistors) | 13.914 dBm | 14.167 dBm |
| XMRP doubled (W=128, nf=32) | model at tt: VG_C, model_drive_v, core_idle_ua | 0.5266 V, 0.577 V, 96.3 uA | 0.5004 V, 0.615 V, 53.7 uA |
| XMRP doubled | model at tt: pout_dbm (transistors) | 13.197 dBm | 13.173 dBm |
| XMRP doubled | model at ss_hot: pout_dbm (transistors), model_pout_dbm | 11.286 dBm, 11.570 dBm | 11.028 dBm, 11.400 dBm |

## Choice

The doubled replica was tried first. It lowers VG_C by 26 mV at tt and 27 mV at ss_hot, and the model's settled drive and the stage's idle current move with it. The loop makes up for it wherever it regulates, so the output power at tt moves by 0.02 dB, and at ss_hot, where the loop sits at its clamp, the power falls by only 0.26 dB to 11.03 dBm. No row fails. A row on the idle current could not catch it at every corner, because the clean idle current already spans 15.6 uA (ss_cold) to 387 uA (ff_cold) a side.

The swapped divider moves the model's swing target, output power, clamp and drive, and the stage's own stress row fails at ff_hot, where the clean circuit has 40 mV of margin. The other corners were not run with it.

On revision 1818cba the refitted patch (L=53.0) makes wake_rf read 2.010 V at ff_cold, so wake_rf_stress is missed there, while tt (1.730 V) and ff_hot (1.868 V) stay within the row. The model's figures under the refitted patch were not recorded outside CI. The rows above are from the earlier circuit.
