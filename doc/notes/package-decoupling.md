# Decoupling against the package

## Design

Every RF bench feeds VDDA and VDDD through one bond wire each (1 nH and 0.1 ohm) and returns the chip's VSS to the board through 0.5 nH and 0.05 ohm (`bench/package.sp`). The IP therefore holds its own supplies at RF. VDDA loops through 1.5 nH of wire, so its decoupling must put the wire's resonance well below 1.75 GHz and damp it.

VDDA carries two kinds of capacitance. Undamped MIMs at the chokes in `match_net` return the output stage's supply current at the chokes, where the drains' even harmonics flow. A bank in `decap`, about four times larger and behind 7 ohm in all, damps the resonance of the wire with every capacitor on the rail. One 210 ohm resistor (res_high_po, W 3, L 0.68) sits in series with each 1.82 pF unit of the bank, so the damping is spread over the bank and no unit rings on its own.

The pre-driver's tanks sit on their own node, VDDP, fed from VDDA through 10 ohm (res_high_po, W 50, L 0.3) and held to VSS by six MIMs beside the tanks. The feed keeps the output stage's common-mode current on VDDA away from the tanks (see `common-mode-oscillation-ff-cold.md`). It drops 17.6 mV at ff_cold with the 2 nH wire, and it costs 0.006 dB at ss_hot.

The cascode gates of the pre-driver (XM2P, XM2N) share the node VCG, fed from VDDA through 11 kohm and held to VSS by two MIMs beside the pair. No DC flows into the gates, so VCG rests at VDDA in sleep, in the wake and in the burst, exactly as the gates did when they were tied to VDDA. The node is a virtual ground for the differential signal, and the MIMs hold it for the common mode.

VDDD feeds only the logic supply's regulator, the receivers and the level shifters, and carries no RF. Its 20 pF sit behind 8 ohm, half the wire's characteristic impedance, so the VDDD loop is damped with no resonant peak. VDDL keeps its 16 pF, which set the logic regulator's dominant pole, so the rail bench was not run again.

## Capacitors

Every decoupling MIM is cap_mim_m3_1 (2 fF/um2 and 0.19 fF/um of edge at typical). None is stacked with the second MIM. No thin-oxide device sits across any supply in this decoupling.

| Block | Rail | Instances | Unit (um) | Capacitance at tt | Series resistance | Area (um2) |
| --- | --- | --- | --- | --- | --- | --- |
| `decap` | VDDA | XCA1 to XCA30 | 30 x 30 | 54.5 pF | 210 ohm a unit, 7 ohm in all | 27,000 |
| `decap` | VDDD | XCD1 to XCD11 | 30 x 30 | 20.0 pF | 88 ohm a unit, 8 ohm in all | 9,900 |
| `decap` | VDDL | XCL1 to XCL8 | 31.5 x 31.5 | 16.0 pF | 29 ohm a unit | 7,938 |
| `match_net` | VDDA | XCVC_1 to XCVC_8 | 30 x 30 | 14.5 pF | none | 7,200 |
| `predriver` | VDDP | XCVA_1 to XCVA_6 | 30 x 30 | 10.9 pF | 10 ohm feed from VDDA | 5,400 |
| `predriver` | VCG | XCGP, XCGN | 30 x 30 | 3.6 pF | 11 kohm feed from VDDA | 1,800 |
| Total | | | | 119.5 pF | | 59,238 |

The total of 0.0592 mm2 is within the 0.06 mm2 budget, with 762 um2 to spare. If you need more capacitance, stack cap_mim_m3_2 (the kit's second MIM, between metal 4 and metal 5) over the bank, which doubles it on the same area.

## Supply impedance

`sweeps/supply_impedance.py` takes a drive run folder that `signoff sim` wrote, holds both enables on with the RF source quiet, and runs an AC analysis of a 1 A current between each supply and VSS on the chip. The chain is therefore biased, and its devices load the rails. Q is the peak's frequency over its 3 dB bandwidth. These figures come from the tt run of revision 278204f (`python3 sweeps/supply_impedance.py RUN/spec/drive/tt`).

| Rail | Supply wire | Ground wire | Peak | Peak \|Z\| | Q | \|Z\| at 1.75 GHz | \|Z\| at 3.5 GHz |
| --- | --- | --- | --- | --- | --- | --- | --- |
| VDDA | 0.5 nH | 0.25 nH | 884 MHz | 5.08 ohm | 0.49 | 3.92 ohm | 2.68 ohm |
| VDDA | 1 nH | 0.5 nH | 514 MHz | 7.02 ohm | 0.89 | 3.69 ohm | 2.51 ohm |
| VDDA | 2 nH | 1 nH | 324 MHz | 10.80 ohm | 1.32 | 3.50 ohm | 2.43 ohm |
| VDDD | 0.5 nH | 0.25 nH | none | 8.13 ohm | no peak | 7.31 ohm | 8.12 ohm |
| VDDD | 1 nH | 0.5 nH | none | 10.99 ohm | no peak | 10.11 ohm | 8.60 ohm |
| VDDD | 2 nH | 1 nH | 744 MHz | 17.79 ohm | 0.98 | 10.20 ohm | 8.56 ohm |

On VDDD at 0.5 and 1 nH the impedance rises to the bank's series resistance and stays there, with no band 3 dB down on both sides, so it has no resonance to quote a Q for.

## Results

Each figure comes from one `signoff sim signoff/burst_driver.toml BENCH --corner C --samples 0` run on revision 278204f, or for loopstep at the four outer corners, wake_rf at ss_cold, ss_hot and ff_cold, and burst on a later revision with the same circuit (the later commits change only comments, notes, scripts and the fault patch), with the package at its default (1 nH on each supply, 0.5 nH on VSS). The output stage is the extracted core, and every other block is schematic.

| Corner | drive pout_dbm | drive pae_pct | drive vstress_v | drive idd_ma | quiet pout_dbm | loopstep ringing_pct | wake_rf vstress_v | wake_rf wake_ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 12.53 | 32.96 | 1.643 | 28.48 | -117.2 | 0 | 1.711 | 21.9 |
| ss_cold | 11.54 | 32.16 | 1.553 | 25.46 | -123.5 | 0.53 | 1.619 | 23.0 |
| ss_hot | 10.92 | 28.55 | 1.479 | 24.56 | -122.4 | 0 | 1.514, see Open | 25.3 |
| ff_cold | 13.50 | 33.92 | 1.770 | 31.88 | -107.8 | 8.10 | 1.935, see Open | 42.5 |
| ff_hot | 13.36 | 32.22 | 1.913 | 32.39 | -112.6 | 0 | 1.947 | 21.9 |

The burst bench was run at tt, ff_cold and ff_hot, and every row met there.

| Corner | pout_dbm | wake_ns | idd_ma | sleep_ua | vstress_v | Worst device | vstress_predriver_v |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 12.51 | 140.0 | 28.78 | 6.06 | 1.744 | `level_in` CLK receiver's pmos | 1.702 |
| ff_cold | 13.49 | 137.8 | 32.14 | 4.90 | 1.916 | `bias_replica` XMFO | 1.785 |
| ff_hot | 13.34 | 139.5 | 32.55 | 6.24 | 1.910 | `level_in` CLK receiver's pmos | 1.904 |

The pre-driver's figure in the burst comes from sleep, where the RF drive is already on. The input device XM1P then has its drain at about 1.75 V, a threshold below the cascode gate, and its gate swings 0.2 V below ground with the drive, so |Vgd| reaches 1.904 V at ff_hot in every cycle of the sleep. The cascode gate sat at VDDA in sleep before this change as well, so the figure is not new.

Every row that was measured is met at every corner that was run. At ff_hot the wake_rf bench reads 1.947 V on an output-stage device (xcore.x0, |Vgs| at 178.8 ns), within the 1.98 V row but above the 1.93 V budget at ff_hot. The same bench read 1.946 V on ideal supplies before the package was added (`loopstep-ss-hot.md`), so the package does not cause it. At ff_cold the output stage reads 1.935 V, against 1.933 V on ideal supplies. The pre-driver's worst device reads at most 1.754 V (XM1N, |Vgd| in the wake at ff_hot), and its cascodes at most 1.51 V.

## Supply sign check

In the drive and wake_rf benches VDDD feeds nothing but its decoupling, because the logic rail is a source there. The VSS bounce at 3.5 GHz (about 21 mV at ss_hot) drives about 1.07 mA peak through the VDDD wire and bank, and the charge on the bank at the two ends of a measurement window differs by up to some tens of fC. The measure used to fail a run whose supply absorbed more than 1 nA on average, so a run could give no figure although the circuit was fine.

| Run | Window | Mean VDDD current | Outcome with the old check |
| --- | --- | --- | --- |
| drive, ss_hot, nominal | ten RF cycles | 4.1 to 7.9 nA delivered | passes |
| drive, ss_hot, cascode-gate MIMs left out | ten RF cycles | 4.2 nA absorbed | no figure |
| wake_rf, ss_hot | burst, 183.6 to 395.1 ns | 299 nA absorbed | no figure |
| wake_rf, ff_cold | sleep, 450.8 to 470.0 ns | 1.08 nA absorbed | no figure |

The drive windows hold whole RF cycles, so the 3.5 GHz charge nearly cancels there. The wake_rf windows hold whole 52 MHz cycles, which do not, so the residue is tens of times larger. The check now fails a supply only when it absorbs more than 1 nA and more than 1% of the rms of its own current about the mean (`measure/README.md`). A sign or polarity error gives a mean as large as the current's swing, and the tests keep a supply absorbing 200 nA on a 1 uA ripple as a failure. The figures above for wake_rf at ss_hot and ff_cold were read with VDDA as the only supply, before the check changed.

## Planted fault

`tests/faults/cascode_decap_missing.patch` leaves out XCGP and XCGN, the cascode-gate MIMs. It moves drive power by 0.03 dB or less and quiet by 0.02 dB or less at ff_cold, ss_hot, tt and ff_hot (and at ff_cold with 2 nH), because the two cascode gates share one node, which is a virtual ground for the differential signal, and the tanks' own feed removes the common-mode path. No row catches it, so it is not a `[[fault]]` entry and stands on the pending list. Making each side's node separate would make the fault matter, but only by weakening the design, so that was not done.

Other slips of the package's decoupling were tried as candidates, each as one change on a copy of revision 1818cba, with the drive bench at tt, ss_hot, ff_cold and ff_hot and the quiet bench at ff_cold in the package:

| Slip | drive pout_dbm, tt / ss_hot / ff_cold / ff_hot | quiet ff_cold |
| --- | --- | --- |
| none (1818cba) | 12.28 / 10.64 / 13.23 / 12.65 | -162.9 dBm |
| tanks hung on VDDA past their 10 ohm feed | 12.29 / 10.69 / 13.25 / 12.72 | -165.1 dBm |
| the VDDA bank of `decap` left out | 12.27 / 10.64 / 13.21 / not run | -162.9 dBm |
| cascode gates back on VDDA | 12.28 / 10.65 / 13.23 / 12.65 | -163.6 dBm |
| `decap` left out of `burst_rf` | 12.26 / 10.61 / 13.19 / 12.62 | -162.9 dBm |

Every run settled and met its rows. With the tanks on VDDA, the chain did oscillate at ff_cold before the pre-driver's bias rose and its tanks went to 10.5 nH (`ss-hot-power-drawn-gates.md`): on revision dc0fc9e it gave an unsettled record (3.3 dB from cycle to cycle). No single slip of the decoupling therefore fails a row on the present circuit, and the package fault stands on the pending list. The decoupling is kept, because the sweep of `package-sweep.md` and the supply impedance above were judged with it, and it was not rerun without it.
