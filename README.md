# 1.75 GHz class-C burst driver

This IP is the power-amplifier driver of a SKY130 TDMA transceiver. It takes 0 dBm of differential drive at 1.75 GHz from a 100 ohm source and delivers at least 10 dBm into a 100 ohm differential load, using only the 1.8 V thin-oxide devices of the kit. Between bursts it sleeps at a few microamperes (5.61 uA at 1.98 V, 85 C and fast devices in the burst bench of the CI run named below), and a burst request brings the output to within 1 dB of its final power in under 200 ns. The output stage is a source-grounded differential stacked cascode in class C, whose top gates follow part of the drain swing, so the two devices of each stack share a drain peak of about 1.5 times the supply. Every figure assumes a package of one 1 nH bond wire on each supply and 0.5 nH from VSS to the board.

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

A beta-multiplier reference (`ref_beta`) feeds `bias_replica`, which sets the class-C gate bias VG_C, the cascode gate VCAS and the pre-driver bias VB_PRE. VG_C comes from a dense diode replica of the output device, less a drop that grows with the supply, so the bottom devices conduct for 160 to 173 degrees of the cycle at every corner. VCAS is pulled below VDDA by a device whose gate sits on a VDDA divider, so the pull grows with supply and temperature and the two devices of each stack share the drain peak within 0.15 V. The mirrors and followers of both blocks sit on local rails behind thick-oxide headers that close in sleep. A swing loop in `bias_replica` senses the drain peaks through capacitive dividers and lowers the pre-driver's bias until the drain peak is about 1.5 times VDDA (2.37 V at ss_hot to 3.11 V at ff_cold). Its detector followers and error amplifier are sized for matching, so the regulated peak spreads with a sigma of 12 mV under mismatch. During the wake the loop's floor is lifted and its detector is shorted to its reference, so each burst starts from a drive near or below its target (soft start). The sequencer (SystemVerilog, synthesised onto sky130_fd_sc_hd without cells that have series pmos stacks, and simulated at transistor level) wakes the bias on burst_en, counts four 52 MHz cycles after its synchroniser and then enables the pre-driver.

The IP carries its own decoupling against the bond wires: a damped 54.5 pF bank on VDDA and 20 pF on VDDD in `decap`, 14.5 pF at the chokes, and the pre-driver's tanks and cascode gates on local nodes held to VSS, 0.059 mm2 of MIM in all (`doc/notes/package-decoupling.md`). The output stage is drawn in Magic in eight segments a side in common centroid, with every gate finger contacted at both ends and VSS on wide upper-metal straps (`layout/pa_core.tcl`, `doc/plots/layout.png`, `doc/notes/pa-core-layout.md`). Every bench simulates its extracted netlist with the gate resistance of its finger poly and of its gate wiring.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of revision d73cacb, that is from `signoff run signoff/burst_driver.toml` and `signoff run signoff/pa_core.toml`. Every RF bench (drive, burst, wake_rf, quiet and loopstep) feeds VDDA and VDDD through 1 nH and 0.1 ohm and returns the chip's VSS to the board through 0.5 nH and 0.05 ohm (`bench/package.sp`). The startup, rail and model benches keep their supplies at the pins. The RF benches simulate the output stage from its extracted layout (capacitance, fingers merged into devices of 32, and the gate resistance of the finger poly and of a resistance extraction of the gate nets, written in by `layout/merge_fingers.py`), the burst and rail benches the sequencer's cells from their extracted layouts, and every other block from its schematic with estimated wire loads. signoff labels the rows "schematic" because most blocks are. The model row compares the Verilog-A model with the same transistors, the logic rows come from the RTL in Icarus, and the flow rows from the routed sequencer timed in OpenSTA. The logic and flow rows run once, with no analog corner, and signoff files them under tt. The table was printed by `python3 doc/tables.py`. The limits are the specification's, except the rows from output_dc down, which are the project's own. A blank cell is a corner that the row does not use, and a mismatch row shows the worst of its 8 samples (drain_peak_sigma shows their sigma).

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| output_power | drive.pout_dbm | at least 10 dBm | 12.28 | 11.34 | 10.64 | 13.23 | 12.65 |
| pae | drive.pae_pct | at least 15 % | 32.04 | 31.25 | 27.14 | 34.52 | 28.58 |
| device_stress | burst.vstress_v | at most 1.98 V | 1.744 | 1.634 | 1.582 | 1.938 | 1.91 |
| wake_time | burst.wake_ns | at most 200 ns | 144 | 169.2 | 166.9 | 142.9 | 154.3 |
| sleep_current | burst.sleep_ua | at most 10 uA |  |  |  |  | 5.607 |
| burst_current | burst.idd_ma | at most 40 mA | 28.04 |  |  |  |  |
| function_typical | burst.pout_dbm | at least 10 dBm | 12.29 |  |  |  |  |
| function | burst.pout_dbm | at least 10 dBm | 12.29 | 11.45 | 10.61 | 13.24 | 12.64 |
| reference_startup | startup.time_ns | at most 100 ns | 21.3 | 62.18 | 24.55 | 16.31 | 16.1 |
| stability | quiet.pout_dbm | at most -40 dBm | -133.8 | -157 | -126.9 | -162.9 | -130.3 |
| loop_stability | loopstep.ringing_pct | at most 20 % | 0 | 0 | 0 | 5.04 | 0 |
| model_agreement | model.pout_error_db | at most 1 dB | 0.4896 | 0.3663 | 0.07983 | 0.7597 | 0.508 |
| sequencer_bench | logic.failures | at most 0  | 0 |  |  |  |  |
| sequencer_reset | logic.unknown_outputs | at most 0  | 0 |  |  |  |  |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 ns | 8.175 |  |  |  |  |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.292 |  |  |  |  |
| sequencer_route | flow.route_violations | at most 0  | 0 |  |  |  |  |
| hd2 (stretch) | drive.hd2_dbc | at most -40 dBc | -51.6 |  |  |  |  |
| pae_typical (stretch) | drive.pae_pct | at least 20 % | 32.04 |  |  |  |  |
| output_dc | drive.rfout_dc_v | at most 0.005 V | 8.847e-06 | 2.961e-05 | 7.526e-06 | 9.859e-07 | 3.039e-05 |
| output_power_mismatch | drive.pout_dbm | at least 10 dBm | 11.99 |  |  |  |  |
| pae_mismatch | drive.pae_pct | at least 15 % | 31.2 |  |  |  |  |
| stress_mismatch | drive.vstress_v | at most 1.98 V | 1.682 |  |  |  |  |
| output_power_mismatch_ss_hot | drive.pout_dbm | at least 10 dBm |  |  | 10.56 |  |  |
| wake_rf_stress_mismatch | wake_rf.vstress_v | at most 1.98 V |  |  |  |  | 1.882 |
| drain_peak_sigma | drive.drain_peak_v | sigma at most 0.015 V | 0.01192 |  |  |  |  |
| conduction | drive.conduction_deg | at most 180 deg | 167.5 | 160 | 163 | 166 | 173 |
| stack_sharing | drive.sharing_v | at most 0.15 V | 0.01893 | 0.1452 | 0.02941 | 0.06348 | 0.02083 |
| wake_rf_stress | wake_rf.vstress_v | at most 1.98 V | 1.733 | 1.725 | 1.609 | 1.945 | 1.868 |
| logic_rail_min | rail.vddl_min_v | at least 1.24 V | 1.374 | 1.213 | 1.228 | 1.515 | 1.515 |
| logic_rail_max | rail.vddl_max_v | at most 1.55 V | 1.401 | 1.257 | 1.259 | 1.546 | 1.55 |
| logic_rail_droop | rail.droop_mv | at most 20 mV | 7.838 | 36.86 | 16.56 | 1.147 | 5.455 |
| logic_rail_ramp | rail.ramp_us | at most 2 us | 0.9287 | 1.157 | 1.07 | 0.8356 | 0.8223 |
| logic_sleep_current | rail.sleep_ua | at most 3 uA | 3.079 | 2.097 | 2.234 | 4.832 | 4.205 |
| logic_enables_at_ramp | rail.ramp_enable_v | at most 0.2 V | 0.06637 | 0.07384 | 0.06799 | 0.06966 | 0.1375 |
| clock_receiver_delay | rail.clk_delay_ns | at most 3 ns | 0.8123 | 1.881 | 1.322 | 0.5216 | 0.5126 |

The run ends `SIGNOFF OPEN` for `burst_driver` and `SIGNOFF PASS` for `pa_core` (DRC in KLayout and Magic, LVS, extraction, the core bench at five corners and the planted gate-open fault, which LVS catches). Every locked row is met at every corner in the package. The three planted faults of `burst_driver` are caught: the start-up gate tied off fails reference_startup, the settle count compared one state early fails sequencer_bench, and the swapped length in the loop's reference divider fails wake_rf_stress (2.010 V at ff_cold). The project's own rows for the stage's class C (conduction at most 180 degrees at 2% of the peak current), the stack's sharing, the drain peak's spread and the mismatch samples at ss_hot and ff_hot are met. The stretch rows hd2 (-51.6 dBc at worst under mismatch, eight samples at tt) and pae_typical are met.

These items are open and on the pending list (`signoff/pending`), each with its figures:

- The logic rail misses three of its own rows at the slow or fast corners (VDDL down to 1.213 V at ss_cold in a burst, 36.9 mV of droop at ss_cold, and 4.83 uA with the boundary at ff_cold, `doc/notes/logic-rail.md`).
- The drawn gates' resistance costs 0.31 dB of output power at ss_hot (10.95 against 10.64 dBm, `make gate-cost`), against a budget of 0.15 dB (`doc/notes/layout-narrow-fingers.md`).
- The package's planted fault is not built, because no single slip of the decoupling now fails a row (`doc/notes/package-decoupling.md`).
- The power steps, the model's open-loop row, the request's metastability run and the drawing of the pre-driver, the bias and the reference are not built yet.

Device stress is met at every corner: 1.744 V at tt (a `level_in` device) and at most 1.938 V at the fast corners, where the worst devices are the integrator floor's follower XMF4 in `bias_replica` as the local rail rises in the wake (ff_cold) and `level_in` (ff_hot, 1.910 V). Both lie above the 1.93 V budget of the fast corners by up to 8 mV. wake_rf reads 1.945 V at ff_cold on an output-stage device in the first cycles of a burst. The sleep current of the whole IP, 5.61 uA at ff_hot, is above its 5 uA budget. The pre-driver's bias current was raised and its tanks retuned for the drawn gates, so that ss_hot keeps 0.64 dB of power margin (`doc/notes/ss-hot-power-drawn-gates.md`), and the loop's target was raised 2% for the stack's sharing at ss_cold (`doc/notes/stack-sharing-ss-cold.md`).

Outside CI, on the circuit of this revision: the bond-wire sweep (`make package-sweep`, 0.5 to 2 nH at tt and ff_cold, `doc/notes/package-sweep.md`), the drive bench at ss_hot at reltol 1e-3 and 1e-4 (`make reltol`, 10.6404 and 10.6409 dBm, `doc/notes/numerical-tolerance.md`) and the gate-resistance comparison (`make gate-cost`). The crossings (`doc/notes/crossings.md`), the burst with a dip of burst_en and a reset mid-burst (`doc/notes/burst-disturbances.md`) and the model sweeps (`make sweeps`, `doc/notes/model-sweeps.md`) were run on earlier circuits and were not repeated.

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
| `layout/` | the Magic script that draws `pa_core`, the script that extracts the resistance of its gate nets, and the script that merges its extracted fingers and writes in their gate resistance |
| `sweeps/` | configurations and scripts for runs outside CI (`make crossings`, `make disturb`, `make sweeps`, `make package-sweep`), and the supply-impedance script |
| `measure/` | the settled-cycle measurement that the benches run as their post script, with the stress, conduction and sharing figures |
| `rtl/` | the burst sequencer, its self-checking testbench and the script that runs it in Icarus, its synthesis script and its netlist writer |
| `model/` | the conduction-angle sizing calculation, the Verilog-A class-C model of the output stage, and the model bench and sweeps that fit it from block runs (`doc/model.md`) |
| `signoff/` | the sign-off configurations (`burst_driver` of kind models, `pa_core` of kind analog), the locked limits and the pending list |
| `tests/` | tests of the project's own code, test inputs and planted faults |
| `doc/` | sizing, the model, design review, datasheet and design notes |

## Run times

Wall time of one run of each bench in that CI run, with one ngspice thread a run on an 8-core machine, read from the times of each run folder's files. signoff runs its work on as many cores as the machine has, and the five burst runs share the machine with the rest, so these times are somewhat above the CPU time of a run alone.

| Bench | Runs | Time of one run |
| --- | --- | --- |
| burst | 5 corners | 845 to 878 s |
| rail | 5 corners | 97 to 107 s |
| flow | once | 89 s (two threads) |
| model | 5 corners | 62 to 85 s (two ngspice at a time) |
| drive | 5 corners, 8 mismatch samples at tt and 8 at ss_hot | 52 to 69 s |
| loopstep | 5 corners | 46 to 51 s |
| wake_rf | 5 corners and 8 mismatch samples at ff_hot, and 5 more for a planted fault | 34 to 39 s |
| startup | 5 corners, and 5 more for a planted fault | 27 to 30 s |
| quiet | 5 corners | 20 to 24 s |
| logic | once, and once more for a planted fault | 1 s |

The spec check of `burst_driver` took 985 s and its fault check 120 s, the pa_core configuration under a minute, and the whole of `.ci/run` 19 minutes 4 seconds of wall time. CI printed 123.3 minutes of user and 1.3 minutes of system CPU time for every process it started, 124.6 CPU-minutes in all. The runs of the spec check add up to 126 minutes of wall time: the five burst runs take 72 of them, the 21 drive runs 22 and the 13 wake_rf runs 8. The burst bench is therefore far above its budget of 5 CPU-minutes a corner. Outside CI, `make package-sweep` took about 10 minutes and `make sweeps` 1457 s when it last ran.
