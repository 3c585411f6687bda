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

## Modes

| Mode | Entered when | Bias and reference | Pre-driver | Swing loop | Supply current |
| --- | --- | --- | --- | --- | --- |
| Sleep | BURST_EN low, sequence ended | off, gates at their off rails, headers open | footer open | reset | a few uA |
| Wake | BURST_EN rises | starting at once, without the clock | footer open | floor lifted, integrator held | bias only |
| Burst | the settle count has passed | on | footer closed, READY high | regulating | about 30 mA |

The logic rail VDDL (about 0.78 VDDD) is made by an always-on regulator and comes up within about 1.2 us of a 1 us supply ramp. The enables stay at their sleep levels while it comes up, so a supply ramp wakes nothing.

## Using the burst driver

Hold RST_N low until both supplies are up, then release it with CLK running. The RF drive may run in sleep.

To send a burst, raise BURST_EN. The reference and the bias start at once. The sequencer synchronises the request in two clock stages, counts four clock cycles and then closes the pre-driver's footer and raises READY, 115 to 135 ns after BURST_EN in the RTL and up to about 145 ns at ss_cold with the cells' delays on the logic rail. The swing loop starts from a lifted floor, so the first RF cycles run below their final drive, and the output settles within 1 dB of its final power in the wake time of the table below.

BURST_EN must stay high until READY rises. A request dropped earlier ends the wake, the driver returns to sleep, and the next request gets a wake of full length.

To end the burst, lower BURST_EN. The sequencer disables the pre-driver and lowers READY at the third clock edge after BURST_EN falls, and disables the bias one edge later. The sleep current in the table is read 300 ns after BURST_EN falls.

| Timing | Value |
| --- | --- |
| BURST_EN high to READY high | the 7th clock edge after BURST_EN rises, plus cell delays |
| BURST_EN high to output within 1 dB of final | wake_time below, at most 200 ns |
| BURST_EN low to READY low | the 3rd clock edge after BURST_EN falls |
| READY low to bias off | one clock edge |

## Electrical characteristics

The limits are the specification's, apart from the rows from output_dc down, which are the project's own. The worst value over the five corners (tt; ss at 1.62 V and -40 or 85 C; ff at 1.98 V and -40 or 85 C) comes from the CI run named in `README.md` (`signoff run signoff/burst_driver.toml`), printed by `python3 doc/tables.py`. The View column says what each bench simulates. The per-corner values are in `README.md`.

TABLE

## Curves

![Output power and PAE against drive at every corner, model and transistors](plots/model_drive.png)

![Output power and PAE against supply at 0 dBm, model and transistors](plots/model_supply.png)

The lines come from the Verilog-A model and the dots from the transistors (extracted output stage, every other block schematic), both from one run of `make sweeps` (`doc/notes/model-sweeps.md`). The model's parameters are fitted at each corner's own supply and at 0 dBm, so it is least accurate at -10 dBm and at the ends of the supply sweep.

![Output power of each RF cycle through a burst, with the enables](plots/burst.png)

![Output power and PAE of the drive bench at each corner](plots/corners.png)

The burst and drive plots are made by `make plots` from the waveforms of the CI run named in `README.md`, with the output stage extracted from its layout and every other block from its schematic.

![Output stage layout, 82 by 63 um](plots/layout.png)

The layout is drawn by `layout/pa_core.tcl` and pictured by `doc/layout_plot.py`.

## Behavioural model

`model/pa_class_c.va` models the output stage with its swing loop for system simulation. Compile it with `make model` (OpenVAF) and load `build/model/pa_class_c.osdi` in ngspice. Its ports, parameters and equations are in `doc/model.md`. The `model` bench fits its parameters from block runs at each corner and compares it with the transistors at 0 dBm (row model_agreement).

## Open items

These rows are on the pending list (`signoff/pending`) and are printed as unmet in every run:

OPEN
