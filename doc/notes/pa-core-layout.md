# Output stage layout

`layout/pa_core.tcl` draws `pa_core` in Magic from the PDK's generators. You build it with `make layout`, which writes `build/layout/pa_core.gds` and fails when Magic writes no GDS or finds a DRC error. The layout is 74.3 um by 111.2 um (8258 um2). `doc/plots/layout.png` shows it with its row names and pins.

![pa_core](../plots/layout.png)

## Array

Every unit is one generator device of 16 fingers, 5 um wide and 0.15 um long (W = 80 um). Each row holds four units of one device, and the eight rows are stacked as in the table, from the bottom up. A segment is a bottom unit with the top unit of the same column in the next row, so each side has eight segments of 80 um a level, two rows of four. The rows of each device lie symmetric about the centre of the array, so both sides and both levels share one centroid. A two-finger dummy with every terminal on the substrate ring ends each row.

| Row | Device | Gate net | Sources face | Drains face |
| --- | --- | --- | --- | --- |
| 0 | bottom P | GP | ground channel below | MIDP channel |
| 1 | top P | GTP | MIDP channel | drain channel |
| 2 | top N | GTN | MIDN channel | drain channel |
| 3 | bottom N | GN | middle ground channel | MIDN channel |
| 4 | bottom N | GN | middle ground channel | MIDN channel |
| 5 | top N | GTN | MIDN channel | drain channel |
| 6 | top P | GTP | MIDP channel | drain channel |
| 7 | bottom P | GP | ground channel above | MIDP channel |

The finger straps of each row rise through via1, along the half of the finger that faces a channel, to a metal 2 plate that spans the array over that half of the row. The plates stop at the ends of the fingers, so they never cover the gate bars. A metal 3 strap across the whole channel joins the plates of its two rows through via2. Before the plates were cut back they spanned the channel and covered the bars, which put 8 fF more on each bottom gate (4 fF of it to its own drain) and 7 fF more on each drain. Each drain channel holds a P row's drains on one half and an N row's drains on the other, with a plate and a strap for each. Metal 4 over the columns joins the two MIDP channels (over the inner columns) and the two MIDN channels (over the outer columns), all over the same height.

The schematic keeps its four units of 32 fingers a device. LVS merges the parallel units, so it matches the drawn eight units of 16 fingers.

## Gates

The generator contacts each finger at one end only at this length, alternating between ends. `gate_end` adds a poly bar across every finger at both ends of each unit, with a licon and an mcon over every finger, and li and metal 1 bars over them, so every finger is contacted at both ends. A second licon row was tried: it lowered the bottom-gate wiring by 0.48 ohm but added 10 fF to each gate, and it lost 0.07 dB at ss_hot with the gate resistance included, so it was left out.

Each row's two gate bars run on metal 1 (0.70 um) across the row and over its dummies to the row's gate track at each edge. The tracks lie outside the dummies, mirrored between the edges, and each level's two tracks span the same height so that P and N carry the same track capacitance.

| Track | Layer | Width | Bus |
| --- | --- | --- | --- |
| GP, GN | metal 3 | 2.0 um | metal 4, 6.0 um, below the ring |
| GTP, GTN | metal 2 | 1.0 um | metal 3, 2.0 um, above the ring |

The two narrow top-gate tracks lie between the two bottom-gate tracks, which swing in opposite phase. The ground and drain straps leave the array over the tracks on metal 4 and metal 5, so the bottom-gate tracks meet no crossing on metal 3. The bars stop 0.49 um short of the tap row in the middle ground channel, because 1.0 um bars coupled to it and left GN 8 fF above GP, which raised the second harmonic from -53 to -47 dBc at ss_hot.

## Ground, substrate and drains

The bottom devices' sources land on three ground channels: below row 0, between rows 3 and 4, and above row 7. Each channel's metal 3 strap ends on a landing over the dummies at both edges, where via3 takes it to metal 4 and out over the tracks to a metal 4 edge strap on each side (3.0 um by 70.6 um). The exits over the tracks are narrower than the straps (2.5 um from the outer channels, 4.0 um from the middle one). Both edge straps carry the VSS pin and are meant to be joined by the level above.

The p-tap ring, the tap rows along the two drain channels and the middle ground channel, the dummies and the resistors' body rings form the substrate connection. It touches the source straps nowhere in the array: it reaches the edge straps through its own via stacks, two on each side of the ring. It is still the one net VSS, because two grounds that both tap the substrate would be shorted.

DP leaves both of its drain straps at the west edge and DN at the east edge, each on metal 5 from a landing over the dummies to a metal 3 pin (3.0 um by 41.6 um) beyond the edge straps. The two sides mirror each other, so their extracted capacitances are equal.

| Net | One contact a finger (fF) | Full plates (fF) | Now (fF) |
| --- | --- | --- | --- |
| DP | 220.1 | 236.7 | 229.7 |
| DN | 211.1 | 236.7 | 229.7 |
| GP | 88.7 | 136.3 | 138.0 |
| GN | 88.7 | 138.7 | 142.0 |
| GTP | 115.7 | 158.2 | 155.6 |
| GTN | 115.1 | 160.1 | 157.5 |

These are sums of every capacitor on the net in Magic's extraction (`build/layout/magic/pa_core.spice`). The drain landings and pins, sized for the via limits, add about 9 fF to each drain. The gate nets carry more than with one contact a finger because every finger has a contact and a bar at both ends and because the tracks run the height of eight rows. Cutting the plates back saved 8 fF a bottom gate, and the wider bars and buses added it again (about 5 fF each), so the bottom gates end where they were. `layout-gate-track-capacitance.md` describes the floorplan that was tried first, and `layout-narrow-fingers.md` the narrower fingers that were tried for the gate resistance.

## Passives

C_CAS of each side sits above the top-gate buses, with its bottom plate on a metal 4 lead down to the top ground channel's exit, and R_CAS of both sides sits between the capacitors, with VCAS joining their upper ends on metal 2. The resistors are drawn at W = 1 um inside their own tap ring, because Magic extracts no res_high_po at that width without one.

## Ports

| Port | Layer | Place |
| --- | --- | --- |
| VSS | metal 4 | both edge straps |
| GP | metal 4 | bottom-gate bus, lower |
| GN | metal 4 | bottom-gate bus, upper |
| VCAS | metal 2 | between the resistors |
| DP | metal 3 | west edge, beyond the edge strap |
| DN | metal 3 | east edge, beyond the edge strap |

## Gate resistance

The kit's models have no gate resistance and `parasitics = "c"` extracts none, so `make core_netlist` adds it to the merged netlist. `layout/gate_wiring.tcl` runs Magic's extresist on the four gate nets alone (`build/layout/gates/pa_core_gates.spice`), and `layout/merge_fingers.py --gate-network` reduces each net to the series resistance that dissipates the power of its fingers' currents, each finger drawing current in proportion to its width. The resistors that extresist puts inside each finger are dropped, and the finger's poly is counted from the drawn geometry instead: a finger contacted at both ends acts as a twelfth of its poly (48.2 ohm a square, 5 um by 0.15 um), and the 0.11 um of poly between the diffusion and each contact bar adds in parallel from both ends. The merged netlist feeds each net through its wiring resistor and each merged device through its share of the finger poly. A top-gate net is measured from its C_CAS plate, which returns its RF current.

| Net | Finger poly (ohm) | Wiring (ohm) | Total a side (ohm) |
| --- | --- | --- | --- |
| GP | 1.18 | 1.61 | 2.79 |
| GN | 1.18 | 1.67 | 2.85 |
| GTP | 1.18 | 3.87 | 5.05 |
| GTN | 1.18 | 4.00 | 5.18 |

With 0.45 um bars and 2.5 um buses the GP wiring was 1.87 ohm. The licon contacts (152 ohm each, one a finger end) give 0.59 ohm of it, which no wiring change removes. Note that extresist counts only one layer where metals are stacked and joined by vias, so a track doubled on another metal reads no lower. The tracks are therefore drawn on a single layer.

### Cost at ss_hot

The drive bench was run at ss_hot on the merged core with and without its gate resistors, from a private copy of `bench/drive.sp` with the package made harmless (`l_supply=1p l_ground=1p`), because the chain does not settle in the package yet. The copy with the resistors saves their internal gate nodes, which the stress measure needs (`gate-resistance-saves.md`).

| Core | pout_dbm | pae_pct | idd_ma | hd2_dbc |
| --- | --- | --- | --- | --- |
| One contact a finger, no gate resistance | 10.96 | 28.7 | 24.6 | |
| Full plates, 0.45 um bars, no gate resistance | 10.64 | 27.4 | 23.9 | -57.6 |
| Full plates, 0.45 um bars, with gate resistance | 10.16 | 25.6 | 22.6 | -58.0 |
| Now, no gate resistance | 10.68 | 27.6 | 23.9 | -53.0 |
| Now, with gate resistance | 10.27 | 26.1 | 22.8 | -53.1 |

The gate resistance costs 0.40 dB, against a budget of 0.15 dB, so the budget is not met. On an earlier revision of this floorplan, the top-gate resistors alone cost 0.003 dB and the bottom-gate resistors alone 0.56 dB, about 0.15 dB an ohm of bottom-gate resistance. The finger poly and the licon contacts alone, 1.77 ohm, already cost about 0.27 dB at 5 um fingers. Narrower fingers cut them but add more capacitance at the finger ends than the pre-driver's tank, tuned for the old load, can take (`layout-narrow-fingers.md`), so the budget needs the pre-driver retuned for the narrow-finger core or a gate drive that tolerates the loss. With the gate resistance the drive bench gives 12.43 dBm and 32.2% at tt on the same private deck.

## Current density

Bottom and top device currents were saved from the drive bench at ff_hot, on the same private deck with the package made harmless and the gate resistance included (`.save @m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[id]` and the others of the merged netlist). Over the last ten cycles each side's bottom devices carry 13.8 mA on average and 21.6 mA RMS, and each side's top devices 13.8 mA and 20.1 mA. Each row carries half of its side, by symmetry. The limits are those of the kit's hd technology LEF at 90 C. A via's current is given for each cut.

| Wire | Width or cuts | Average | RMS | Limit (average, RMS) |
| --- | --- | --- | --- | --- |
| Source finger strap, metal 1 | 0.29 um | 0.22 mA (0.74 mA/um) | 0.34 mA (1.16 mA/um) | 2.8, 6.1 mA/um |
| Source strap mcon | 14 cuts | 0.015 mA | | 0.36 mA |
| Source strap via1 | 6 cuts | 0.036 mA | | 0.29 mA |
| Ground plate to strap via2, outer channel | 430 cuts | 0.016 mA | | 0.48 mA |
| Ground plate to strap via2, middle channel | 860 cuts | 0.016 mA | | 0.48 mA |
| Ground exit, outer channel, metal 4 | 2.5 um | 3.5 mA (1.38 mA/um) | 5.4 mA (2.16 mA/um) | 6.8, 14.9 mA/um |
| Ground exit, middle channel, metal 4 | 4.0 um | 6.9 mA (1.72 mA/um) | 10.7 mA (2.69 mA/um) | 6.8, 14.9 mA/um |
| Ground landing via3, outer channel | 20 cuts | 0.17 mA | | 0.48 mA |
| Ground landing via3, middle channel | 36 cuts | 0.19 mA | | 0.48 mA |
| Ground edge strap, metal 4 | 3.0 um | 10.3 mA (3.44 mA/um) | 16.1 mA (5.38 mA/um) | 6.8, 14.9 mA/um |
| Drain finger strap, metal 1 | 0.29 um | 0.22 mA (0.74 mA/um) | 0.31 mA (1.08 mA/um) | 2.8, 6.1 mA/um |
| Drain strap mcon | 14 cuts | 0.015 mA | | 0.36 mA |
| Drain strap via1 | 6 cuts | 0.036 mA | | 0.29 mA |
| Drain plate to strap via2 | 430 cuts | 0.016 mA | | 0.48 mA |
| Drain strap, metal 3 | 3.7 um | 6.9 mA (1.86 mA/um) | 10.0 mA (2.70 mA/um) | 6.8, 14.9 mA/um |
| Drain landing via3 | 76 cuts | 0.091 mA | | 0.48 mA |
| Drain landing and pin via4 | 5 cuts | 1.38 mA | | 2.49 mA |
| Drain run, metal 5 | 3.7 um | 6.9 mA (1.86 mA/um) | 10.0 mA (2.70 mA/um) | 10.17, 22.34 mA/um |
| Drain pin via3 | 133 cuts | 0.052 mA | | 0.48 mA |
| Drain pin, metal 3 | 3.0 um | 13.8 mA (4.61 mA/um) | 20.1 mA (6.69 mA/um) | 6.8, 14.9 mA/um |

A finger strap carries the current of the two fingers beside it, 1/64 of its side. The metal 3 ground straps are wider than their exits (3.75 um outer, 8.0 um middle), so the exits set the density. The ground exits are given with both edge straps joined by the level above, each end taking half of its channel. If only one edge strap is joined, every ground strap, exit and landing carries twice the figure in the table, which stays within the limits (at most 3.44 mA/um, 5.37 mA/um RMS and 0.38 mA a cut). The edge strap and the drain pin are given for the level above joining them at one end, the worst place. Every wire is within both limits. The currents were saved on the layout with full plates and were not saved again, because the drive bench's supply current at ss_hot moved by under 1% since. Before, all of the ground current left through one 1.5 um metal 1 pin, about 3.4 times its average limit.

## Results

`signoff run signoff/pa_core.toml --only drc,lvs,faults` passes: DRC is clean in KLayout and Magic, LVS matches, and the planted gate-open fault is caught by LVS. The core bench (`bench/core.sp`), with a fixed gate drive of 0.7 V peak on 0.45 V through 10 ohm and `match_net` into 50 ohm a side, gives these figures on the merged netlist with its gate resistance, each at least 10 dBm.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| pout_dbm | 12.35 | 10.68 | 10.76 | 14.01 | 13.40 |

Mismatch was not simulated. The whole `signoff run signoff/burst_driver.toml` was not run.
