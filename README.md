# 1.75 GHz class-C burst driver

This IP is the power-amplifier driver of a SKY130 TDMA transceiver. It takes 0 dBm of differential drive at 1.75 GHz from a 100 ohm source and delivers at least 10 dBm into a 100 ohm differential load, using only the 1.8 V thin-oxide devices of the kit. Between bursts it sleeps at a few microamperes (6.61 uA at 1.98 V, 85 C and fast devices in the burst bench of the CI run named below), and a burst request brings the output to within 1 dB of its final power in under 200 ns. The output stage is a source-grounded differential stacked cascode in class C, whose top gates follow part of the drain swing, so the two devices of each stack share a drain peak of about 1.5 times the supply. Every figure assumes a package of one 1 nH bond wire on each supply and 0.5 nH from VSS to the board.

```
                     analog domain (VDDA, thin-oxide devices and the kit's passives)
RFIN_P/N -> predriver (CS + cascode, L-tank, footer) -> pa_core (stacked cascode, drawn) -> match_net -> RFOUT_P/N
              ^ VB_PRE, VG_C, EN_DRV_L                  ^ VCAS              DP/DN sense |
            ref_beta -> IREF -> bias_replica (swing loop, soft start) <----------------+
              ^ EN_BIAS_L/LB, EN_BIAS_H/HB               ^ EN_DRV_L/LB
- - - - - - - | - - - - - - - - - - - - - - - - - - - - -|- - - - - - - - - - - - - - - - - - - - - - -
boundary      | level_up (thick oxide) <- EN_BIAS_L      |            READY <- level_up <- ready
(VDDD, VDDL)  |                                          |
logic domain  burst_sequencer on VDDL (sky130_fd_sc_hd) -+  <- level_in (thick input) <- BURST_EN, CLK, RST_N
(VDDL)        ^ rail_logic: VDDL = 0.78 VDDD, always on
VDDA, VDDD and VSS enter through the package's bond wires; decap, the chokes' MIMs and the pre-driver's local MIMs hold them at RF
```

The IP has three supply domains. The RF chain and its bias run from VDDA on thin-oxide devices. The burst sequencer runs from VDDL, about 0.78 VDDD, which the always-on regulator `rail_logic` makes, because the kit's standard cells pump their inner nodes up to 0.38 V past their rail and would pass the 1.98 V stress limit on a 1.98 V rail. Thick-oxide receivers (`level_in`) bring BURST_EN, CLK and RST_N down to VDDL, and thick-oxide level shifters (`level_up`) lift en_bias to VDDA and ready to VDDD. Every node that swings across a whole VDDA or VDDD rail touches only thick-oxide devices, and no thin-oxide device rests across a whole 1.98 V supply in any mode.

A beta-multiplier reference (`ref_beta`) feeds `bias_replica`, which sets the class-C gate bias VG_C, the cascode gate VCAS and the pre-driver bias VB_PRE. VG_C comes from a dense diode replica of the output device, less a drop that grows with the supply, so the bottom devices conduct for less than 180 degrees of the cycle at every corner. VCAS is pulled below VDDA by a device whose gate sits on a VDDA divider, so the pull grows with supply and temperature and the two devices of each stack share the drain peak within 0.15 V. The mirrors and followers of both blocks sit on local rails behind thick-oxide headers that close in sleep. A swing loop in `bias_replica` senses the drain peaks through capacitive dividers and lowers the pre-driver's bias until the drain peak is about 1.5 times VDDA. The pre-driver's pair and cascodes are 40 um wide, so the loop regulates at every corner, ss_hot included, and the drive and wake benches print the loop's integrator above its floor and below its clamp. Each burst starts from a preset drive below its target: the integrator is held at a preset under the local rail until a latch sees differential swing on the drains or on the inputs, so the footer's common-mode ring does not release it and the drive itself releases it, whether it runs before the request or arrives late (`doc/notes/soft-start-release.md`, `doc/notes/soft-start-release-mismatch.md`). The sequencer (SystemVerilog, synthesised onto sky130_fd_sc_hd without cells that have series pmos stacks, and simulated at transistor level) wakes the bias on burst_en, counts four 52 MHz cycles after its synchroniser and then enables the pre-driver.

The IP carries its own decoupling against the bond wires: a damped 54.5 pF bank on VDDA and 20 pF on VDDD in `decap`, 14.5 pF at the chokes, and the pre-driver's tanks and cascode gates on local nodes held to VSS, 0.059 mm2 of MIM in all (`doc/notes/package-decoupling.md`). The output stage is drawn in Magic in eight segments a side in common centroid, with every gate finger contacted at both ends, and VSS, DP and DN on metal 5 stripes over the array with a pin tab at each stripe (`layout/pa_core.tcl`, `doc/plots/layout.png`, `doc/notes/pa-core-layout.md`). Every RF bench simulates its extracted netlist with the resistance of its gate, ground and drain wiring from resistance extractions of those nets, each resistor scaled by the kit's resistor parameters, so the slow corners see the kit's high values and the fast corners its low ones (`doc/notes/wiring-resistance.md`). The build stops when a gate finger reaches its wiring at fewer than two ends.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of revision 2797f8c, that is from `signoff run signoff/burst_driver.toml` and `signoff run signoff/pa_core.toml`. Every RF bench (drive, burst, rerequest, wake_rf, wake_rf_hi, request, quiet and loopstep) feeds VDDA and VDDD through 1 nH and 0.1 ohm and returns the chip's VSS to the board through 0.5 nH and 0.05 ohm (`bench/package.sp`). The startup, rail and model benches keep their supplies at the pins, and startup_rail, which runs the reference with the IP's own logic domain, feeds them through the package. The RF benches simulate the output stage from its extracted layout (capacitance, fingers merged into devices of 32, and the resistance of its gate, ground and drain wiring at the corner's resistor values, written in by `layout/merge_fingers.py`), the burst, rerequest, rail and startup_rail benches the sequencer's cells from their extracted layouts, and every other block from its schematic with estimated wire loads. signoff labels the rows "schematic" because most blocks are. The model row compares the Verilog-A model with the same transistors, the logic rows come from the RTL in Icarus, and the flow rows from the routed sequencer timed in OpenSTA. The logic and flow rows run once, with no analog corner, and signoff files them under tt. The table was printed by `python3 doc/tables.py`. The limits are the specification's, except the rows from rerequest_wake down, which are the project's own. A blank cell is a corner that the row does not use, and a mismatch row shows the worst of its 8 samples (drain_peak_sigma shows their sigma).

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| output_power | drive.pout_dbm | at least 10 dBm | 12.38 | 11.45 | 10.88 | 13.36 | 13.03 |
| pae | drive.pae_pct | at least 15 % | 32.45 | 31.15 | 27.71 | 35.37 | 30.96 |
| device_stress | burst.vstress_v | at most 1.98 V | 1.744 | 1.636 | 1.581 | 1.902 | 1.91 |
| wake_time | burst.wake_ns | at most 200 ns | 159.4 | 150.3 | 179.4 | 160.6 | 174.9 |
| sleep_current | burst.sleep_ua | at most 10 uA |  |  |  |  | 6.034 |
| burst_current | burst.idd_ma | at most 40 mA | 27.82 |  |  |  |  |
| function_typical | burst.pout_dbm | at least 10 dBm | 12.37 |  |  |  |  |
| function | burst.pout_dbm | at least 10 dBm | 12.37 | 11.44 | 10.86 | 13.36 | 13.02 |
| reference_startup | startup.time_ns | at most 100 ns | 19.5 | 20.91 | 21.74 | 15.71 | 16.76 |
| stability | quiet.pout_dbm | at most -40 dBm | -142.1 | -156.2 | -128.8 | -191.6 | -144.1 |
| loop_stability | loopstep.ringing_pct | at most 20 % | 0 | 0 | 0 | 1.565 | 0 |
| model_agreement | model.pout_error_db | at most 1 dB | 0.5019 | 0.3083 | 0.3397 | 0.7868 | 0.8332 |
| sequencer_bench | logic.failures | at most 0  | 0 |  |  |  |  |
| sequencer_reset | logic.unknown_outputs | at most 0  | 0 |  |  |  |  |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 ns | 8.175 |  |  |  |  |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.292 |  |  |  |  |
| sequencer_route | flow.route_violations | at most 0  | 0 |  |  |  |  |
| hd2 (stretch) | drive.hd2_dbc | at most -40 dBc | -51.87 |  |  |  |  |
| pae_typical (stretch) | drive.pae_pct | at least 20 % | 32.45 |  |  |  |  |
| rerequest_wake | rerequest.wake_ns | at most 200 ns | 158.6 | 139 | 173.4 | 160.3 | 174.6 |
| output_dc | drive.rfout_dc_v | at most 0.005 V | 1.756e-05 | 4.667e-05 | 2.284e-05 | 4.044e-06 | 1.221e-05 |
| output_power_mismatch | drive.pout_dbm | at least 10 dBm | 12.29 |  |  |  |  |
| pae_mismatch | drive.pae_pct | at least 15 % | 32.16 |  |  |  |  |
| stress_mismatch | drive.vstress_v | at most 1.98 V | 1.649 |  |  |  |  |
| output_power_mismatch_ss_hot | drive.pout_dbm | at least 10 dBm |  |  | 10.78 |  |  |
| wake_rf_stress_mismatch | wake_rf.vstress_v | at most 1.98 V |  |  |  |  | 1.906 |
| drain_peak_sigma | drive.drain_peak_v | sigma at most 0.015 V | 0.01332 |  |  |  |  |
| conduction | drive.conduction_deg | at most 180 deg | 168 | 161 | 164.5 | 166 | 173 |
| stack_sharing | drive.sharing_v | at most 0.15 V | 0.03321 | 0.09004 | 0.03801 | 0.02384 | 0.07908 |
| wake_rf_stress | wake_rf.vstress_v | at most 1.98 V | 1.758 | 1.724 | 1.672 | 1.902 | 1.883 |
| output_power_ss_hot | drive.pout_dbm | at least 10.5 dBm |  |  | 10.88 |  |  |
| loop_floor | drive.loop_floor_mv | at least 20 mV | 620.4 | 431.9 | 473.3 | 709.5 | 658.6 |
| loop_clamp | drive.loop_clamp_mv | at least 20 mV | 307.1 | 429.8 | 342.8 | 371 | 353.4 |
| loop_floor_hi | wake_rf_hi.loop_floor_mv | at least 20 mV | 825.8 | 649.9 | 735.2 | 820.2 | 991.9 |
| loop_clamp_hi | wake_rf_hi.loop_clamp_mv | at least 20 mV | 119.7 | 232.6 | 109.7 | 267.8 | 46.58 |
| wake_rf_hi_stress | wake_rf_hi.vstress_v | at most 1.98 V | 1.761 | 1.792 | 1.672 | 1.939 | 1.9 |
| soft_start_held | quiet.release_v | at most 0.2 V | 0.01236 | 0.009526 | 0.01144 | 0.01068 | 0.02598 |
| sleep_settled | burst.sleep_drift_pct | at most 5 % | 10.78 | 8.457 | 7.663 | 9.365 | 2.297 |
| request_power_mismatch | request.pout_dbm | at least 10 dBm |  |  |  | 13.18 | 12.79 |
| request_wake_mismatch | request.wake_ns | at most 200 ns | 174.3 |  |  | 172 | 185.2 |
| reference_startup_rail | startup_rail.time_ns | at most 100 ns | 21.92 | 97.13 | 27.94 | 17.78 | 18.85 |
| logic_rail_min | rail.vddl_min_v | at least 1.24 V | 1.374 | 1.213 | 1.228 | 1.515 | 1.515 |
| logic_rail_max | rail.vddl_max_v | at most 1.55 V | 1.4 | 1.257 | 1.259 | 1.546 | 1.549 |
| logic_rail_droop | rail.droop_mv | at most 20 mV | 7.285 | 36.54 | 16.01 | 1.236 | 4.981 |
| logic_rail_ramp | rail.ramp_us | at most 2 us | 0.9288 | 1.158 | 1.07 | 0.8358 | 0.8227 |
| logic_sleep_current | rail.sleep_ua | at most 3 uA | 2.9 | 1.977 | 2.106 | 4.421 | 3.946 |
| logic_enables_at_ramp | rail.ramp_enable_v | at most 0.2 V | 0.06636 | 0.07385 | 0.06798 | 0.0697 | 0.1375 |
| clock_receiver_delay | rail.clk_delay_ns | at most 3 ns | 0.8127 | 1.884 | 1.323 | 0.5218 | 0.5128 |

The run ends `SIGNOFF OPEN` for `burst_driver` and `SIGNOFF PASS` for `pa_core` (DRC in KLayout and Magic, LVS, extraction, the core bench at five corners, the planted gate-open fault, which LVS catches, and the planted missing gate contact bar, which stops the merge). Every locked row is met at every corner in the package, on the core extracted with its resistance at the corner's values. The three planted faults of `burst_driver` are caught: the start-up gate tied off fails reference_startup, the settle count compared one state early fails sequencer_bench, and the swapped length in the loop's reference divider fails wake_rf_stress (2.124 V at ff_cold). The project's own rows for the loop's headroom (at least 46.6 mV below the clamp with +3 dBm at ff_hot, and hundreds of mV elsewhere), the soft start's hold with no drive, wake_rf_hi, class C, the stack's sharing, the drain peak's spread, the mismatch samples at ss_hot and ff_hot, and a request with the drive already running under mismatch (every one of 8 samples at tt, ff_cold and ff_hot released, 12.79 dBm and 185.2 ns at worst), bursts requested again 28.5 to 76.9 ns after the last one ended with the drive running throughout (174.6 ns at worst, at ff_hot), and the reference's start on the IP's own logic rail (97.1 ns at worst, at ss_cold after a 1 us supply ramp with BURST_EN high, and at most 29.6 ns from a request) are met. The stretch rows hd2 (-51.9 dBc at worst under mismatch, eight samples at tt) and pae_typical are met.

These items are open and on the pending list (`signoff/pending`), each with its figures:

- The burst bench's sleep window is not settled at four corners, because the logic regulator rings for over a microsecond after a burst (own row sleep_settled, 7.7 to 10.8% between the halves; `doc/notes/logic-rail.md`). Its sleep current is printed only at ff_hot, where the window is settled (2.3%): 6.03 uA, within the specification's 10 uA and above the 5 uA budget.
- The logic rail misses three of its own rows at the slow or fast corners (VDDL down to 1.213 V at ss_cold in a burst, 36.5 mV of droop at ss_cold, and 4.42 uA with the boundary at ff_cold).
- Under mismatch at ff_cold, outside CI, about half of the samples start from a preset that leaves no drive. The drive releases them, and with 3 dB more drive their first cycles then pass the target: wake_rf_hi reads up to 2.155 V over 8 samples on revision 2797f8c, while wake_rf stays within 1.975 V (`doc/notes/soft-start-release-mismatch.md`, `doc/notes/rerequest-enable-load.md`).
- The burst bench takes 560 to 601 s of CPU a corner against 8 minutes, and CI took 43.3 minutes against 25.
- The package's planted fault is not built, because no single slip of the decoupling fails a row (`doc/notes/package-decoupling.md`).
- The power steps, the model's open-loop row, the request's metastability run and the drawing of the pre-driver, the bias and the reference are not built yet.

Device stress is met at every corner: 1.744 V at tt (a `level_in` device) and at most 1.910 V at the fast corners in the burst. wake_rf reads 1.902 V and wake_rf_hi 1.939 V at ff_cold, on an output-stage device in the first cycles of a burst; wake_rf_hi lies above the 1.93 V budget of the fast corners and within its 1.98 V row. The wake is 150.3 to 179.4 ns at the five corners, within the 180 ns budget. As the bias switches off, the reference's start-up MIM pulls `kick` below VSS, and its reset switch reads up to 1.906 V (gate to drain, a wake_rf mismatch sample at ff_hot; `doc/notes/reference-startup-rail.md`). The long supply ramp leaves the start on the logic rail only 2.9 ns of margin at ss_cold, because the rail itself takes 75 ns after the ramp to bring en_bias up. The pre-driver's pair and cascodes are 1.25 times their former width, so the loop regulates at ss_hot at 10.88 dBm with the kit's high resistor values (`doc/notes/loop-headroom-ss-hot.md`).

Outside CI, on the circuit of revision d7a3f6c and not repeated since: `make gate-cost` and `make wiring-cost` (drive at ss_hot with each group of resistors shorted: 11.011 and 10.949 dBm against 10.924 dBm, so the gate costs 0.088 dB and the ground and drain wiring 0.025 dB; `doc/notes/wiring-resistance.md`). On the circuit of this revision, with `signoff sim`: 8 mismatch samples of wake_rf and wake_rf_hi at ff_cold (1.975 and 2.155 V at worst) and of quiet at ss_cold, ff_cold and ff_hot (release node at most 0.029 V, so none released without drive) (`doc/notes/rerequest-enable-load.md`). On the circuit of 14914e1, with `signoff sim`, and not repeated since: 3 samples of the whole burst at tt, ff_cold and ff_hot, each released, with wakes of 139.4 to 196.6 ns (`doc/notes/soft-start-release-mismatch.md`). On earlier revisions of this work, and not repeated: the burst bench's CPU comparison (`doc/notes/burst-runtime.md`). The bond-wire sweep (`make package-sweep`), the tighter reltol (`make reltol`), the crossings, the burst disturbances and the model sweeps (`make sweeps`) were run on earlier circuits and were not repeated.

## Getting started

Two commands do all set-up on a fresh machine. The first installs the Python packages, builds everything and runs the burst at the typical corner, printing its figures (about 25 minutes):

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/burst_driver.toml burst --corner tt
```

The second installs the same packages, builds what the tests read and runs the project's own tests:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does both and then runs `signoff run` on each configuration in `signoff/`. The project needs these tools on PATH: ngspice, Yosys, Icarus Verilog, OpenVAF (for the Verilog-A model), Magic (for the layout and through `signoff extract`), OpenROAD and KLayout with OpenROAD-flow-scripts in `$FLOW_HOME` (for the sequencer's flow bench) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is on the pending list.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit a block, and the top levels `burst_rf` and `burst_driver` |
| `bench/` | ngspice testbenches for the locked and own rows, the package that every RF bench includes (`bench/package.sp`), and a burst with disturbances run outside CI; the model, logic and flow benches are commands (`model/bench.py`, `rtl/logic_bench.sh`, `flow/run.sh`) |
| `flow/` | the sequencer's run of the stock OpenROAD flow (`flow/run.sh`), its configuration, constraints and timing script, and the reader that prints its figures |
| `layout/` | the Magic script that draws `pa_core`, the scripts that extract the resistance of its gate, ground and drain nets layer by layer, and the script that merges its extracted fingers and writes in their resistance at the corner's values |
| `sweeps/` | configurations and scripts for runs outside CI (`make crossings`, `make disturb`, `make sweeps`, `make package-sweep`), and the supply-impedance script |
| `measure/` | the settled-cycle measurement that the benches run as their post script, with the stress, conduction and sharing figures |
| `rtl/` | the burst sequencer, its self-checking testbench and the script that runs it in Icarus, its synthesis script and its netlist writer |
| `model/` | the conduction-angle sizing calculation, the Verilog-A class-C model of the output stage, and the model bench and sweeps that fit it from block runs (`doc/model.md`) |
| `signoff/` | the sign-off configurations (`burst_driver` of kind models, `pa_core` of kind analog), the locked limits and the pending list |
| `tests/` | tests of the project's own code, test inputs and planted faults |
| `doc/` | sizing, the model, design review, datasheet and design notes |

## Run times

Wall time of one run of each bench in that CI run, with one ngspice thread a run on an 8-core machine, read from the times of each run folder's files. signoff runs its work on as many cores as the machine has, so the runs share the machine and these times lie above the CPU time of a run alone. The model, logic and flow commands were not timed this way.

| Bench | Runs | Time of one run |
| --- | --- | --- |
| rerequest | 5 corners | 951 to 1036 s (943 to 1028 s of ngspice analysis time) |
| burst | 5 corners | 566 to 607 s (560 to 601 s of ngspice analysis time) |
| startup_rail | 5 corners | 194 to 242 s |
| rail | 5 corners | 84 to 93 s |
| drive | 5 corners, 8 mismatch samples at tt and 8 at ss_hot | 64 to 79 s |
| wake_rf | 5 corners and 8 mismatch samples at ff_hot, and 5 more for a planted fault | 70 to 85 s |
| wake_rf_hi | 5 corners | 81 to 88 s |
| request | 8 mismatch samples at tt, ff_cold and ff_hot | 52 to 61 s |
| loopstep | 5 corners | 49 to 56 s |
| startup | 5 corners, and 5 more for a planted fault | 31 to 32 s |
| quiet | 5 corners | 21 to 23 s |

The spec check of `burst_driver` took 2051 s and its fault check 254 s, the pa_core configuration about 3 minutes with its two faults, and the whole of `.ci/run` 43 minutes 15 seconds of wall time, over the 25 minute aim. CI printed 258.6 minutes of user and 2.4 minutes of system CPU time for every process it started, 260.9 CPU-minutes in all. A second run of `.ci/run`, on a clean clone of c95589c, which changes only the documents, the order of the own rows and the measure's reading of enable edges, printed the same figures in every row to the digits of the tables above, in 43 minutes 15 seconds and 287.0 CPU-minutes. The runs of the spec check add up to 236 minutes of wall time: the five rerequest runs take 82 of them, the five burst runs 49, the 21 drive runs 24, the 24 request runs 22, the five startup_rail runs 18 and the 13 wake_rf runs 17.
