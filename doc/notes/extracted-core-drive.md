# Drive bench on the extracted core

## Failure

With the extracted `pa_core` in the RF chain, the drive bench at tt gave 10.95 dBm and a PAE of 26.4%, against 13.0 dBm and 35.2% on the schematic. The supply current fell from 29.9 to 24.1 mA and the drain minimum rose from 0.17 to 0.35 V, so the drains swing less.

## Cause

Under a fixed gate drive the extracted core gives the same power as the schematic (12.35 against 12.36 dBm in the core bench), so the loss is on the gate side. The pre-driver's tank resonates with the output gates, so the wiring capacitance that the extraction adds to GP and GN detunes it, and the swing loop cannot restore the drain swing.

Each gate input carried 97 fF of extracted capacitance, most of it to VSS and to its mid node. Three trial extractions of modified copies of the layout (Magic, capacitance only, not committed) show where it sits:

| Trial | GP total (fF) |
| --- | --- |
| Layout as drawn | 96.7 |
| No metal 2 channel plates | 89.4 |
| No gate bars, so the poly fingers are no longer on GP | 26.9 |
| Gate bars 0.29 um wide in place of 0.54 um | 90.8 |

The tracks, spines, stubs and buses carry about 27 fF. The bars and the 128 poly fingers that they join carry about 70 fF, and only a small part of it comes from the plates above or from the width of the bars. Most of it is the coupling of every poly finger to the source and drain contacts (li and metal 1 strips) along its whole width, which no change of the routing can remove.

## Fix

The gate bars were narrowed to 0.29 um, just over the generator's poly contact pads, and the metal 2 gate tracks to 0.4 um, which leaves 0.5 um to the channel plates and between tracks. The common-centroid arrangement is unchanged. `signoff run signoff/pa_core.toml -j 2` ends SIGNOFF PASS on the new layout (DRC clean, 20 devices and 6 ports matched, the gate-open fault caught).

The capacitances below are the sums of every capacitor on the net in Magic's extraction (`build/layout/magic/pa_core.spice`).

| Net | Coupled to | Before (fF) | Narrow bars (fF) | Narrow bars and tracks (fF) |
| --- | --- | --- | --- | --- |
| GP | total | 97.1 | 91.2 | 88.7 |
| GP | VSS | 55.8 | 52.2 | 51.7 |
| GP | MIDP | 28.6 | 26.5 | 26.0 |
| GP | GTP | 6.8 | 6.5 | 5.4 |
| GP | GN | 3.6 | 3.6 | 3.4 |
| GN | total | 97.2 | 91.3 | 88.7 |
| GTP | total | 123.8 | 118.3 | 115.7 |
| GTN | total | 123.2 | 117.7 | 115.1 |

The drive bench was run at tt on an export of revision be27d37 with the current `pa_core` schematic, GDS, merged netlist and `[[cell]]` entry copied in (`signoff sim signoff/burst_driver.toml drive --corner tt --samples 0`).

| Netlist | pout_dbm | pae_pct | idd_ma | drain_min_v |
| --- | --- | --- | --- | --- |
| Schematic | 12.99 | 35.2 | 29.8 | 0.18 |
| Extracted, before | 10.90 | 26.2 | 24.0 | 0.35 |
| Extracted, narrow bars | 11.09 | 26.9 | 24.5 | 0.33 |
| Extracted, narrow bars and tracks | 11.17 | 27.2 | 24.7 | 0.32 |

The layout recovers 0.27 dB of the 2.1 dB. The row output_power (at least 10 dBm) holds at tt with 1.17 dB to spare, but the other corners were not run. The slow corners gave 12.1 and 11.2 dBm on the schematic, so ss_hot is expected to fall below 10 dBm on the extracted core.

## Pre-driver retune

The rest of the loss was taken back by retuning the pre-driver's tank for the extracted gates. The drive bench was run with the tank inductors at several values, on the merged extracted core with the second version of the bias blocks (`signoff sim signoff/burst_driver.toml drive --corner C --samples 0`, one run each):

| Tank | tt pout_dbm | tt pae_pct | ss_hot pout_dbm | ss_hot pae_pct |
| --- | --- | --- | --- | --- |
| 14 nH | 10.91 | 26.2 | | |
| 12.5 nH | 12.47 | 32.0 | | |
| 12 nH | 12.84 | 33.4 | 10.64 | 27.4 |
| 11.5 nH | 13.09 | 34.3 | | |
| 11 nH | 13.20 | 34.8 | 11.28 | 29.6 |
| 10 nH | | | 10.84 | 28.2 |

The tank is now 11 nH a side, which gives the highest power at ss_hot, the corner with the least margin. With it the loopstep bench rings 12.8% at ff_cold and the quiet bench reads -106.8 dBm there. The CI figures at every corner are in `README.md`.
