# Logic rail and boundary

## Design

`rail_logic` makes VDDL, about 0.775 VDDD, for the sequencer and the thin-oxide side of the receivers and level shifters. A poly divider sets VREF at 0.4 VDDD, and a second divider feeds back 0.513 VDDL. The feedback ratio is set above the bare ratio, so that VDDL stays under 1.55 V at ff_hot. A low-threshold thin-oxide nmos pair (`nfet_01v8_lvt`) compares the two. The pmos mirror on the feedback side returns its current into the pass gate node PD, so the diode MPD carries the difference of the two drain currents, and the thick pmos pass device (MP) copies twenty times that current into VDDL. Every node but VDDL is a diode, so the 16 pF on VDDL in `decap` sets the only slow pole.

The pair's inputs sit at 0.65 V (VDDD at 1.62 V) to 0.79 V (1.98 V). A thick nmos pair needs about 0.95 V of gate voltage at -40 C, which leaves no room for the tail under PD at ss_cold, so the pair is thin oxide. Its drains sit on PD and DB, which are each held a thick pmos gate voltage below VDDD, so no thin device spans VDDD. In the quick decks below, the largest drain-to-source voltage of the pair was 0.92 V (PD less TAIL at ff, 85 C) and PD never rose above 1.34 V.

The tail carries a seed of about 0.1 uA from a poly resistor and a second part that mirrors 0.3 of the pass current (MPS, MNS, MT1). MPS copies 0.15 of the pass current into MNS, and MT1, twice as wide, doubles it into the tail, so the mirror's own side costs 0.15 of the pass current in sleep instead of 0.3. The pair's imbalance then stays near a sixth of the tail at every load, so its input difference, which moves with temperature and shifts VDDL, stays small (12 mV on VFB at ss and -40 C in a quick deck with a current-source load). The feedback ratio includes that offset. MT1 is 16 um wide and MNS 8 um, both in 2 um fingers, so they stay near weak inversion while TAIL falls to about 45 mV at ss and -40 C during a burst. With 2 um devices they fell into triode there and the tail could not follow the pass current.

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

The table is from before the tail-mirror change (C under Sleep current). After it, on revision 0e13fd5 with C, the rail testbench read sleep_ua 2.90 uA at tt, 1.98 uA at ss_cold, 4.42 uA at ff_cold and 3.95 uA at ff_hot, droop_mv 7.28, 36.54, 1.24 and 4.98, and vddl_min_v 1.3739, 1.2133, 1.5149 and 1.5149 V. ss_hot was not rerun. The CLK receiver's delay is 1.88 ns at ss_cold, its worst corner. Note that VDDL at ff_hot peaks 0.3 mV under its ceiling during the burst, so any change that lowers the pair's offset in a burst must lower the feedback ratio with it. The CI run before this version (named in `README.md`) gave the same picture at the four crossings of the specification's ranges (`crossings.md`). In the whole burst the sequencer raises en_drv about 135 ns after BURST_EN at every corner, and the wake takes 153 to 168 ns.

## Open problems

At the slow corners VDDL regulates only about 15 mV above its 1.24 V floor before a burst (1.257 V at ss_cold), because the window is 0.765 to 0.783 of VDDD and the ratio is set for ff_hot. The load steps from about 1.5 uA to 25 uA as the clock gate opens at ss_cold, which is more than the 11 uA assumed for the boost. During the step the pair's offset on VFB grows from 10 mV to 26 mV, PD falls to 0.36 V and TAIL to 43 mV, so VDDL falls to 1.213 V at ss_cold (37 mV of droop) and 1.228 V at ss_hot. At ff_hot the same boost lowers the offset from about 12 mV to 5 mV, which is why VDDL peaks in the burst there. A loop whose offset does not move between sleep and burst, or more headroom under the pair at 1.62 V, is the next step.

The regulator with the receivers, the sequencer and the level shifters draws more than its budget of 3 uA with the clock running (see Sleep current below). The whole IP is within the specification's 10 uA and its own 5 uA budget at ff_hot.

The sleep window of the testbench (2000 to 2192 ns) still contains the rail's recovery from the burst. VDDL falls 6 to 9 mV across it at tt, ss_cold, ss_hot and ff_hot, so the 16 pF of `decap` supplies about 0.5 to 0.8 uA of the load and `sleep_ua` reads that much under the settled draw. At ff_cold VDDL is flat across the window. The measurement is left as it is, so you should read the sleep figures of the slow corners and ff_hot with that in mind.

After the supply ramp, VDDL settles over about a microsecond, because the divider MIMs match the resistors' capacitance only at one process corner. At ss_cold VREF is still 3% under 0.4 VDDD at 1.4 us and rises through the rest of the run, and at ff_hot it starts 2% above.

In `level_up`, MF conducts while VDDH - VDDL exceeds a thick pmos threshold. With VDDA at 1.98 V and VDDD at 1.62 V (VDDL 1.26 V) it sees 0.72 V, which was not simulated.

## Sleep current

In sleep the regulator carries only the clock's load. The CLK receiver and the sequencer's clock gate toggle on every edge, and the regulator's own bias scales with its pass current, so each microampere drawn from VDDL costs about 1.6 uA from VDDD. A copy of the rail deck at ff_hot with a meter on every block's supply pins, run on to 3.2 us so that the rail had settled, gave this split before the tail-mirror change (C below). Every figure is a mean over ten clock cycles from 2990 ns.

| Part | VDDD | VDDL |
| --- | --- | --- |
| `rail_logic`, all of it | 4.31 uA | delivers 2.11 uA |
| CLK receiver | 0.24 uA | 1.48 uA |
| sequencer | | 0.67 uA |
| RST_N and BURST_EN receivers, level shifters, `decap` | under 0.05 uA | under 0.05 uA |

The rail testbench's `sleep_ua` read 4.20 uA from 300 ns after BURST_EN falls, while the settled draw was 4.54 uA. In the whole burst the RF chain adds about 0.085 uA of leakage once its bias nodes have discharged, which takes longer than the record.

The whole IP's sleep figure comes from the burst bench, from the last four clock cycles of its record, and the run fails unless the two halves of that window agree within 5%. The rail's regulator takes about a microsecond to settle after a burst. Its draw first falls below the settled value and then rises again, so the figure depends on where the window falls. The bench's 1000 ns record reads the window ending 561 ns after BURST_EN falls, near the minimum at tt and just after it at ff_hot. With a 1100 ns record, whose window ends 661 ns after BURST_EN falls, the figure was 1.6% higher at tt and 3.7% higher at ff_hot, and at ff_hot it was still rising by about 0.04 uA a cycle. A run of the ff_hot deck to the settled end was not made.

| Run | Circuit | Record | Corner | sleep_ua | Halves |
| --- | --- | --- | --- | --- | --- |
| CI run of d73cacb, old three-cycle window | before | 900 ns | ff_hot | 5.607 | not checked |
| 1100 ns record | before | 1100 ns | ff_hot | 5.004 | +1.22% |
| 1100 ns record | before | 1100 ns | tt | 4.061 | +1.38% |
| 1100 ns record | C | 1100 ns | ff_hot | 4.597 | +1.06% |
| the bench now | before | 1000 ns | tt | 3.997 | -0.61% |
| the bench now | C | 1000 ns | ff_hot | 4.431 | +1.25% |

The 5.61 uA of the CI run was read 300 ns after BURST_EN fell, while the RF chain's bias nodes were still discharging (VDDA carried 0.5 uA there at tt, decaying with a time constant of about 110 ns) and the regulator's draw was still falling at tt and rising at ff_hot.

After the loop's soft start was merged, the regulator rang for longer than the record after a burst. In the burst bench (runs `b2_burst_tt` and `b3_burst_*`, 1115 ns record) the VDDD draw at tt fell to 1.95 uA 250 ns after the drive stopped and rose again to 4.4 uA 430 ns later, and at ff_cold it swung from 2.0 to 5.2 uA with a period of 600 to 800 ns, while VDDL moved by 10 to 20 mV. The two halves of the sleep window then differ by 7 to 13% at tt, ss_cold, ss_hot and ff_cold, so no sleep current is printed there and the own row sleep_settled fails. At ff_hot the window is settled (-0.002%) and reads 6.28 uA, over the 5 uA budget and within the locked 10 uA. The regulator's loop is slow and lightly damped in sleep, where its adaptive tail carries only a fraction of a microampere. A damped sleep loop (a larger minimum tail, or a zero on PD) was not tried.

### Attempts on the sleep current

The regulator's runs are `signoff sim signoff/burst_driver.toml rail --corner C --samples 0` on the schematic, revision 0e13fd5 plus the change named. The receiver's runs are a deck of the CLK receiver alone with the synthesised sequencer as its load, ideal supplies (VDDD 1.98 V and VDDL 1.522 V at ff_hot, 1.62 V and 1.25 V at ss_cold) and the clock of the benches, outside the project. The charge is the VDDL charge a clock cycle of the receiver, averaged over nine cycles, and the delay is the worse of rise and fall.

| Run | Change | Corner | vddl_min_v | vddl_max_v | droop_mv | sleep_ua | ramp_us | Kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| before | none | ff_hot | 1.5150 | 1.5497 | 5.45 | 4.205 | 0.8223 | |
| before | none | ss_cold | 1.2129 | 1.2574 | 36.87 | 2.097 | 1.1568 | |
| A | MPS a tenth of the pass current, MT1 three times MNS (6 and 18 um) | ff_hot | 1.5149 | 1.5495 | 5.68 | 3.670 | 0.8224 | no |
| A | same | ss_cold | 1.2123 | 1.2582 | 38.68 | 1.905 | 1.1575 | no |
| C | MPS 0.15 of the pass current, MNS half of MT1 (8 and 16 um) | ff_hot | 1.5149 | 1.5492 | 4.98 | 3.946 | 0.8227 | yes |
| C | same | ss_cold | 1.2133 | 1.2573 | 36.54 | 1.977 | 1.1582 | yes |
| before | none | ff_cold | 1.5151 | 1.5458 | 1.15 | 4.832 | 0.8356 | |
| C | MPS 0.15 of the pass current, MNS half of MT1 (8 and 16 um) | ff_cold | 1.5149 | 1.5456 | 1.24 | 4.421 | 0.8358 | yes |
| C | same | tt | 1.3739 | 1.4001 | 7.28 | 2.900 | 0.9288 | yes |

A saved 0.54 uA at ff_hot, but with a third of the current in MNS the NS node followed the pass current more slowly during the clock gate's load step, and VDDL drooped 1.8 mV more and fell 0.6 mV lower at ss_cold. C halves the mirror's own current and keeps its node nearly as fast. It saves 0.26 uA in the rail testbench at ff_hot and 0.41 uA at ff_cold, and about 0.4 uA in the whole burst at ff_hot. Every rail figure is within 1.4 ns, 0.2 mV and 3 ps of its value before, or better. At the corners that bind the rows, VDDL's floor and droop at ss_cold and its peak at ff_hot improved, while the ramp time at ss_cold rose from 1.1568 to 1.1582 us, the highest ramp enable at ff_hot from 0.13746 to 0.13747 V and the CLK receiver's delay at ss_cold from 1.8815 to 1.884 ns.

| Run (B) | Change to the CLK receiver | Charge at ff_hot | Delay at ff_hot | Charge at ss_cold | Delay at ss_cold |
| --- | --- | --- | --- | --- | --- |
| before | latch pmos 0.42/0.35, nmos 0.84/0.5, input inverter pmos 0.42/0.5 | 29.5 fC | 0.53 ns | 23.4 fC | 1.94 ns |
| B1 | latch pmos L 0.5 | 29.9 fC | 0.64 ns | 23.2 fC | 2.66 ns |
| B2 | latch pmos L 0.7 | 31.4 fC | 0.82 ns | 23.9 fC | 3.71 ns |
| B3 | latch pmos L 0.25 | 29.8 fC | 0.47 ns | 24.2 fC | 1.54 ns |
| B4 | latch pmos L 0.15 | 33.6 fC | 0.42 ns | 30.4 fC | 1.26 ns |
| B5 | latch nmos W 1.26 | 30.5 fC | 0.56 ns | 25.5 fC | 2.19 ns |
| B6 | input inverter pmos W 0.84 | 28.2 fC | 0.46 ns | 21.9 fC | 1.75 ns |

Metering each pmos of the receiver at ff_hot showed where the 29.5 fC goes: about 9 fC charges the output and the clock gate's pin, about 10 fC charges the latch nodes P and Q, and about 10 fC flows while an nmos overpowers the latch pmos on its side. A weaker latch pmos cuts that contention but adds gate charge on the other node and delay, and a stronger one the reverse, so no size gained more than 1.3 fC. B6 came closest, but its input inverter takes 0.7 fC more from VDDD, which leaves about 0.07 uA, and none was kept.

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
