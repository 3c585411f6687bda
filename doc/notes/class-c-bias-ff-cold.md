# Class-C bias at ff_cold

The model bench fits a square law to the output stage's DC curves between VG_C and the gate's peak, and compares VG_C from bias_replica with the fitted threshold. At every corner except the fast ones VG_C lies below it, and the stage runs in class C. At ff_cold VG_C lies 140 mV above it, and the model's settled pulse conducts for 232 degrees, which is class AB.

| Corner | VG_C | Fitted vt | core_idle_ua | model_conduction_deg | drive_v (transistors) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.527 V | 0.564 V | 96.3 | 172.5 | 0.656 V |
| ss_cold | 0.575 V | 0.646 V | 15.6 | 166.6 | 0.657 V |
| ss_hot | 0.458 V | 0.592 V | 35.3 | 158.7 | 0.716 V |
| ff_cold | 0.584 V | 0.445 V | 387.0 | 231.7 | 0.472 V |
| ff_hot | 0.474 V | 0.458 V | 311.6 | 183.2 | 0.700 V |

The figures come from the model bench runs listed in `../model.md` (revision f639199, extracted pa_core, schematic bias). core_idle_ua is one side's stack current at VG_C with VDDA on the drain, against about 50 uA that the replica's ratio (640 um to 64 um at 5 uA) aims at. The idle current spans a factor of 25 over the corners. Why the replica's ratio does not carry over was not traced. Note that the replica is one diode-connected device, while the stage is a stack with a top device, and that the follower MFO lies between the replica's VR and VG_C.

No row is missed because of it. At ff_cold the loop lowers the drive to 0.47 V a side, the PAE is 35.6% and the stress 1.92 V (CI run of revision cf6dbd0). The circuit was not changed. If a later version needs true class C at the fast corners, VG_C must track the stack rather than a single device, for example with a stacked replica.
