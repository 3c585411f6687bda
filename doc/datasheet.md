# Burst driver datasheet

The burst driver is a 1.75 GHz class-C power-amplifier driver for a SKY130 TDMA transceiver. It amplifies a differential drive of 0 dBm from a 100 ohm source to at least 10 dBm into a 100 ohm differential load, in bursts that you start and stop with one asynchronous pin. Between bursts it sleeps at a few microamperes, and a burst request brings the output within 1 dB of its final power in under 200 ns. It runs from 1.62 to 1.98 V and from -40 to 85 C, and uses only the kit's 1.8 V thin-oxide devices in its RF path.

The output stage is a differential stacked cascode whose top gates follow part of the drain swing, so the two devices of each side share a drain peak of about 1.5 times the supply. A swing loop holds that peak at every corner by adjusting the pre-driver's bias, and a sequencer on an internal logic rail sequences the bias and the drive.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDDA | supply | RF and bias supply, 1.62 to 1.98 V |
| VDDD | supply | logic supply, same range and nominally equal to VDDA |
| VSS | ground | common ground |
| RFIN_P, RFIN_N | input | differential drive, terminated on chip and AC-coupled |
| RFOUT_P, RFOUT_N | output | differential output for a 100 ohm load, DC-blocked on chip, so the load may be returned to ground |
| CLK | input | 52 MHz clock, VDDD level |
| RST_N | input | asynchronous reset, active low, VDDD level |
| BURST_EN | input | asynchronous burst request, VDDD level |
| READY | output | high while the drivers are enabled, VDDD level |

## Package

Every figure in this datasheet assumes the package of the RF testbenches (`bench/package.sp`): one bond wire of 1 nH and 0.1 ohm on VDDA and on VDDD, and two down-bonds, 0.5 nH and 0.05 ohm together, from VSS to the board's ground, where the RF source, the load and the logic pins are referenced. The IP carries its own decoupling, 119.5 pF of MIM in 0.059 mm2, damped so that the supply's resonance with the wires lies at 330 to 880 MHz for 2 to 0.5 nH with a Q of at most 1.3 (`doc/notes/package-decoupling.md`). With 0.5 to 2 nH on each supply and half of that on VSS the chain still settles and meets its rows at tt and ff_cold (`doc/notes/package-sweep.md`). The longer ground wire raises the second harmonic by 4 to 7 dB, because the drains' common-mode second harmonic returns through it. The model bench and the rail bench keep their supplies at the pins.

## Modes

| Mode | Entered when | Bias and reference | Pre-driver | Swing loop | Supply current |
| --- | --- | --- | --- | --- | --- |
| Sleep | BURST_EN low, sequence ended | off, gates at their off rails, headers open | footer open | reset | a few uA |
| Wake | BURST_EN rises | starting at once, without the clock | footer open | integrator held at its preset | bias only |
| Burst | the settle count has passed | on | footer closed, READY high | regulating | about 30 mA |

The logic rail VDDL (about 0.78 VDDD) is made by an always-on regulator and comes up within about 1.2 us of a 1 us supply ramp. The enables stay at their sleep levels while it comes up, so a supply ramp wakes nothing.

## Using the burst driver

Hold RST_N low until both supplies are up, then release it with CLK running. The RF drive may run in sleep.

To send a burst, raise BURST_EN. The reference and the bias start at once. The sequencer synchronises the request in two clock stages, counts four clock cycles and then closes the pre-driver's footer and raises READY, 115 to 135 ns after BURST_EN in the RTL and up to about 145 ns at ss_cold with the cells' delays on the logic rail. The swing loop holds its integrator at a preset drive below its target until it sees differential swing on the drains or on RFIN. With the drive already running the release starts as READY rises and takes 15 to 20 ns, and a drive that arrives after READY starts it within a few cycles. The output then settles within 1 dB of its final power in the wake time of the table below. With the drive absent the preset is never released.

BURST_EN must stay high until READY rises. A request dropped earlier ends the wake, the driver returns to sleep, and the next request gets a wake of full length.

To end the burst, lower BURST_EN. The sequencer disables the pre-driver and lowers READY at the third clock edge after BURST_EN falls, and disables the bias one edge later. The drive may keep running through this. A new request may come at any time: one raised before the fourth edge keeps the bias on, and the sequencer starts a new wake from its synchroniser, which the rerequest_wake row below times for requests 28 to 77 ns after BURST_EN fell. The sleep current in the table is read from four clock cycles 484 to 561 ns after BURST_EN falls, and only where the two halves of that window agree within 5%, because the logic rail's regulator is still recovering from the burst before then.

| Timing | Value |
| --- | --- |
| BURST_EN high to READY high | the 7th clock edge after BURST_EN rises, plus cell delays |
| BURST_EN high to output within 1 dB of final | wake_time below, at most 200 ns |
| BURST_EN low to READY low | the 3rd clock edge after BURST_EN falls |
| READY low to bias off | one clock edge |

## Electrical characteristics

The limits are the specification's, apart from the rows from rerequest_wake down, which are the project's own. The worst value over the five corners (tt; ss at 1.62 V and -40 or 85 C; ff at 1.98 V and -40 or 85 C) comes from the CI run of revision 2797f8c named in `README.md` (`signoff run signoff/burst_driver.toml`), in the package, printed by `python3 doc/tables.py`. A mismatch row gives the worst of its 8 samples, and drain_peak_sigma their sigma. The View column says what each bench simulates. The logic and flow rows run once, with no analog corner, and signoff files them under tt. The per-corner values are in `README.md`.

| Row | Figure | Limit | Worst | Where | View |
| --- | --- | --- | --- | --- | --- |
| output_power | drive.pout_dbm | at least 10 dBm | 10.88 | ss_hot | extracted core, other blocks schematic |
| pae | drive.pae_pct | at least 15 % | 27.71 | ss_hot | extracted core, other blocks schematic |
| device_stress | burst.vstress_v | at most 1.98 V | 1.91 | ff_hot | extracted core and sequencer cells, other blocks schematic |
| wake_time | burst.wake_ns | at most 200 ns | 179.4 | ss_hot | extracted core and sequencer cells, other blocks schematic |
| sleep_current | burst.sleep_ua | at most 10 uA | 6.034 | ff_hot | extracted core and sequencer cells, other blocks schematic |
| burst_current | burst.idd_ma | at most 40 mA | 27.82 | tt | extracted core and sequencer cells, other blocks schematic |
| function_typical | burst.pout_dbm | at least 10 dBm | 12.37 | tt | extracted core and sequencer cells, other blocks schematic |
| function | burst.pout_dbm | at least 10 dBm | 10.86 | ss_hot | extracted core and sequencer cells, other blocks schematic |
| reference_startup | startup.time_ns | at most 100 ns | 21.74 | ss_hot | schematic |
| stability | quiet.pout_dbm | at most -40 dBm | -128.8 | ss_hot | extracted core, other blocks schematic |
| loop_stability | loopstep.ringing_pct | at most 20 % | 1.565 | ff_cold | extracted core, other blocks schematic |
| model_agreement | model.pout_error_db | at most 1 dB | 0.8332 | ff_hot | model against extracted core |
| sequencer_bench | logic.failures | at most 0  | 0 | tt | RTL in Icarus |
| sequencer_reset | logic.unknown_outputs | at most 0  | 0 | tt | RTL in Icarus |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 ns | 8.175 | tt | routed layout, OpenSTA |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.292 | tt | routed layout, OpenSTA |
| sequencer_route | flow.route_violations | at most 0  | 0 | tt | routed layout, OpenSTA |
| hd2 (stretch) | drive.hd2_dbc | at most -40 dBc | -51.87 | tt | extracted core, other blocks schematic |
| pae_typical (stretch) | drive.pae_pct | at least 20 % | 32.45 | tt | extracted core, other blocks schematic |
| rerequest_wake | rerequest.wake_ns | at most 200 ns | 174.6 | ff_hot | extracted core and sequencer cells, other blocks schematic |
| output_dc | drive.rfout_dc_v | at most 0.005 V | 4.667e-05 | ss_cold | extracted core, other blocks schematic |
| output_power_mismatch | drive.pout_dbm | at least 10 dBm | 12.29 | tt | extracted core, other blocks schematic |
| pae_mismatch | drive.pae_pct | at least 15 % | 32.16 | tt | extracted core, other blocks schematic |
| stress_mismatch | drive.vstress_v | at most 1.98 V | 1.649 | tt | extracted core, other blocks schematic |
| output_power_mismatch_ss_hot | drive.pout_dbm | at least 10 dBm | 10.78 | ss_hot | extracted core, other blocks schematic |
| wake_rf_stress_mismatch | wake_rf.vstress_v | at most 1.98 V | 1.906 | ff_hot | extracted core, other blocks schematic |
| drain_peak_sigma | drive.drain_peak_v | sigma at most 0.015 V | 0.01332 | tt | extracted core, other blocks schematic |
| conduction | drive.conduction_deg | at most 180 deg | 173 | ff_hot | extracted core, other blocks schematic |
| stack_sharing | drive.sharing_v | at most 0.15 V | 0.09004 | ss_cold | extracted core, other blocks schematic |
| wake_rf_stress | wake_rf.vstress_v | at most 1.98 V | 1.902 | ff_cold | extracted core, other blocks schematic |
| output_power_ss_hot | drive.pout_dbm | at least 10.5 dBm | 10.88 | ss_hot | extracted core, other blocks schematic |
| loop_floor | drive.loop_floor_mv | at least 20 mV | 431.9 | ss_cold | extracted core, other blocks schematic |
| loop_clamp | drive.loop_clamp_mv | at least 20 mV | 307.1 | tt | extracted core, other blocks schematic |
| loop_floor_hi | wake_rf_hi.loop_floor_mv | at least 20 mV | 649.9 | ss_cold | extracted core, other blocks schematic |
| loop_clamp_hi | wake_rf_hi.loop_clamp_mv | at least 20 mV | 46.58 | ff_hot | extracted core, other blocks schematic |
| wake_rf_hi_stress | wake_rf_hi.vstress_v | at most 1.98 V | 1.939 | ff_cold | extracted core, other blocks schematic |
| soft_start_held | quiet.release_v | at most 0.2 V | 0.02598 | ff_hot | extracted core, other blocks schematic |
| sleep_settled | burst.sleep_drift_pct | at most 5 % | 10.78 | tt | extracted core and sequencer cells, other blocks schematic |
| request_power_mismatch | request.pout_dbm | at least 10 dBm | 12.79 | ff_hot | extracted core, other blocks schematic |
| request_wake_mismatch | request.wake_ns | at most 200 ns | 185.2 | ff_hot | extracted core, other blocks schematic |
| reference_startup_rail | startup_rail.time_ns | at most 100 ns | 97.13 | ss_cold | schematic, sequencer cells extracted |
| logic_rail_min | rail.vddl_min_v | at least 1.24 V | 1.213 | ss_cold | schematic, sequencer cells extracted |
| logic_rail_max | rail.vddl_max_v | at most 1.55 V | 1.549 | ff_hot | schematic, sequencer cells extracted |
| logic_rail_droop | rail.droop_mv | at most 20 mV | 36.54 | ss_cold | schematic, sequencer cells extracted |
| logic_rail_ramp | rail.ramp_us | at most 2 us | 1.158 | ss_cold | schematic, sequencer cells extracted |
| logic_sleep_current | rail.sleep_ua | at most 3 uA | 4.421 | ff_cold | schematic, sequencer cells extracted |
| logic_enables_at_ramp | rail.ramp_enable_v | at most 0.2 V | 0.1375 | ff_hot | schematic, sequencer cells extracted |
| clock_receiver_delay | rail.clk_delay_ns | at most 3 ns | 1.884 | ss_cold | schematic, sequencer cells extracted |

## Curves

![Output power and PAE against drive at every corner, model and transistors](plots/model_drive.png)

![Output power and PAE against supply at 0 dBm, model and transistors](plots/model_supply.png)

The lines come from the Verilog-A model and the dots from the transistors (extracted output stage, every other block schematic), both from one run of `make sweeps` on revision 390cb31 (`doc/notes/model-sweeps.md`), which predates the package, the drawn gates' resistance and the present bias, so these two plots describe that earlier circuit. The model's parameters are fitted at each corner's own supply and at 0 dBm, so it is least accurate at -10 dBm and at the ends of the supply sweep.

![Output power of each RF cycle through a burst, with the enables](plots/burst.png)

![Output power and PAE of the drive bench at each corner](plots/corners.png)

The burst and drive plots are made by `make plots` from the waveforms of the CI run named in `README.md`, with the output stage extracted from its layout and every other block from its schematic.

![Output stage layout, 84.5 by 111.2 um](plots/layout.png)

The layout is drawn by `layout/pa_core.tcl` and pictured by `$PYTHON_EXE doc/layout_plot.py REVISION` (KLayout's Python), which names the revision in the title.

## Behavioural model

`model/pa_class_c.va` models the output stage with its swing loop for system simulation. Compile it with `make model` (OpenVAF) and load `build/model/pa_class_c.osdi` in ngspice. Its ports, parameters and equations are in `doc/model.md`. The `model` bench fits its parameters from block runs at each corner and compares it with the transistors at 0 dBm (row model_agreement).

## Open items

These items are on the pending list (`signoff/pending`) and are printed as unmet in every run. Every locked row of the specification is met.

| Item | Limit or budget | Worst figure | Reason |
| --- | --- | --- | --- |
| sleep_settled | the two halves of the sleep window within 5% | 10.8% (tt) | the logic regulator rings for over a microsecond after a burst, so the sleep current is printed at ff_hot only (`doc/notes/logic-rail.md`) |
| logic_rail_min | VDDL at least 1.24 V | 1.213 V (ss_cold) | the regulator sits about 15 mV above the floor at the slow corners, and the input pair's offset grows when the clock gate steps the load (`doc/notes/logic-rail.md`) |
| logic_rail_droop | at most 20 mV | 36.54 mV (ss_cold) | the same cause as logic_rail_min |
| logic_sleep_current | regulator and boundary at most 3 uA | 4.421 uA (ff_cold) | the CLK receiver and the regulator's bias with the clock running; the whole IP's 10 uA limit is met |
| sleep budget | whole IP at most 5 uA at ff_hot | 6.03 uA | the same parts |
| soft start under mismatch | stress at most 1.98 V | 2.155 V (wake_rf_hi, ff_cold, 8 samples, outside CI on revision 2797f8c) | the preset leaves no drive in about half of the samples at ff_cold, and with 3 dB more drive the loop passes its target after the release (`doc/notes/soft-start-release-mismatch.md`) |

## Known limits

- In the burst at ff_cold the output first rises to about -1.6 dBm on the preset and then passes its final 13.36 dBm by about 0.55 dB before it settles (`doc/plots/burst.png`). The stress stays within 1.902 V.
- The first cycles of a burst at the fast corners reach 1.902 V (wake_rf) and 1.939 V (wake_rf_hi, +3 dBm) at ff_cold. The second lies above the 1.93 V budget of the fast corners and within the specification's 1.98 V.
- Under mismatch the wake reaches 185.2 ns in the request bench, and 196.6 ns in three samples of the whole burst outside CI on an earlier revision (14914e1), within the 200 ns row and over the 180 ns budget.
- After a 1 us supply ramp with BURST_EN high, the reference reaches 5% of its final current 97.1 ns after the ramp ends at ss_cold, 2.9 ns inside the 100 ns row. The logic rail takes 75 ns of that to bring en_bias up. A request or a re-enable starts the reference within 29.6 ns at every corner.
- The loop's integrator sits 46.6 mV below its clamp with +3 dBm at ff_hot, the least headroom of any corner and drive.
- The model reads 0.31 to 0.83 dB low at 0 dBm, where the loop settles, and its sweeps (`doc/notes/model-sweeps.md`) come from an earlier circuit.
- The burst and rail benches simulate the sequencer as synthesised by `rtl/synth.tcl`, not the routed netlist of the flow, whose clock tree and hold buffer are therefore not simulated at transistor level. BURST_EN reaches the clock gate's latch without a synchroniser, which static timing does not cover (`doc/notes/sequencer-flow.md`).
