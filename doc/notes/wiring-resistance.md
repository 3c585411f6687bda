# Wiring resistance at the corner

The merged core netlist (`build/layout/pa_core_merged.spice`) feeds every merged device through the resistance of its gate, ground and drain wiring, and each of those resistors follows the kit's resistor parameters, so the ss corners (res = "high") see the kit's high values and the ff corners (res = "low") its low ones. `make core_netlist` builds it in three steps.

1. `layout/wiring_tech.py` writes 26 copies of the kit's Magic technology into `build/layout/wiring`, each with one wiring layer's typical resistance raised or lowered by 10% (poly, licon, li, mcon, via1 to via4 and metal 1 to 5), and lists the values in `steps.txt`.
2. `layout/wiring.tcl` runs Magic's extresist on the nets GP, GN, GTP, GTN, VSS, DP and DN, once in the kit's technology and once in each copy, 27 runs of about 3 s.
3. `layout/merge_fingers.py --wiring build/layout/wiring` merges the fingers and writes the resistors.

## Reduction

Each net is reduced to the series resistance that dissipates the power of its fingers' currents, every finger drawing in proportion to its width. A gate net is measured from its port, or from its C_CAS plate for a top gate, and the finger poly inside each finger is counted from the drawn geometry, as before (`pa-core-layout.md`). A ground or drain net is measured from its port, with each finger's current drawn at its own source or drain terminal.

The reduced resistance is homogeneous of degree one in the layers' values, so it equals the sum over the layers of each value times the derivative by it. That term is the power share the layer dissipates, and it is taken as a central difference between the raised and the lowered extraction. The merge writes each resistor at its typical value and puts every layer's share, scaled by its kit parameter over the parameter's nominal value, into the resistor's `scale`, which is exactly 1 at the typical:

```
Rsd_DP DP DP_wiring 0.14238 scale={0.0309*sw_rl1/12.3+0.073904*sw_rcl1/9.3+...+0.57179*sw_sky130_fd_pr__res_generic_m5_rs/0.0275}
```

The value cannot carry the expression itself, because signoff reads a resistor's value as a plain number (`cannot read the value in 'Rwire_gtn gtn gtn_wiring {3.995*sw_rp1/48.2}'`). ngspice multiplies the value by `scale`, which was checked on a one-resistor deck (2 ohm with `scale={sw_rp1/48.2}` at `sw_rp1 = 55.6` read 2.307 V at 1 A).

Every run folder's deck includes the kit's `parameters_res_nom`, `_high` or `_low` at its corner (for example `build/runs/base_core_ss_hot/spec/core/ss_hot/run.sp`, res high), and those files define every parameter used, so no netlist per corner is needed.

What the listed layers do not account for is the diffusion and its contacts, whose share the merge prints as "in diffusion and contacts" (about 0.24 ohm a drain and 0.29 ohm a side of VSS). The kit's nfet_01v8 already carries that series resistance, so it is left out of the written resistors. On the gate nets the layers account for all but 0.1% of the reduced value, which is the error of the central difference.

VSS feeds the bottom devices of both sides. The merge reduces it three times (the GP fingers alone, the GN fingers alone and both sides drawing half each) and writes a common resistor (`Rsd_VSS`) and one for each side (`Rsd_VSS_GP`, `Rsd_VSS_GN`), chosen so that each side alone and both together dissipate as extracted. The bodies stay on the VSS port.

The merge also counts, for every finger, the ends at which its gate reaches the wiring that is joined to the net's reference, and stops when a finger has fewer than two: `gn: finger X48 (GN.t0) reaches the gate wiring at 1 end, not at both`. The planted fault `layout_gate_end_missing` of `signoff/pa_core.toml` removes one gate contact bar from the unit cell and is caught this way.

## Traps of the extraction

- extresist takes one contact area as one node. A via2 drawn as a single area along a whole channel sent every finger's current along the metal 2 plate to the middle of the row, which put about 0.08 ohm of metal 2 into each drain and each side of VSS. The via2 is now drawn in blocks a finger pair apart.
- The port node of a net lies at the lower left corner of the tile that holds the label's lower left corner. A pin drawn as a long strap therefore puts the reference at the strap's lower end. The pins are now tabs at the height of the stripes that they serve.
- A run of wide metal from a port is lumped into one resistor to the middle of the strap that it feeds, so a strap fed from one end reads higher than a uniformly fed line.

## Values

Resistance of each written resistor at the kit's typical, high and low values, on the layout of e2cf6e2 (the merge's report). The finger poly is the four merged devices of a gate net in parallel.

| Resistor | Typical (ohm) | High (ohm) | Low (ohm) |
| --- | --- | --- | --- |
| GP wiring | 1.604 | 2.410 | 0.975 |
| GN wiring | 1.666 | 2.480 | 1.027 |
| GTP wiring | 3.864 | 5.493 | 2.692 |
| GTN wiring | 3.990 | 5.639 | 2.799 |
| Finger poly, each gate net | 1.184 | 1.366 | 1.034 |
| VSS, common | 0.0054 | 0.0060 | 0.0047 |
| VSS, P side | 0.103 | 0.164 | 0.064 |
| VSS, N side | 0.088 | 0.146 | 0.051 |
| DP | 0.142 | 0.212 | 0.093 |
| DN | 0.131 | 0.199 | 0.084 |

The high gate wiring is 50% above the typical, mostly because the kit's poly contact rises from 145 to 229 ohm. DP reads 8% above DN, because its stripes lie farther from the middle of the array than DN's.

## Cost on the regulating chain

Once the pre-driver was widened and the loop regulated at ss_hot, the wiring cost little power, because the loop buys back the drive that the resistance takes. On revision d7a3f6c (the circuit of the CI run named in `README.md`), `make gate-cost` and `make wiring-cost` gave these drive figures at ss_hot:

| Run | pout_dbm | pae_pct |
| --- | --- | --- |
| every resistor at the corner's values | 10.924 | 27.84 |
| gate resistors at 1 uohm | 11.011 | 28.49 |
| ground and drain resistors at 1 uohm | 10.949 | 28.05 |

The gate costs 0.088 dB against its 0.15 dB budget and the ground and drain wiring 0.025 dB against 0.1 dB. PAE falls by 0.65 and 0.21 points, because the loop raises the pre-driver's drive to hold the drain peak.
