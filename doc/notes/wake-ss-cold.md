# Wake at ss_cold after the lower loop target

## Failure

With the swing loop's lower target and its faster integrator (`loopstep-ss-hot.md`), the burst bench at ss_cold gave a wake of 193.8 ns, against 153.2 ns in the CI run of revision cf6dbd0 and the 180 ns budget of the architecture (`signoff sim signoff/burst_driver.toml burst --corner ss_cold --samples 0`, extracted core, every other block schematic). The wake_rf bench at ss_cold took 52.7 ns from en_drv to within 1 dB, against a soft-start budget of 40 ns. Right after en_drv the output rose to -10 dBm, fell to -43 dBm and only then rose to its final 11.6 dBm.

## Cause

In sleep the loop-reference divider and the drain dividers float at VDDA, so at wake the detector's hold node HOLD starts near VDDA less a threshold. It can fall only through the small sink XMN2, about 10 mV/ns at ss_cold, while the reference REFH settles within tens of ns. For the whole wake HOLD lay above REFH, so the error amplifier wound the integrator up past its lifted floor (INT 1.05 V at en_drv and 1.23 V 10 ns later, against 0.87 V settled), and the steal device pulled VB_PRE down to 0.63 V. The drive collapsed until HOLD fell below REFH. The integrator at 0.4 pF winds three times faster than the old 1.2 pF, so the same start-up error that the old loop had hidden now cost 40 ns.

## Fix

A thin nmos XMSH, gated by EN_DRV_LB, shorts HOLD to REFH until en_drv. The error amplifier then sees no difference during the wake, and the integrator stays at its lifted floor, as the soft start intends. Its gate is at VDDL, so it conducts only once the two nodes have fallen to about half a volt, which happens well before en_drv at every corner. Shortening the drain dividers' bias resistors XRSP and XRSN to a fifth was tried beside it and changed the wake_rf figure by 0.6 ns, so it was not kept.

| Run (`signoff sim ... --corner C --samples 0`) | Before the fix | With XMSH |
| --- | --- | --- |
| wake_rf wake_ns at ss_cold | 52.7 ns | 21.9 ns |
| wake_rf wake_ns at tt, ss_hot, ff_cold, ff_hot | not run | 21.3, 23.0, 41.3, 21.3 ns |
| wake_rf vstress_v at ff_cold and ff_hot | 1.933, 1.946 V | 1.930, 1.944 V |
| burst wake_ns at ss_cold | 193.8 ns | 151.5 ns |
| burst wake_ns at ff_cold | 148.6 ns | 137.2 ns |
| burst vstress_v at ss_cold and ff_cold | 1.626, 1.916 V | 1.628, 1.916 V |

The burst bench with XMSH was run at ss_cold and ff_cold only, ahead of the CI run. At ss_cold the first cycles now reach about 0.6 dB above the settled power for some tens of ns in wake_rf (12.15 against 11.56 dBm), because the lifted floor lies a little below the settled integrator level there. The output stage then reads 1.60 V.
