# Output stage layout

`layout/pa_core.tcl` draws `pa_core` in Magic from the PDK's generators. You build it with `make layout`, which writes `build/layout/pa_core.gds` and fails when Magic writes no GDS or finds a DRC error. The layout is 82 um by 63 um (5166 um2).

## Array

Every unit is one generator device of 32 fingers, 5 um wide and 0.15 um long (W = 160 um), as in the schematic. The sixteen units sit in four rows and four columns. Columns 0 and 3 hold the positive side and columns 1 and 2 the negative side, so the two sides share one centroid in x. Rows 0 and 3 hold the bottom devices and rows 1 and 2 the top devices, so the two stack levels share one centroid in y. A two-finger dummy with every terminal on VSS ends each row.

| Channel | Between rows | Net on the metal 2 plates | Metal 3 straps |
| --- | --- | --- | --- |
| bottom tap | below 0 | VSS | VSS |
| lower mid | 0 and 1 | MIDP, MIDN | MIDP, MIDN |
| drain | 1 and 2 | DP, DN | DP, DN, with a substrate tap under them |
| upper mid | 2 and 3 | MIDP, MIDN | MIDP, MIDN |
| top tap | above 3 | VSS | VSS |

The finger straps of each row rise or fall on metal 1 to the channel plates through via1 along the half of the finger that faces the channel. Each plate spans the width of its column, so the current of a unit runs vertically through at most 8 um of metal 2. Metal 4 joins the two mid channels of each side. DP leaves on its metal 3 strap at the left edge and DN at the right edge.

Each unit has metal 1 gate bars (0.29 um) over its alternating top and bottom poly contacts, joined by a spine on the side that faces its gap. Short metal 1 stubs take the spines to four metal 2 tracks (0.4 um wide, 0.5 um apart) in each of the two gaps between columns 0 and 1 and between columns 2 and 3 (GP, GTP, GTN, GN), mirrored about the centre line. GP and GN are joined on metal 3 below the array, GTP and GTN above it.

## Passives and substrate

C_CAS of each side sits above the outer column of its side, with its bottom plate on the top VSS strap, and R_CAS of both sides sits between them on the centre line, with VCAS joining their upper ends on metal 2. The resistors are drawn at W = 1 um inside their own tap ring, because Magic extracts no res_high_po at that width without one. A p-tap ring surrounds the array, and a third tap row runs along the drain channel because the kit allows no n-diffusion more than 15 um from a tap (LU.2). VSS is the only ground and taps the substrate.

## Ports

| Port | Layer | Place |
| --- | --- | --- |
| VSS | metal 1 | left side of the ring |
| GP | metal 3 | lower bus below the array |
| GN | metal 3 | lowest bus |
| VCAS | metal 2 | between the resistors |
| DP | metal 3 | left edge |
| DN | metal 3 | right edge |

## Results

`signoff run signoff/pa_core.toml -j 2` ends SIGNOFF PASS in 23 s: DRC and LVS clean, 1096 fF of extracted wiring capacitance, and the planted gate-open fault caught by LVS. Both configurations simulate the merged extraction (`make core_netlist`, see `extracted-core-merge.md`). The core bench (`bench/core.sp`), with a fixed gate drive of 0.7 V peak on 0.45 V through 10 ohm and `match_net` into 50 ohm a side, gives these figures on it.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| pout_dbm | 12.34 | 10.66 | 10.74 | 13.99 | 13.38 |

The schematic gives 12.36 dBm at tt in the same bench, so the drawn wiring costs the core 0.02 dB under a fixed drive. Mismatch was not simulated.

## Extracted capacitance

The largest coupling capacitances are between each drain and its mid node (about 150 fF), from each mid node to VSS (about 147 fF), and from each gate input to VSS (about 52 fF) and to its mid node (about 26 fF). The two sides agree within 3%. The gate inputs and what limits their capacitance are described in `extracted-core-drive.md`.
