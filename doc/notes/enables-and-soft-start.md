# Enables, headers and soft start

## Design

The bias blocks and the pre-driver take the enables of the split supplies directly, and neither `ref_beta` nor `bias_replica` contains an enable inverter any more.

| Enable | Level | Used for |
| --- | --- | --- |
| EN_BIAS_L | VDDL | footers of the VB_PRE replica and of the floor lift, pull-up of the start-up node |
| EN_BIAS_LB | VDDL | thin nmos switches that hold nodes at VSS in sleep |
| EN_BIAS_H | VDDA | thick pmos pull-up of VCAS, thick nmos switches under the two resistor dividers |
| EN_BIAS_HB | VDDA | thick pmos headers and the thick nmos that empties each local rail in sleep |
| EN_DRV_L | VDDL | pre-driver footer |
| EN_DRV_LB | VDDL | floor lift of the swing loop |

Every pmos mirror branch of `ref_beta` and `bias_replica`, the followers that drive VG_C and the integrator floor, and the pmos bodies sit on a local rail VA. A thick-oxide pmos header feeds VA from VDDA while EN_BIAS_HB is low, and a thick nmos on the same gate empties VA in sleep, so every thin device of these branches has its terminals near VSS in sleep. In `bias_replica` the header's gate is driven through 14 kohm and 0.4 pF, so VA rises about 15 ns after en_bias, once the reference carries current. Without that delay VA reached 1.98 V at ff_cold while VG_C was still at VSS, and the VG_C follower read 1.9805 V.

VCAS must sit at VDDA in sleep, because the output stage's top gates face the drains. The cascode-gate divider and its diode therefore float at VDDA in sleep, and the divider's switch to VSS is a thick nmos on EN_BIAS_H. The loop-reference divider is switched the same way. The pmos current source that fed the VCAS diode would have had its gate on the local rail and its drain at VDDA, so a 6 um res_high_po from VDDA now feeds the diode instead. VCAS is now pulled below VDDA by a device whose gate sits on a VDDA divider (`class-c-replica-and-stack-sharing.md`). Note that these two thick nmos switches are neither headers nor VDDA pull-ups, which the plan names as the only uses of thick devices. No other arrangement was found that keeps a node cluster at VDDA in sleep without a thick device or a static current to VSS.

The replica gate of XMP5 is fed through 20 kohm (XRPP), so its fall at the reference start is slow enough that XMP5's own current outruns the charge it couples into VB_PRE.

## Soft start

The floor lift described here was replaced by a preset that the drains' differential swing releases (`soft-start-release.md`). EN_DRV_LB no longer lifts VFB, and XRSL and XCSF were removed. The text below records the lift as it was.

The integrator floor is the follower XMF4 from the two-diode stack at VF2. The bottom of that stack (VFB) is returned to VSS through 40 kohm, and a 120 kohm resistor feeds it from EN_DRV_LB. While en_bias is high and en_drv is low, EN_DRV_LB lifts VFB, and with it the floor, by a third of VDDL since XRSL was shortened to 80 um (a quarter before). The error amplifier winds the integrator down onto this raised floor, so at en_drv the steal device holds the drive well below its target. When en_drv rises, EN_DRV_LB falls and the lift decays through 0.8 pF with a time constant of about 25 ns. The drive then rises as fast as the lift decays, or as fast as the loop allows once the drains reach their target, whichever is slower. Because the lift is a floor and not a switch, the drive stays low for about 20 ns even when the RF arrives after en_drv. A fall of en_drv with en_bias still high (a reset mid-burst or a dip in burst_en) lifts the floor again with the same time constant, which has not been simulated. The amplifier is not switched off during the wake; the raised floor holds the integrator against it.

In burst the floor's 1 uA flows through 30 kohm, so the floor sits about 30 mV higher than in the first circuit.

## Results

`signoff sim` on the schematic, one run at each corner shown, with the wake bench (`wake_rf`) driven from 20 ns after en_drv:

| Corner | wake_rf stress | Worst device | Envelope within 1 dB after en_drv | Burst power |
| --- | --- | --- | --- | --- |
| tt | 1.711 V | bias_replica XMP5, \|Vds\| at 39.8 ns | 38.5 ns | 12.68 dBm |
| ff_cold | 1.915 V | bias_replica XMFO, \|Vds\| at 34.6 ns | 32.7 ns | 13.43 dBm |
| ss_hot (footer of 40 um) | 1.616 V | bias_replica XMFO, \|Vds\| at 46.3 ns | 31.0 ns | 10.48 dBm |

The envelope time includes the 20 ns between en_drv and the RF. The ss_hot row was run before the pre-driver's footer was widened from 40 to 80 um. The footer's gate now sits at VDDL, and with 40 um the drive bench gave 10.59 dBm at ss_hot. With 80 um it gives 10.83 dBm at ss_hot and 12.73 dBm at tt.

At ff_cold the drain peak rises from 1.98 V to the settled 3.23 V in about 15 ns after the RF arrives, then passes it by up to 68 mV (3.29 V at 181 ns) and returns to it within about 70 ns. The first circuit passed it by 0.3 V. The output stage's worst in that run is 1.746 V at 179 ns, in these cycles, against 1.77 V settled in the first circuit's drive bench. The drive therefore does not yet rise to its target from below only. The figure `sleep_ua` of this bench is read only 31 to 51 ns after en_bias falls, while the decoupling and the predriver's footer node are still settling, so it is not a sleep current. The startup bench gives the bias blocks' sleep current.

## Failures met and fixed

1. A preset switch that held the integrator at a diode node until en_drv let it wind to its floor in the 20 ns before the RF arrived. At ff_cold the first cycles then reached a 3.53 V drain peak against 3.23 V settled, and the output stage read 2.016 V. The decaying floor lift replaced the switch.
2. A floor lift made by a pmos current source into a resistor above VF2 had too little headroom (the thin pmos needs about 1.35 V of Vsg at 19 uA), so it lifted the floor by only 60 mV. Its drain also sat at VSS while VA rose, which read 1.89 V at tt. The lift now comes from EN_DRV_LB into the bottom of the stack.
3. With the headers, VB_PRE was still kicked to -0.067 V at ff_cold as the replica gate fell at the reference start, and XMP5 read 2.018 V. XRPP fixed it.
4. The VG_C follower read 1.9805 V at ff_cold while VA was up and VG_C still at VSS. The delayed header fixed it.

## Whole burst

The burst bench runs these blocks with the logic domain and the extracted output stage at every corner in CI, and the wake bench runs at every corner too (see `README.md` for the figures). Outside CI, `make disturb` runs the burst at ff_cold with a two-cycle dip of burst_en and a reset pulse mid-burst, which both drop en_drv while en_bias stays high (see `burst-disturbances.md`). No bench was run on a mismatch sample with the wake, only the drive bench.
