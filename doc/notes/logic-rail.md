# Logic rail and boundary

## Design

`rail_logic` makes VDDL, about 0.775 VDDD, for the sequencer and the thin-oxide side of the receivers and level shifters. A poly divider sets VREF at 0.4 VDDD, and a second divider feeds back 0.513 VDDL. The feedback ratio is set above the bare ratio, so that VDDL stays under 1.55 V at ff_hot. A low-threshold thin-oxide nmos pair (`nfet_01v8_lvt`) compares the two. The pmos mirror on the feedback side returns its current into the pass gate node PD, so the diode MPD carries the difference of the two drain currents, and the thick pmos pass device (MP) copies twenty times that current into VDDL. Every node but VDDL is a diode, so the 16 pF on VDDL in `decap` sets the only slow pole.

The pair's inputs sit at 0.65 V (VDDD at 1.62 V) to 0.79 V (1.98 V). A thick nmos pair needs about 0.95 V of gate voltage at -40 C, which leaves no room for the tail under PD at ss_cold, so the pair is thin oxide. Its drains sit on PD and DB, which are each held a thick pmos gate voltage below VDDD, so no thin device spans VDDD. In the quick decks below, the largest drain-to-source voltage of the pair was 0.92 V (PD less TAIL at ff, 85 C) and PD never rose above 1.34 V.

The tail carries a seed of about 0.1 uA from a poly resistor and a second part that mirrors 0.3 of the pass current (MPS1, MPS2, MNS, MT1). The pair's imbalance then stays near a sixth of the tail at every load, so its input difference, which moves with temperature and shifts VDDL, stays small (12 mV on VFB at ss and -40 C in a quick deck with a current-source load). The feedback ratio includes that offset. MNS and MT1 are 16 um wide in 2 um fingers, so they stay near weak inversion while TAIL falls to about 45 mV at ss and -40 C during a burst. With 2 um devices they fell into triode there and the tail could not follow the pass current.

While en_bias is high, the fourth port (BOOST, tied to EN_BIAS_L at the top level) adds about forty times the seed current to the tail through XMT2 and the thin switch XMTS. The clock gate opens with burst_en and steps the load from about 2 to 11 uA, and on the sleep tail alone VDDL fell 46 mV before the loop caught it. The boost costs nothing in sleep. A boost of a hundred times the seed was tried and was worse at ss_cold (48 mV of droop) and ff_hot (VDDL up to 1.575 V), so forty was kept.

Each divider has a MIM across its top resistor. The MIM is sized against the resistors' own capacitance to the substrate (the kit models 0.106 fF/um2 under the poly), so each tap follows a supply ramp at the divider's ratio. `XCB` does the same for the seed resistor.

The start-up leg compares the pair's two sides instead of a pmos threshold. MSC copies the feedback side of the pair (DB) at twice its current into SUB, against half the seed current in MSN. While VFB is well below VREF, SUB stays low, the inverter XMIP and XMIN drives SU high, and MSW pulls the pass gate down. Once the feedback side carries more than about a quarter of the seed, SU falls and the loop takes over. XCS (20 fF) holds SUB low during a supply ramp, because MSC's drain would otherwise couple it up with VDDD while the seed is still too weak to pull it down.

| Block | Devices | Notes |
| --- | --- | --- |
| `rail_logic` | thick oxide, but for the thin low-threshold input pair and the boost switch | 15 poly and MIM parts, 20 MOSFETs |
| `level_in` | thick input inverter on VDDD, thick nmos pair, thin pmos latch and output inverter on VDDL | no static current |
| `level_up` | thin input inverter on VDDL, thick nmos pair (4.8 times the pmos), thick pmos latch and output inverters on VDDH | MF holds P at VDDH while VDDL is low, and XCY (20 fF) holds Y low through a supply ramp |
| `decap` | VDDL part: eight 2 pF MIMs, each behind 30 ohm | |

The sequencer is synthesised without cells that have series pmos stacks (nor, or, and-or-invert, or-and-invert, xor, mux and the like), so it uses inverters, buffers, nand and and gates besides the flip-flops and the clock gate. It has 41 cells where it had 31. The gate netlist passes `rtl/burst_sequencer_tb.sv` in Icarus with the kit's functional models.

## Testbench

`bench/rail.sp` contains the regulator, the three receivers, the synthesised sequencer on VDDL, both level shifters and `decap`, with the enable loads estimated from the switch gates in `burst_rf` (30 to 100 fF). Both supplies ramp from 0 to their corner value over 1 us through 0.1 ohm. RST_N is held low until 1.15 us, and BURST_EN is high from 1.404 to 1.704 us.

| Figure | Meaning |
| --- | --- |
| `ramp_us` | supply ramp start to VDDL first inside 1.24 to 1.55 V |
| `vddl_min_v`, `vddl_max_v` | VDDL range from the reset release on |
| `droop_mv` | mean of VDDL over 1.25 to 1.40 us less the lowest value of its one-cycle mean (two 10 ns poles) during the burst |
| `sleep_ua` | VDDD and VDDA current over ten whole clock cycles, starting 300 ns after BURST_EN falls |
| `ramp_enable_v` | highest of EN_BIAS_L, EN_DRV_L, EN_BIAS_H and READY until the reset release |
| `clk_delay_ns` | CLK pin at half VDDD to clk_l at half VDDL, worse of the first rise and fall after 1.2 us |

Run it with `signoff sim signoff/burst_driver.toml rail --corner tt`. It takes about 2.5 minutes of CPU at tt. `make` writes its node list (`build/save/rail.spice`), and the deck writes `waves.raw`, from which `measure.stress` can give the worst thin-oxide device.

## Results

From `signoff sim signoff/burst_driver.toml rail --corner C --samples 0` at each corner, on the schematic with the sequencer's cells from their extracted layouts. The CI run of revision f929442 named in `README.md` printed the same figures within their rounding.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| ramp_us | 0.929 | 1.157 | 1.070 | 0.836 | 0.822 | at most 2 |
| vddl_min_v | 1.374 | 1.213 | 1.228 | 1.515 | 1.515 | at least 1.24 |
| vddl_max_v | 1.401 | 1.257 | 1.259 | 1.546 | 1.5497 | at most 1.55 |
| droop_mv | 7.8 | 36.9 | 16.6 | 1.1 | 5.5 | at most 20 |
| sleep_ua | 3.08 | 2.10 | 2.23 | 4.83 | 4.21 | at most 3 |
| ramp_enable_v | 0.066 | 0.074 | 0.068 | 0.070 | 0.138 | at most 0.2 |
| clk_delay_ns | 0.812 | 1.882 | 1.322 | 0.522 | 0.513 | at most 3 |

The CLK receiver's delay is 1.88 ns at ss_cold, its worst corner. Note that VDDL at ff_hot peaks 0.3 mV under its ceiling during the burst, so any change that lowers the pair's offset in a burst must lower the feedback ratio with it. The CI run before this version (named in `README.md`) gave the same picture at the four crossings of the specification's ranges (`crossings.md`). In the whole burst the sequencer raises en_drv about 135 ns after BURST_EN at every corner, and the wake takes 153 to 168 ns.

## Open problems

At the slow corners VDDL regulates only about 15 mV above its 1.24 V floor before a burst (1.257 V at ss_cold), because the window is 0.765 to 0.783 of VDDD and the ratio is set for ff_hot. The load steps from about 1.5 uA to 25 uA as the clock gate opens at ss_cold, which is more than the 11 uA assumed for the boost. During the step the pair's offset on VFB grows from 10 mV to 26 mV, PD falls to 0.36 V and TAIL to 43 mV, so VDDL falls to 1.213 V at ss_cold (37 mV of droop) and 1.228 V at ss_hot. At ff_hot the same boost lowers the offset from about 12 mV to 5 mV, which is why VDDL peaks in the burst there. A loop whose offset does not move between sleep and burst, or more headroom under the pair at 1.62 V, is the next step.

The regulator with the receivers, the sequencer and the level shifters draws 4.83 uA at ff_cold, 4.21 uA at ff_hot and 3.08 uA at tt with the clock running, against a budget of 3 uA. The whole IP drew 6.03 uA asleep at ff_hot in the CI run before this version, inside the specification's 10 uA.

The sleep window of the testbench (2000 to 2192 ns) still contains the rail's recovery from the burst. VDDL falls 6 to 9 mV across it at tt, ss_cold, ss_hot and ff_hot, so the 16 pF of `decap` supplies about 0.5 to 0.8 uA of the load and `sleep_ua` reads that much under the settled draw. At ff_cold VDDL is flat across the window. The measurement is left as it is, so you should read the sleep figures of the slow corners and ff_hot with that in mind.

After the supply ramp, VDDL settles over about a microsecond, because the divider MIMs match the resistors' capacitance only at one process corner. At ss_cold VREF is still 3% under 0.4 VDDD at 1.4 us and rises through the rest of the run, and at ff_hot it starts 2% above.

In `level_up`, MF conducts while VDDH - VDDL exceeds a thick pmos threshold. With VDDA at 1.98 V and VDDD at 1.62 V (VDDL 1.26 V) it sees 0.72 V, which was not simulated.

## Attempts on the window, the droop and the ramp enables

Every run below is `signoff sim signoff/burst_driver.toml rail --corner C --samples 0` on the schematic. The first row is the version before these attempts, rerun at ss_cold with its waveforms kept.

| Run | Change | Corner | vddl_min_v | vddl_max_v | droop_mv | sleep_ua | ramp_enable_v | Kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| before | none | ss_cold | 1.205 | 1.251 | 38.3 | 2.56 | 0.215 | |
| A | MNS and MT1 from 2 um to 16 um (eight fingers) | ss_cold | 1.213 | 1.257 | 35.9 | 2.13 | 0.215 | in C |
| A | same | ff_hot | 1.517 | 1.5515 | 4.7 | 4.27 | 0.137 | in C |
| B | A, the pair from 4/1 to 16/1, and XCY in `level_up` | ss_cold | 1.228 | 1.289 | 50.2 | 1.51 | 0.074 | no |
| B | same | ff_hot | 1.519 | 1.580 | 10.6 | 3.64 | 0.137 | no |
| C | A, XCY, and XRLB from 4879 to 4901 um | all five | see Results | | | | | yes |
| D | C and the pair at 8/0.5 (same gate area) | ss_cold | 1.220 | 1.266 | 35.9 | 1.75 | 0.074 | no |
| D | same | ff_hot | 1.514 | 1.567 | 9.6 | 4.10 | 0.137 | no |

The run before these attempts showed what limits the burst at ss_cold. The tail mirror MT1 carried about 4.5 uA in strong inversion and fell into triode as TAIL dropped to 54 mV, so the tail could not follow the pass current and the offset on VFB rose to 30 mV. Widening MNS and MT1 (A) let the tail follow and gained 8 mV on the floor at ss_cold, but it lowered the offset in the burst at ff_hot as well, so the feedback ratio was raised by 0.2% (C) to bring VDDL back under 1.55 V.

The wider pair (B) lowered the offset at every load, but its gate capacitance coupled each step of TAIL into VREF and VFB. VREF dipped 30 mV at ff_hot as the boost switched on, VDDL overshot to 1.58 V and the droop at ss_cold grew to 50 mV. The shorter pair (D) kept the gate area and gained 7 mV on the floor at ss_cold, but it raised VDDL at ff_hot by 17 mV, which is 9 mV more than a ratio change can absorb without losing the gain at ss_cold. Neither was kept.

The enable that reached 0.215 V during the supply ramp was READY, not EN_BIAS_H. READY carries only 5 fF, so the drain capacitance of XMYP coupled it up with VDDD until P rose near 0.68 us and XMYN pulled it back. With XCY (20 fF) on Y, READY peaks at 0.047 V and EN_BIAS_H at 0.024 V at ss_cold. The highest enable at ff_hot is EN_BIAS_L (0.137 V), which XCY does not change.

## Failures met and fixed

The pass device first copied only 4 to 7 times the current of MPD instead of 20. MPD was 0.5 um wide against 5 um fingers on the pass device, and the narrow-width shift of the threshold plus drain-induced barrier lowering at L = 0.5 um moved the ratio. Every pmos on PD now has 1 um fingers and L = 1 um, which gives 18.6.

VDDL first waited until 2.5 to 4.9 us after the ramp, because the pass gate slewed on the seed current (tens of nA) and the seed resistor's own 0.18 pF took microseconds to charge. The start-up devices and `XCB` fix this. A first start-up leg biased from the seed node held the pass gate down until VDDL reached VDDD (1.79 V), so MSK now takes its gate from VREF.

The first divider capacitors were sized from the older resistor model, which lumps sidewall capacitance as well. The kit's combined models keep only the area term, so VREF rose to 0.82 VDDD during the ramp and settled over several microseconds. The capacitors were resized to the combined model.

The first receivers drew 1.8 uA from VDDL in idle with the clock running. A dummy inverter on the latch and wider latch and output devices were removed, which brought the three receivers to 1.33 uA.

At ss_cold the first start-up leg released at VDDL = 0.44 V, where VDDD less VDDL fell below the thick pmos threshold (about 1.18 V), and VDDL then crept up on the seed current and was still at 1.13 V at 2.2 us. The leg now releases on the pair's feedback current. Without XCS, SUB followed VDDD up during the ramp and held the leg off until the ramp had ended, so VDDL stayed at 0 V until 1.1 us.

The burst bench aborted at the third falling CLK edge from a step of 1e-23 s at a breakpoint, which was not a design fault. `burst-bench-breakpoint.md` gives the cause and the bench's fix.

At ss_cold the thick nmos pair (inputs at 0.97 V) had almost no headroom under the pmos diode on PD, so it could not carry the burst load. VDDL fell to 1.10 V, and the start-up leg reopened and drew 11.6 uA. The pair is now a thin-oxide low-threshold pair with its inputs at 0.4 VDDD.

A first try at 0.37 VDDD left the tail node at 0.03 to 0.1 V at ss and -40 C, so the thick tail devices fell out of saturation. The inputs were raised to 0.4 VDDD.

With a single mirror of 0.15 of the pass current in the tail, the pair's offset changed from 21 mV on VFB at ss and -40 C to about 12 mV at ff and 85 C, which moved VDDL's ratio more than the window allows. The tail ratio was doubled to 0.3, so the pair's imbalance is a sixth of the tail. A single 6 um tail mirror with six fingers failed the BSIM parameter check (negative Dsub in its bin), so it is two 3 um devices.

A 0.2 to 0.5 pF MIM from VDDL to PD was tried to speed the loop. It made VDDL overshoot after the ramp and did not reduce the droop, so it was removed.
