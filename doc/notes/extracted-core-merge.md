# Merged extraction of the output stage

Magic extracts every finger of `pa_core` as its own transistor (w = 5 um), 544 with the dummies, where the schematic has 16 devices of 32 fingers. Because the extraction is capacitance only, every finger of a group sits on the same four nets, so the fingers can be merged without loss. `layout/merge_fingers.py` does this, and both configurations simulate its output through the `extracted` key.

## Build

`make core_netlist` (part of `make all`) runs these steps (the wiring-resistance steps are described in `wiring-resistance.md`):

1. `signoff extract -D core_netlist= --to build/layout/magic signoff/burst_driver.toml pa_core` writes Magic's flat netlist to `build/layout/magic/pa_core.spice`. The variable must be cleared, because with the `extracted` key set, `signoff extract` copies the project's own netlist in place of Magic's.
2. `layout/merge_fingers.py --most-fingers 32` writes `build/layout/pa_core_merged.spice`.

The script merges fingers that share model, gate, body, the pair of source and drain nets, l and finger width (w / nf). A finger drawn the other way round has its ad and pd added to the merged device's as and ps, and the reverse. The merged device has w and ad, as, pd, ps summed, and nf is the finger count. It takes the first finger's name and place in the file. Capacitors, resistors, MIM devices, comments, `.subckt` and `.ends` pass through unchanged. A line that it cannot parse, a transistor without one of w, l, ad, as, pd or ps, or one with `m` or `mult` stops it with exit status 1 and the line number. The tests are in `tests/test_merge_fingers.py`.

## Devices of 32 fingers

Without `--most-fingers`, each group becomes one device, which reduces the core to 5 transistors. That netlist gives 0.08 dB less output power and a 16 mV lower drain peak than the separate fingers in the core bench. The kit's nfet_01v8 uses BSIM4 with `rbodymod = 1`, whose body resistors (50 ohm each) are per instance and do not scale with nf, so one device of 128 fingers sees a much higher body resistance than 128 separate fingers. Splitting each group into devices of 32 fingers, as in the schematic's units, leaves 17 transistors and brings the core bench within 0.02 dB of the separate fingers. A lower drain peak also reads optimistic against the stress row, so the Makefile passes `--most-fingers 32`.

## Equivalence

The core bench (`bench/core.sp`) was run at tt with `signoff sim signoff/pa_core.toml core --corner tt --samples 0`, one run each, on the layout before its gate bars and tracks were narrowed (`extracted-core-drive.md`).

| Netlist | Transistors | pout_dbm | vdrain_peak_v | Run time |
| --- | --- | --- | --- | --- |
| Schematic (`--schematic`) | 16 | 12.361 | 2.894 | 3.1 s |
| Magic, one device per finger | 528 | 12.350 | 2.781 | 72.7 s |
| Merged, devices of 32 fingers (built) | 17 | 12.334 | 2.778 | 7.8 s |
| Merged, one device per group | 5 | 12.272 | 2.765 | 7.5 s |

The whole `signoff run signoff/pa_core.toml -j 2`, with five corners and the fault, took 21 s on the built netlist. At the other corners the built netlist gave 10.66 (ss_cold), 10.74 (ss_hot), 13.99 (ff_cold) and 13.38 dBm (ff_hot), against 10.65, 10.73, 14.03 and 13.42 dBm on the separate fingers in `pa-core-layout.md`.

`signoff run signoff/pa_core.toml -j 2` ends SIGNOFF PASS with the merged netlist: LVS matches 20 devices and 6 ports, the pex check counts 1121 fF of wiring (the same as Magic's, because every capacitor passes through), and the planted gate-open fault is still caught by LVS. Mismatch was not simulated.

## Drive bench

The drive bench needs the top level of revision be27d37, so it was run on an export of that revision with the `pa_core` schematic, GDS, merged netlist and `[[cell]]` entry of this branch copied in (`signoff sim signoff/burst_driver.toml drive --corner tt --samples 0`), on the same layout as above. This also shows that the models configuration accepts the merged netlist. Its whole sign-off was not run, because the top level of this branch does not simulate yet.

| Netlist | pout_dbm | pae_pct | Run time |
| --- | --- | --- | --- |
| Schematic | 12.99 | 35.2 | 66 s |
| Magic, one device per finger (`-D core_netlist=`) | 10.95 | 26.4 | 10 min 43 s |
| Merged, devices of 32 fingers | 10.90 | 26.2 | 71 s |

In the drive bench the merged netlist reads 0.05 dB below the separate fingers, against 0.02 dB in the core bench. The one-device-per-group netlist was not run in the drive bench.
