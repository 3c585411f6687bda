# 1.75 GHz class-C burst driver

This IP is the power-amplifier driver of a SKY130 TDMA transceiver. It takes 0 dBm of differential drive at 1.75 GHz from a 100 ohm source and delivers at least 10 dBm into a 100 ohm differential load, using only the 1.8 V thin-oxide devices of the kit. Between bursts it sleeps at about 1 uA, and a burst request brings the output to within 1 dB of its final power in under 200 ns. The output stage is a source-grounded differential stacked cascode in class C, whose top gates follow part of the drain swing, so the two devices of each stack share the 1.6-times-supply drain peak.

```
RFIN_P/N -> termination -> predriver (CS + cascode, L-tank, footer) -> coupling C -> pa_core (stacked cascode) -> match_net -> RFOUT_P/N
                                 ^ VB_PRE, EN_DRV                        ^ VG_C   ^ VCAS        |  DP/DN sense
BURST_EN, CLK, RST_N -> burst_sequencer -> EN_BIAS -> ref_beta -> IREF -> bias_replica <--------+
                                         -> EN_DRV
```

A beta-multiplier reference (`ref_beta`) feeds `bias_replica`, which sets the class-C gate bias VG_C from a replica of the output unit, the cascode gate VCAS and the pre-driver bias VB_PRE. A swing loop in `bias_replica` senses the drain peaks through capacitive dividers and lowers the pre-driver's bias until the drain peak is 1.6 times VDDA. The burst sequencer (SystemVerilog, synthesised onto sky130_fd_sc_hd and simulated at transistor level) wakes the bias on burst_en, counts four 52 MHz cycles after its synchroniser and then enables the pre-driver.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this revision, that is from `signoff run signoff/burst_driver.toml`, on the schematic (no block is drawn yet), with the sequencer's cells taken from their extracted layouts. The table was printed by `python3 doc/tables.py`. The limits are the specification's, except output_dc, which is the project's own. A blank cell is a corner that the row does not use, or a row whose bench is not built yet.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| output_power | drive.pout_dbm | at least 10 dBm | 13 | 12.12 | 11.21 | 13.61 | 13.28 |
| pae | drive.pae_pct | at least 15 % | 35.2 | 35.06 | 30.43 | 35.34 | 31.81 |
| device_stress | burst.vstress_v | at most 1.98 V | 2.131 | 1.961 | 1.912 | 2.341 | 2.268 |
| wake_time | burst.wake_ns | at most 200 ns | 136.6 | 137.2 | 137.2 | 177.8 | 136 |
| sleep_current | burst.sleep_ua | at most 10 uA |  |  |  |  | 1.151 |
| burst_current | burst.idd_ma | at most 40 mA | 30.02 |  |  |  |  |
| function_typical | burst.pout_dbm | at least 10 dBm | 12.96 |  |  |  |  |
| function | burst.pout_dbm | at least 10 dBm | 12.96 | 12.07 | 11.13 | 13.61 | 13.19 |
| reference_startup | startup.time_ns | at most 100 ns | 18.75 | 22.11 | 22.98 | 14.96 | 17 |
| stability | quiet.pout_dbm | at most -40 dBm | -125.6 | -131.2 | -127.2 | -120.2 | -122.7 |
| loop_stability | loopstep.ringing_pct | at most 20 % | 0 | 0 | 9.814 | 0 | 0 |
| model_agreement | model.pout_error_db | at most 1 dB |  |  |  |  |  |
| sequencer_bench | logic.failures | at most 0  |  |  |  |  |  |
| sequencer_reset | logic.unknown_outputs | at most 0  |  |  |  |  |  |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 ns |  |  |  |  |  |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 ns |  |  |  |  |  |
| sequencer_route | flow.route_violations | at most 0  |  |  |  |  |  |
| hd2 (stretch) | drive.hd2_dbc | at most -40 dBc | -56.44 |  |  |  |  |
| pae_typical (stretch) | drive.pae_pct | at least 20 % | 35.2 |  |  |  |  |
| output_dc | drive.rfout_dc_v | at most 0.005 V | 1.668e-05 | 1.314e-05 | 1.191e-05 | 1.507e-05 | 1.526e-05 |

The run ends `SIGNOFF OPEN`: device_stress is missed at tt, ff_cold and ff_hot, and the model, logic and flow rows have no bench yet. All of them are on the pending list (`signoff/pending`) with their reasons. The stretch rows hd2 (-56.4 dBc at worst under mismatch, eight samples at tt) and pae_typical are met.

## Getting started

Two commands do all set-up on a fresh machine. The first installs the Python packages, builds everything and runs the burst at the typical corner, printing its figures (about 8 minutes):

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/burst_driver.toml burst --corner tt
```

The second installs the same packages, builds what the tests read and runs the project's own tests:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does both and then runs `signoff run` on each configuration in `signoff/`. The project needs these tools on PATH: ngspice, Yosys, Icarus Verilog, Magic (through `signoff extract`) and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is on the pending list.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit a block, and the top levels `burst_rf` and `burst_driver` |
| `bench/` | ngspice testbenches for the analog benches of the locked limits (the model, logic and flow benches are not built yet) |
| `measure/` | the settled-cycle measurement that the benches run as their post script |
| `rtl/` | the burst sequencer, its synthesis script and its netlist writer |
| `model/` | the conduction-angle sizing calculation |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the project's own code, test inputs and planted faults |
| `doc/` | sizing, design review, datasheet and design notes |

## Run times

Wall time of one run of each bench in that CI run, with one ngspice thread a run on an 8-core machine, so close to its CPU time:

| Bench | Runs | Time of one run |
| --- | --- | --- |
| burst | 5 corners | 355 to 361 s |
| drive | 5 corners and 8 mismatch samples | 34 to 41 s |
| loopstep | 5 corners | 24 to 25 s |
| startup | 5 corners, and 5 more for the planted fault | 20 to 25 s |
| quiet | 5 corners | 11 to 13 s |

`signoff run` runs its work on as many cores as the machine has, and the whole of `.ci/run` took 427 s.
