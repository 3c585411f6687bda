# Burst driver datasheet

The burst driver amplifies a 1.75 GHz differential drive of 0 dBm to at least 10 dBm into a 100 ohm differential load, in bursts that you start and stop with one asynchronous pin. It runs from 1.62 to 1.98 V and from -40 to 85 C on the SKY130 kit's 1.8 V devices only. Every figure here names the run that made it. The output stage is simulated from its drawn and extracted layout, and every other block from its schematic.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDDA | supply | RF and bias supply, 1.62 to 1.98 V |
| VDDD | supply | sequencer supply, same range and nominally equal to VDDA |
| VSS | ground | common ground |
| RFIN_P, RFIN_N | input | differential drive, terminated in 100 ohm on chip, AC-coupled |
| RFOUT_P, RFOUT_N | output | differential output for a 100 ohm load, DC-blocked on chip, so the load may be returned to ground |
| CLK | input | 52 MHz sequencer clock |
| RST_N | input | asynchronous reset, active low |
| BURST_EN | input | asynchronous burst request |
| READY | output | asserted while the drivers are enabled |

## Operation

The driver sleeps while BURST_EN is low. Every bias current is off, the output gates and the pre-driver bias are held at VSS, the cascode gates rest at VDDA and the sequencer's clock is gated off. When you raise BURST_EN, the reference and the bias start at once, without waiting for the clock. The sequencer synchronises the request in two stages, counts four clock cycles and then enables the pre-driver and asserts READY, about 135 ns after BURST_EN in the burst bench at every corner. The output reaches its final power within a few cycles, while the swing loop holds the drain peaks near 1.6 times VDDA. When you lower BURST_EN, the sequencer disables the pre-driver first and the bias one clock cycle later.

| Mode | en_bias | en_drv | Bias | Pre-driver |
| --- | --- | --- | --- | --- |
| Sleep | 0 | 0 | off, gates at their off rails | footer open |
| Wake | 1 | 0 | starting, VB_PRE and VG_C settling | footer open |
| Burst | 1 | 1 | on, swing loop active | footer closed |

Keep RST_N low until both supplies are up. The RF drive may run during sleep. The sequencer runs from an internal logic rail (about 0.78 VDDD) made by an always-on regulator, which comes up within 1.2 us of a 1 us supply ramp.

## Characteristics

The table lists the worst value over the five corners of the locked limits, printed by `python3 doc/tables.py` (tt; ss at 1.62 V and -40 or 85 C; ff at 1.98 V and -40 or 85 C), from the CI run of `signoff run signoff/burst_driver.toml` named in `README.md`, with the output stage extracted from its layout. The per-corner values are in `README.md`.

| Row | Figure | Limit | Worst | Where |
| --- | --- | --- | --- | --- |
| output_power | drive.pout_dbm | at least 10 dBm | 11.28 | ss_hot |
| pae | drive.pae_pct | at least 15 % | 29.56 | ss_hot |
| device_stress | burst.vstress_v | at most 1.98 V | 1.94 | ff_hot |
| wake_time | burst.wake_ns | at most 200 ns | 168 | tt |
| sleep_current | burst.sleep_ua | at most 10 uA | 6.035 | ff_hot |
| burst_current | burst.idd_ma | at most 40 mA | 31.39 | tt |
| function_typical | burst.pout_dbm | at least 10 dBm | 13.17 | tt |
| function | burst.pout_dbm | at least 10 dBm | 11.22 | ss_hot |
| reference_startup | startup.time_ns | at most 100 ns | 62.05 | ss_cold |
| stability | quiet.pout_dbm | at most -40 dBm | -106.8 | ff_cold |
| loop_stability | loopstep.ringing_pct | at most 20 % | not measured | |
| model_agreement | model.pout_error_db | at most 1 dB | not measured | |
| sequencer_bench | logic.failures | at most 0  | not measured | |
| sequencer_reset | logic.unknown_outputs | at most 0  | not measured | |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 ns | not measured | |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 ns | not measured | |
| sequencer_route | flow.route_violations | at most 0  | not measured | |
| hd2 (stretch) | drive.hd2_dbc | at most -40 dBc | -53.59 | tt |
| pae_typical (stretch) | drive.pae_pct | at least 20 % | 34.79 | tt |
| output_dc | drive.rfout_dc_v | at most 0.005 V | 3.94e-05 | ff_cold |
| output_power_mismatch | drive.pout_dbm | at least 10 dBm | 12.39 | tt |
| pae_mismatch | drive.pae_pct | at least 15 % | 32.61 | tt |
| stress_mismatch | drive.vstress_v | at most 1.98 V | 1.71 | tt |
| wake_rf_stress | wake_rf.vstress_v | at most 1.98 V | 1.94 | ff_hot |
| logic_rail_min | rail.vddl_min_v | at least 1.24 V | 1.205 | ss_cold |
| logic_rail_max | rail.vddl_max_v | at most 1.55 V | 1.549 | ff_hot |
| logic_rail_droop | rail.droop_mv | at most 20 mV | 38.32 | ss_cold |
| logic_rail_ramp | rail.ramp_us | at most 2 us | 1.17 | ss_cold |
| logic_sleep_current | rail.sleep_ua | at most 3 uA | 4.967 | ff_cold |
| logic_enables_at_ramp | rail.ramp_enable_v | at most 0.2 V | 0.215 | ss_cold |
| clock_receiver_delay | rail.clk_delay_ns | at most 3 ns | 1.939 | ss_cold |

The loop_stability row has no value because its run at ss_hot gave none: there the loop sits at its clamp and the drain envelope follows a 1 dB drive step by only 0.16 dB with no correction. The other four corners ring at most 12.8% (ff_cold).

## Curves

![Output power of each RF cycle through a burst, with the enables](plots/burst.png)

![Output power and PAE of the drive bench at each corner](plots/corners.png)

Both plots are made by `make plots` (which needs matplotlib) from the waveforms of the last `signoff run`, with the output stage extracted from its layout and every other block from its schematic. The ones shown come from the CI run whose figures are in `README.md`.

![Output stage layout, 82 by 63 um](plots/layout.png)

The layout is drawn by `layout/pa_core.tcl` and pictured by `doc/layout_plot.py`.

## Known limits

The logic rail regulates only 10 mV above its 1.24 V floor at the slow corners and falls to 1.205 V during a burst at ss_cold. The sequencer still works there, but the rail's own rows are missed. With the rail and the boundary the IP draws 6.03 uA asleep at ff_hot, inside the 10 uA limit and above the 5 uA budget. At ss_hot the swing loop sits at its clamp, so the output power there (11.28 dBm) is set by the output stage's knee and not by the loop. The Verilog-A model, the sequencer's logic bench and its flow are not built yet. Each open item is on the pending list (`signoff/pending`).
