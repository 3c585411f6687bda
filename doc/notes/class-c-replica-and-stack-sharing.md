# Class-C replica, cascode bias and detector matching

## Design

VG_C comes from a diode replica of the output device, XMRP (W 8, L 0.15), at 5 uA/um. At that density the replica's gate-source voltage falls with temperature at about the rate at which the stage's conduction threshold falls, and it follows process, but it lies about 0.3 V above the bias that class C needs. The follower's gate is therefore lowered through XRSH by a current that XMNS mirrors from XRX, a resistor from the local rail into an lvt diode (XMNX). The drop is a ratio of two poly resistors times VA less the diode, so it grows with the supply, where the fast corners need the deepest bias. XMFR and XMFO are matched lvt devices at equal current density, so VG_C is the replica's voltage less the drop. The lvt devices keep VIN below the local rail at ss_cold.

The replica is a diode, and its drain sits at 0.64 to 0.72 V, near the bottom device's mean drain voltage (0.70 to 0.92 V in the drive bench). A replica stacked under a copy of the top device was not kept, because that copy's gate would sit at VCAS, which is VDDA in sleep, over a drain at VSS.

VCAS is pulled below VDDA through XRV3 (about 3.5 kohm) by XMN8, whose gate sits at 0.38 VDDA on the divider XRV1 and XRV2. At ss_cold the device is off and VCAS stays at VDDA. The pull grows with the supply and, as the threshold falls, with temperature, which is what the stack needs: at ff_hot the bottom device's |Vgd| exceeded the top device's |Vds| by 0.34 V with the old VDDA/2 plus a gate-source drop, and at ss_cold the top device's exceeded the bottom's by 0.31 V. XCV (4 pF) holds VCAS while the top gates charge in the first cycles of a burst.

The lower VCAS limits the drain swing at ff_hot to about 3.03 V, below the old loop target of 3.08 V. XMN3S, a copy of XMN8 on the same gate at a twelfth of its width, adds current to the reference follower where the pull is strong, so REFH falls 15 mV at ff_hot, 8 mV at ff_cold, 3 mV at tt and not at all at ss_cold, and the loop keeps regulating.

## Detector matching

The regulated drain peak is five times the detector's offset, so every device that sets HOLD or REFH is sized for matching. Draw XMDP, XMDN and XMDR as one common-centroid group with XMN2 and XMN3 beside them, XMA with XMB and XMNA with XMNB.

| Device | Before | Now | Reason |
| --- | --- | --- | --- |
| XMDP, XMDN, XMDR | W 2, L 0.15 (12.6 mV sigma) | W 16, L 0.5 | about 1.4 mV sigma each |
| XMN2, XMN3 | W 0.5 and 0.8, L 1 | W 2 and 3.2, L 4 | current ratio within about 1% |
| XMA, XMB | W 4, L 0.5 (4.3 mV sigma) | W 24, L 2 | about 0.7 mV sigma each |
| XMNA, XMNB | W 1, L 1 | W 2, L 4 | low transconductance against the pair |
| XRL1, XRL2, XRL3 | W 0.35 | W 1, same resistance | XRL2 sets the target directly |
| XC2P, XC2N | 9.6 um | 8.9 um | holds the one-fifth ratio under the larger detector gates |

The sigmas come from DC runs of 30 diode-connected devices at tt, of these sizes or of neighbouring ones (W 20 and 10 at L 0.5 for the followers). The larger pair's gates couple the local rail's rise into HOLD and REFH at wake, and no follower can pull them back, so XMWH and XMWR pull both nodes down from en_bias until en_drv, and XCIP takes the charge that the pair then couples into INT.

## Results

All runs are `signoff sim` on a private copy of the benches with the package made harmless (`l_supply=1p l_ground=1p` on the `Xpackage` line), extracted core, every other block schematic. The figures are the drive bench's own `conduction_deg`, `sharing_v` and `drain_peak_v`.

| Corner | VG_C | VCAS | conduction_deg | sharing_v | drain_peak_v | pout_dbm | pae_pct | vstress_v | loopstep ringing_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.426 V | 1.663 V | 167.0 (184.2) | 0.011 (0.006) | 2.716 | 12.15 (12.55) | 32.3 | 1.684 | 0 |
| ss_cold | 0.480 V | 1.611 V | 160.0 (175.8) | 0.133 (0.313) | 2.403 | 11.17 (11.56) | 31.3 | 1.601 | 0 |
| ss_hot | 0.427 V | 1.562 V | 164.5 (170.2) | 0.007 (0.028) | 2.356 | 10.68 (10.96) | 28.0 | 1.525 | 0 |
| ff_cold | 0.381 V | 1.701 V | 165.5 (203.5) | 0.036 (0.078) | 3.074 | 13.12 (13.52) | 34.8 | 1.863 | 15.7 |
| ff_hot | 0.356 V | 1.613 V | 172.5 (192.7) | 0.071 (0.336) | 3.012 | 12.77 (13.39) | 30.3 | 1.825 | 0 |

The figures in parentheses come from the same private drive bench on the circuit before this change, read with a script that uses the bench's definitions (2% of the bottom devices' summed peak current, worse side), because the bench did not print them yet. One drive and one loop-step run a corner.

Mismatch runs (`--samples 8`, same package) give these figures.

| Run | Figure | Result |
| --- | --- | --- |
| drive, tt | drain_peak_v sigma | 12.8 mV (47 mV before, from the architecture) |
| drive, tt | pout_dbm | 11.85 to 12.20 dBm |
| drive, ss_hot | pout_dbm | 10.49 to 10.69 dBm |
| drive, ss_hot | drain_peak_v sigma | 7.6 mV |
| wake_rf, ff_hot | vstress_v | 1.863 V nominal (1.943 V before, same bench), 1.857 to 1.877 V over the samples |

The burst bench at ss_cold (same package) gives a wake of 160.0 ns (151.5 ns in `wake-ss-cold.md`), 11.24 dBm and 1.636 V. The wake bench was also run once at tt (1.728 V, 22.5 ns), ss_hot (1.610 V, 24.7 ns) and ff_cold (1.972 V, 51.0 ns, bottom device's |Vgs| of x0 at 172 ns). With the package made harmless, its measure stops on "source vddd absorbs" some 30 to 50 nA, because VDDD feeds only decoupling and the chip's VSS moves with the burst current, and the circuit before this change stops the same way (19 nA at ff_hot), so these wake figures were read with `python3 -m measure burst --enable en_drv_l --guard-ns 5 --sleep-delay-ns 40 --supply vdda=SIGNOFF_VDD` on the same run folders.

## Failures met and fixed

1. The larger detector followers load the sense node by about 25 fF, so the divider's ratio fell from 0.199 to 0.178 and the target rose. The drive bench read 1.970 V at ff_cold with a 3.205 V drain peak. C2 shrank from 9.6 to 8.9 um a side.
2. With VCAS lowered to share the stack, the stage could not reach the target at ff_hot, and the loop sat on its floor (INT 0.62 V, HOLD 21 mV below REFH), which would leave the loop-step bench without a response there. XMN3S lowers the target where VCAS is pulled down.
3. VCAS from a resistor into a stack of two or three diodes could not stay near VDDA at ss_cold and below 1.65 V at ff_hot at once: every sizing that met one corner missed the other. A pull-down whose gate sits on a VDDA divider meets both.
4. A drop made from IREF_BIAS through a poly resistor grew 37% from cold to hot, and VG_C fell to 0.29 V at ss_hot. The drop from VA into an lvt diode replaced it.
5. With XMN8 as a plain current sink behind 9 kohm, VCAS fell 0.11 V in the first cycles at ff_cold, and the top device read 1.991 V in the wake bench. XRV3 is now 3.5 kohm and XCV holds the node.
6. The larger error-amplifier pair coupled the local rail's rise into HOLD, which reached 2.65 V at ff_hot and put 2.65 V across XMN2. XMWH and XMWR fixed it; tying the pair's wells to TAIL instead was tried and put 2.84 V across XMP2.

## Open

- The drain peak's sigma is 12.8 mV against 15 mV. Its largest part is the difference of XMDP or XMDN and XMDR (about 2 mV at the sense node). Followers of W 32 would halve it, with C2 shrunk again for their gates.
- In the wake bench at ff_cold the first cycles after the RF starts read 1.972 V (bottom device's |Vgd|), against 1.930 V before this change (`wake-ss-cold.md`). The drain passes its settled peak by 0.15 V for about 40 ns, because the deeper bias needs more drive and the soft start releases it before the loop catches up. A third of VDDL as lift (XRSL 80 um) gave 1.968 V and a half gave 1.969 V, so the lift is not the lever. A higher VG_C at ff_cold (0.42 V would still conduct under 176 degrees) would be, but the drop's temperature slope then also raises VG_C at ss_cold, where the sharing has 17 mV of margin.
- The loop-step bench rings 15.7% at ff_cold, against 6.2% in `loopstep-ss-hot.md`.
- Output power at ss_hot is 0.28 dB lower than before, from the lower target and the deeper bias. The worst mismatch sample reads 10.49 dBm without the package's bond wires and without gate resistance.
- XMF4 reads 1.93 V at ff_cold as the local rail rises with INT still at VSS, as the VG_C follower did before the delayed header.
- The burst bench was run only at ss_cold, so the wake at the other corners, the sleep current at ff_hot and the whole-burst stress are not shown for this circuit. The model bench, the quiet bench and every bench with the real package were not run, and the model's VG_C and its fitted thresholds no longer match this circuit.
