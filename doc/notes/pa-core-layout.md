# Output stage layout

`layout/pa_core.tcl` draws `pa_core` in Magic from the PDK's generators. You build it with `make layout`, which writes `build/layout/pa_core.gds` and fails when Magic writes no GDS or finds a DRC error. The layout is 84.5 um by 111.2 um (9392 um2). `doc/plots/layout.png` shows it with its row names and pins.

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

The finger straps of each row rise through via1, along the half of the finger that faces a channel, to a metal 2 plate that spans the array over that half of the row. The plates stop at the ends of the fingers, so they never cover the gate bars. A metal 3 strap across the whole channel joins the plates of its two rows through via2. Before the plates were cut back they spanned the channel and covered the bars, which put 8 fF more on each bottom gate (4 fF of it to its own drain) and 7 fF more on each drain. Each drain channel holds a P row's drains on one half and an N row's drains on the other, with a plate and a strap for each. A metal 4 strip 1.5 um wide down the middle of each column joins the two MIDP channels (inner columns) and the two MIDN channels (outer columns), all over the same height. The mid channels carry no current between them, so the strips are narrow and leave metal 4 islands between them, where the ground and drain straps rise to metal 5.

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

The bottom devices' sources land on three ground channels: below row 0, between rows 3 and 4, and above row 7. Each channel's metal 3 strap ends on a landing over the dummies at both edges, where via3 takes it to metal 4 and out over the tracks to a metal 4 edge strap on each side (6.0 um by 70.6 um). The exits over the tracks are narrower than the straps (2.5 um from the outer channels, 4.0 um from the middle one).

Metal 5 stripes cover the array, split at the middle of the channels with 1.6 um between them. Ground has three: over channel 0 and row 0 (7.9 um), over rows 3 and 4 (15.2 um) and over row 7 and channel 8 (7.9 um). Each drain has two, 6.8 um wide, over the top rows that it serves (DP over rows 1 and 6, DN over rows 2 and 5). The outer ground straps rise through a metal 4 strip along their whole length, and the middle ground strap and the drain straps through the metal 4 islands between the mid strips, with via3 below and via4 above. The ground stripes run over both edge straps and drop onto them through via4. Each drain's stripes run to a metal 5 bar (5.0 um) beyond the edge strap on its own side, west for DP and east for DN, and the bar joins them. The via2 from each plate to its strap is drawn in blocks a finger pair apart (`wiring-resistance.md`).

The p-tap ring, the tap rows along the two drain channels and the middle ground channel, the dummies and the resistors' body rings form the substrate connection. It touches the source straps nowhere in the array: it reaches the edge straps through its own via stacks, two on each side of the ring. It is still the one net VSS, because two grounds that both tap the substrate would be shorted.

The two sides mirror each other, and DP and DN carry the same stripe, bar and tab geometry, so their extracted capacitances agree within 0.1%.

| Net | One contact a finger (fF) | Full plates (fF) | Before the stripes (fF) | Now (fF) |
| --- | --- | --- | --- | --- |
| DP | 220.1 | 236.7 | 229.7 | 256.9 |
| DN | 211.1 | 236.7 | 229.7 | 257.1 |
| GP | 88.7 | 136.3 | 138.0 | 142.3 |
| GN | 88.7 | 138.7 | 142.0 | 146.7 |
| GTP | 115.7 | 158.2 | 155.6 | 156.6 |
| GTN | 115.1 | 160.1 | 157.5 | 159.0 |

These are sums of every capacitor on the net in Magic's extraction (`build/layout/magic/pa_core.spice`). The metal 5 stripes, bars and tabs add 27 fF to each drain and 4 to 5 fF to each bottom gate. The gate nets carry more than with one contact a finger because every finger has a contact and a bar at both ends and because the tracks run the height of eight rows. Cutting the plates back saved 8 fF a bottom gate, and the wider bars and buses added it again (about 5 fF each), so the bottom gates end where they were. `layout-gate-track-capacitance.md` describes the floorplan that was tried first, and `layout-narrow-fingers.md` the narrower fingers that were tried for the gate resistance.

## Passives

C_CAS of each side sits above the top-gate buses, with its bottom plate on a metal 4 lead down to the top ground channel's exit, and R_CAS of both sides sits between the capacitors, with VCAS joining their upper ends on metal 2. The resistors are drawn at W = 1 um inside their own tap ring, because Magic extracts no res_high_po at that width without one.

## Ports

| Port | Layer | Place | Joined by the level above |
| --- | --- | --- | --- |
| VSS | metal 4 | a tab (2.0 um by 5.0 um) outside each edge strap at the height of each ground stripe, six in all | all three tabs of at least one edge; the RF figures assume both edges |
| GP | metal 4 | bottom-gate bus, lower | |
| GN | metal 4 | bottom-gate bus, upper | |
| VCAS | metal 2 | between the resistors | |
| DP | metal 5 | a tab (2.0 um by 5.0 um) outside the west bar at rows 1 and 6 | both tabs |
| DN | metal 5 | a tab (2.0 um by 5.0 um) outside the east bar at rows 2 and 5 | both tabs |

The tabs of one port are joined inside the cell as well, through the edge straps and stripes or the drain bar, so LVS sees one net each. The level above must still join them as the table says, because the extracted resistance is measured from every tab of a port at once and the current limits below assume that joining.

## Gate, ground and drain resistance

The kit's models have no wiring resistance and `parasitics = "c"` extracts none, so `make core_netlist` adds it to the merged netlist from Magic's extresist of the gate, ground and drain nets, reduced into the merged devices and scaled by the kit's resistor parameters at each corner (`wiring-resistance.md`, which also tables every resistor at the typical, high and low values). A finger contacted at both ends acts as a twelfth of its poly (48.2 ohm a square at the typical, 5 um by 0.15 um), and the 0.11 um of poly between the diffusion and each contact bar adds in parallel from both ends. A top-gate net is measured from its C_CAS plate, which returns its RF current.

| Net | Finger poly (ohm) | Wiring (ohm) | Total a side (ohm) |
| --- | --- | --- | --- |
| GP | 1.18 | 1.60 | 2.79 |
| GN | 1.18 | 1.67 | 2.85 |
| GTP | 1.18 | 3.86 | 5.05 |
| GTN | 1.18 | 3.99 | 5.17 |

These are the typical values. At the high values GP reaches 1.37 + 2.41 = 3.78 ohm, and the licon contacts (145 ohm each at the typical, 229 ohm high) give 0.37 ohm of the typical 1.60. A second licon row was tried earlier: it lowered the bottom-gate wiring by 0.48 ohm but added 10 fF to each gate and lost 0.07 dB at ss_hot. Note that extresist counts only one layer where metals are stacked and joined by vias along their length, so a track doubled on another metal reads no lower. The tracks are therefore drawn on a single layer.

### Cost at ss_hot

Each cost is the drive bench at ss_hot (`signoff sim signoff/burst_driver.toml drive --corner ss_hot --samples 0`, with the package in place) on the merged core, against the same netlist with the resistors in question set to 1 uohm. `make gate-cost` shorts the gate resistors (`Rwire_*`, `R*_gate`) and `make wiring-cost` the ground and drain resistors (`Rsd_*`). Both keep every node, so the bench's node list serves both runs.

| Revision | Core | pout_dbm | pae_pct | hd2_dbc |
| --- | --- | --- | --- | --- |
| 4ad151a | with all its resistance | 10.18 | 25.3 | -52.0 |
| 4ad151a | gate resistors shorted | 10.76 | 27.4 | |
| 4ad151a | ground and drain resistors shorted | 10.48 | 26.6 | -53.6 |
| e2cf6e2 | with all its resistance | 10.45 | 26.6 | -52.7 |
| e2cf6e2 | gate resistors shorted | 10.93 | 28.4 | -53.0 |
| e2cf6e2 | ground and drain resistors shorted | 10.54 | 27.0 | -53.2 |

The ground and drain wiring costs 0.10 dB on e2cf6e2 (10.544 to 10.445 dBm), within its budget of 0.1 dB. Three layouts were tried from 4ad151a, where it cost 0.30 dB with 0.63 ohm on each drain and 0.30 and 0.25 ohm on the P and N sides of VSS.

| Attempt | Change | DP (ohm) | VSS, P side (ohm) | Cost (dB) |
| --- | --- | --- | --- | --- |
| 4ad151a | metal 3 drain pins, 3.0 um edge straps | 0.628 | 0.303 | 0.30 |
| 1 | metal 5 stripes over the array, 6.0 um edge straps, one pin tab at mid-height a port | 0.259 | 0.208 | 0.18 (10.368 to 10.544) |
| 2 | a pin tab at each stripe | 0.234 | 0.163 | 0.15 (10.393 to 10.544) |
| 3, e2cf6e2 | via2 in blocks a finger pair apart | 0.142 | 0.103 | 0.10 (10.445 to 10.544) |

Attempts 1 and 2 were run on the working tree before e2cf6e2 and differ from it only as the table says. The gate resistance costs 0.48 dB on e2cf6e2, against a budget of 0.15 dB, so that budget is still not met and stands on the pending list. It reads higher than the 0.31 dB measured at fixed values, because the ss corners now see the kit's high poly, contact and via values. The finger poly and the licon contacts alone cost about 0.27 dB at 5 um fingers, and narrower fingers add more capacitance at the finger ends than the pre-driver's tank, tuned for the old load, can take (`layout-narrow-fingers.md`).

## Current density

Bottom and top device currents were saved from the drive bench at ff_hot on the layout with full plates (`.save @m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[id]` and the others of the merged netlist): over the last ten cycles each side's bottom devices carry 13.8 mA on average and 21.6 mA RMS, and each side's top devices 13.8 mA and 20.1 mA. They were not saved again, because the drive bench's supply current at ss_hot moved by under 2% since. Each row carries half of its side, by symmetry. VSS carries both sides' bottom currents, 27.6 mA on average. The limits are those of the kit's hd technology LEF at 90 C, and a via's current is given for each cut (counted in the GDS).

Every figure is given for the worse joining that the port table allows: VSS joined at one edge alone, so that the whole of each stripe's current crosses the array to that edge, and the drains joined at both tabs.

| Wire | Width or cuts | Average | RMS | Limit (average, RMS) |
| --- | --- | --- | --- | --- |
| Source finger strap, metal 1 | 0.29 um | 0.22 mA (0.74 mA/um) | 0.34 mA (1.16 mA/um) | 2.8, 6.1 mA/um |
| Source strap mcon | 14 cuts | 0.015 mA | | 0.36 mA |
| Source strap via1 | 6 cuts | 0.036 mA | | 0.29 mA |
| Ground plate to strap via2, outer channel | 175 cuts | 0.039 mA | | 0.48 mA |
| Ground plate to strap via2, middle channel | 350 cuts | 0.039 mA | | 0.48 mA |
| Ground strap to metal 4 via3, outer channel | 882 cuts | 0.008 mA | | 0.48 mA |
| Ground strap to metal 4 via3, middle channel | 1368 cuts | 0.010 mA | | 0.48 mA |
| Ground metal 4 to stripe via4, outer channel | 48 cuts | 0.14 mA | | 2.49 mA |
| Ground metal 4 to stripe via4, middle channel | 90 cuts | 0.15 mA | | 2.49 mA |
| Ground stripe, outer, metal 5 | 7.85 um | 6.9 mA (0.88 mA/um) | 10.8 mA (1.38 mA/um) | 10.17, 22.34 mA/um |
| Ground stripe, middle, metal 5 | 15.2 um | 13.8 mA (0.91 mA/um) | 21.6 mA (1.42 mA/um) | 10.17, 22.34 mA/um |
| Ground stripe to edge strap via4, outer | 4 cuts | 1.73 mA | | 2.49 mA |
| Ground stripe to edge strap via4, middle | 9 cuts | 1.53 mA | | 2.49 mA |
| Ground exit, outer channel, metal 4 | 2.5 um | 6.9 mA (2.76 mA/um) | 10.8 mA (4.32 mA/um) | 6.8, 14.9 mA/um |
| Ground exit, middle channel, metal 4 | 4.0 um | 13.8 mA (3.45 mA/um) | 21.6 mA (5.40 mA/um) | 6.8, 14.9 mA/um |
| Ground edge strap into its middle tab, metal 4 | 5.0 um | 13.8 mA (2.76 mA/um) | 21.6 mA (4.32 mA/um) | 6.8, 14.9 mA/um |
| Ground edge strap along its length, metal 4 | 6.0 um | 20.7 mA (3.45 mA/um) | 24.2 mA (4.03 mA/um) | 6.8, 14.9 mA/um |
| Drain finger strap, metal 1 | 0.29 um | 0.22 mA (0.74 mA/um) | 0.31 mA (1.08 mA/um) | 2.8, 6.1 mA/um |
| Drain strap mcon | 14 cuts | 0.015 mA | | 0.36 mA |
| Drain strap via1 | 6 cuts | 0.036 mA | | 0.29 mA |
| Drain plate to strap via2 | 175 cuts | 0.039 mA | | 0.48 mA |
| Drain strap, metal 3 | 3.7 um | 6.9 mA (1.86 mA/um) | 10.0 mA (2.70 mA/um) | 6.8, 14.9 mA/um |
| Drain strap to islands via3 | 528 cuts | 0.013 mA | | 0.48 mA |
| Drain islands and landing to stripe via4 | 16 cuts | 0.43 mA | | 2.49 mA |
| Drain stripe, metal 5 | 6.8 um | 6.9 mA (1.01 mA/um) | 10.0 mA (1.47 mA/um) | 10.17, 22.34 mA/um |
| Drain bar, metal 5 | 5.0 um | 6.9 mA (1.38 mA/um) | 10.0 mA (2.00 mA/um) | 10.17, 22.34 mA/um |
| Drain tab, metal 5 | 5.0 um | 6.9 mA (1.38 mA/um) | 10.0 mA (2.00 mA/um) | 10.17, 22.34 mA/um |

Each path is given as if it carried its whole current alone, so the parallel paths (an exit beside its stripe, a drain strap beside its stripe) read high. The ground exits are given with one edge alone joined and all of their channel's current in them. With all three tabs of an edge joined, the edge strap carries little current along its length. The row gives the case of a single outer tab joined, where the other two stripes' currents (20.7 mA, and 24.2 mA RMS if they add as independent) run along the strap to it, so even that joining stays within the limits. Every wire is within both limits. Before, each 3.0 um edge strap carried 27.6 mA with one edge alone joined (9.2 mA/um, 35% over the average limit).

## Results

`signoff run signoff/pa_core.toml` ends SIGNOFF PASS on e2cf6e2: DRC is clean in KLayout and Magic, LVS matches, and both planted faults are caught (the gate-open fault by LVS, and the missing gate contact bar by the merge's count of gate ends in `make core_netlist`). The core bench (`bench/core.sp`), with a fixed gate drive of 0.7 V peak on 0.45 V through 10 ohm and `match_net` into 50 ohm a side, gives these figures on the merged netlist with its gate, ground and drain resistance at each corner's values, each at least 10 dBm.

| Revision | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Before, gate resistance only, typical values | 12.35 | 10.68 | 10.76 | 14.01 | 13.40 |
| 4ad151a | 12.12 | 10.30 | 10.43 | 13.81 | 13.22 |
| e2cf6e2 | 12.33 | 10.57 | 10.67 | 14.02 | 13.43 |

Mismatch was not simulated. The whole `signoff run signoff/burst_driver.toml` was not run.
