# Burst driver datasheet

The burst driver amplifies a 1.75 GHz differential drive of 0 dBm to at least 10 dBm into a 100 ohm differential load, in bursts that you start and stop with one asynchronous pin. It runs from 1.62 to 1.98 V and from -40 to 85 C on the SKY130 kit's 1.8 V devices only. Every figure here names the run that made it. None comes from a drawn layout yet, because no block is drawn.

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

The driver sleeps while BURST_EN is low. Every bias current is off, the output gates and the pre-driver bias are held at VSS, the cascode gates rest at VDDA and the sequencer's clock is gated off. When you raise BURST_EN, the reference and the bias start at once, without waiting for the clock. The sequencer synchronises the request in two stages, counts four clock cycles and then enables the pre-driver and asserts READY, 115 to 137 ns after BURST_EN depending on the clock phase. The output reaches its final power within a few cycles, while the swing loop holds the drain peaks near 1.6 times VDDA. When you lower BURST_EN, the sequencer disables the pre-driver first and the bias one clock cycle later.

| Mode | en_bias | en_drv | Bias | Pre-driver |
| --- | --- | --- | --- | --- |
| Sleep | 0 | 0 | off, gates at their off rails | footer open |
| Wake | 1 | 0 | starting, VB_PRE and VG_C settling | footer open |
| Burst | 1 | 1 | on, swing loop active | footer closed |

Keep RST_N low until both supplies are up. The RF drive may run during sleep.

## Characteristics

The table lists the worst value over the five corners of the locked limits, printed by `python3 doc/tables.py` (tt; ss at 1.62 V and -40 or 85 C; ff at 1.98 V and -40 or 85 C), from the schematic runs of `signoff run signoff/burst_driver.toml`. The per-corner values are in `README.md`.

| Row | Figure | Limit | Worst | Where |
| --- | --- | --- | --- | --- |
| output_power | drive.pout_dbm | at least 10 dBm | 11.21 | ss_hot |
| pae | drive.pae_pct | at least 15 % | 30.43 | ss_hot |
| device_stress | burst.vstress_v | at most 1.98 V | 2.341 | ff_cold |
| wake_time | burst.wake_ns | at most 200 ns | 177.8 | ff_cold |
| sleep_current | burst.sleep_ua | at most 10 uA | 1.151 | ff_hot |
| burst_current | burst.idd_ma | at most 40 mA | 30.02 | tt |
| function_typical | burst.pout_dbm | at least 10 dBm | 12.96 | tt |
| function | burst.pout_dbm | at least 10 dBm | 11.13 | ss_hot |
| reference_startup | startup.time_ns | at most 100 ns | 22.98 | ss_hot |
| stability | quiet.pout_dbm | at most -40 dBm | -120.2 | ff_cold |
| loop_stability | loopstep.ringing_pct | at most 20 % | 9.814 | ss_hot |
| model_agreement | model.pout_error_db | at most 1 dB | not measured | |
| sequencer_bench | logic.failures | at most 0  | not measured | |
| sequencer_reset | logic.unknown_outputs | at most 0  | not measured | |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 ns | not measured | |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 ns | not measured | |
| sequencer_route | flow.route_violations | at most 0  | not measured | |
| hd2 (stretch) | drive.hd2_dbc | at most -40 dBc | -56.44 | tt |
| pae_typical (stretch) | drive.pae_pct | at least 20 % | 35.2 | tt |
| output_dc | drive.rfout_dc_v | at most 0.005 V | 1.668e-05 | tt |

## Curves

![Output power of each RF cycle through a burst, with the enables](plots/burst.png)

![Output power and PAE of the drive bench at each corner](plots/corners.png)

Both plots are made by `make plots` (which needs matplotlib) from the waveforms of the last `signoff run`, on the schematic. The ones shown come from the CI run whose figures are in `README.md`.

## Known limits

The peak device voltage is over 1.98 V in the sequencer at every corner but ss, and in the bias and enable circuits at the ff corners. The inner nodes of the standard cells' series stacks are pumped about 0.33 V past the logic rail, and every device held across a 1.98 V rail has no margin for any coupling. A lower internal rail for the logic and the enables is needed, and is on the pending list.
