# Sequencer flow

The burst sequencer is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the sky130hd platform, and its routed result is timed at the kit's Liberty corners that bracket VDDL. `flow/run.sh` runs it and prints the three figures of the `flow` bench.

## Running the flow

Run `flow/run.sh` from anywhere, or the bench with `signoff sim signoff/burst_driver.toml flow --samples 0`. The script needs `openroad`, `yosys`, `klayout` and `python3` on PATH and `FLOW_HOME` set. It works with an empty HOME and sets TMPDIR=/tmp and NUM_CORES=2. Every file it writes goes under `build/flow/` (under signoff's run folder when signoff runs it), and nothing is written into `$FLOW_HOME`.

| Step | Tool | Output |
| --- | --- | --- |
| Synthesis to routed and filled layout | `make -f $FLOW_HOME/Makefile finish` with `flow/config.mk` | `flow/results/.../6_final.odb`, `6_final.spef` (OpenRCX), the router's DRC report and log |
| Cell check | `flow/run.sh` | fails if any cell of the final netlist matches the flow's DONT_USE_CELLS, or if the RTL's five `buf_4` or its clock gate are missing |
| Timing | `openroad` with `flow/sta.tcl`, one session a corner | `timing/setup_CORNER.rpt`, `timing/hold_CORNER.rpt`, and `check_setup` and slew and capacitance violators, each of which must be empty |
| Figures | `python3 flow/report.py` | `setup_slack_ns`, `hold_slack_ns`, `route_violations` |

The script exits non-zero when a flow step fails, a report is missing or a report cannot be read. The reader takes the worst slack of every path in a report, checks that each path has its slack and the expected check (max or min), and checks that a slack marked MET is not negative. The route figure is the number of markers in the detailed router's DRC report of the final route, which must equal the last violation count in the router's log. An empty DRC report with a final count of zero gives 0.

## Corners and constraints

| Check | Liberty | Why |
| --- | --- | --- |
| Setup | `ss_n40C_1v28` | the kit's lowest library, near the VDDL floor of 1.24 V |
| Hold | `ff_n40C_1v65` | fast corner of the flow's own repair |
| Hold | `ff_100C_1v65` | timed once more on the final layout, because the flow takes only one fast corner |

The flow runs with CORNERS = slow fast (SLOW_LIB_FILES at ss_n40C_1v28, FAST_LIB_FILES at ff_n40C_1v65). Each corner is then timed alone on the final layout with the extracted SPEF, so no corner's latency leaks into another. Recovery, removal and clock-gating checks are on. The figures are the setup slack at ss_n40C_1v28 and the worse hold slack of the two fast corners.

`flow/constraint.sdc` sets a 19.23 ns clock (52 MHz) on `clk`, a set_timing_derate of 0.95 early and 1.05 late on cells and nets, input and output delays of 20% of the period on every other port (inputs driven by `inv_2`, outputs loaded with 50 fF), and propagated clocks once the tree is built. The same delays apply to `burst_en` and `rst_n`, which are asynchronous. Their paths are therefore timed as if they were synchronous, which the timing does not relax.

## Flow settings

| Setting | Value | Reason |
| --- | --- | --- |
| DONT_USE_CELLS | `*lpflow* *probe*` and the series-pmos patterns of `rtl/synth.tcl` | the same cells as the logic domain's own synthesis |
| ADDER_MAP_FILE | empty | the stock adder map places `ha_1` cells past DONT_USE_CELLS |
| PRE_FLOORPLAN_TCL | `flow/pre_floorplan.tcl` | sets dont_touch on the clock gate and the five output buffers |
| DONT_BUFFER_PORTS | 1 | keeps the flow's own port buffers out |
| DIE_AREA, CORE_AREA | 60 by 60 um, core 5 to 55 um | room for two met4 and met5 straps of the stock grid |
| PLACE_DENSITY | 0.40 | |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is read again with propagated clocks before repair |
| OR_SEED | 1 | |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | skips the flow's IR-drop step, which this block does not need |

The flow's own `make lvs` is left out, because it fails as installed.

## Results

From `flow/run.sh` on an 8-core machine shared with other work, NUM_CORES=2:

| Figure | Value | Corner and path |
| --- | --- | --- |
| setup_slack_ns | 8.175 | ss_n40C_1v28, `active` to `en_bias` through `bias_buffer` |
| hold_slack_ns | 0.292 | ff_100C_1v65, `sync[0]` to `sync[1]` (0.293 at ff_n40C_1v65) |
| route_violations | 0 | |

The flow took 135 to 155 s in four runs, and the whole script at most 161 s (the flow's own steps about 95 s, detailed routing 28 s of it). Through `signoff sim` the bench took 147 and 154 s in two runs. Every run gave the same figures. The flow uses two threads, so in CI it takes two of signoff's cores for about 2.5 minutes. The flow's own final report gives the same figures at its two corners (setup 8.17 ns, hold 0.29 ns). The final netlist has 45 cells: seven `dfrtp_1`, the `dlclkp_1` clock gate, five `buf_4`, three `clkbuf_8` and a `clkbuf_1` in the clock tree, one `dlygate4sd3_1` hold buffer, and inverters, nand and and gates.

## Problems found

The first run placed two `sky130_fd_sc_hd__ha_1` half adders for the settle counter. The stock flow maps adders through its own techmap file, which does not see DONT_USE_CELLS, and a half adder has series pmos stacks. ADDER_MAP_FILE is now empty, and the script rejects any cell that matches the list.

The first run also removed the RTL's `buf_4` output buffers, resized one to `buf_12`, and buffered every port with `clkdlybuf4s50_1`, a delay cell that added 5 to 6 ns at ss_n40C_1v28 (setup slack 4.42 ns). The clock gate and the output buffers are now dont_touch and ports are not buffered, so the routed netlist keeps the cells that `rtl/burst_cells.sv` places.

## Limits of this check

The burst and rail benches simulate the netlist from `rtl/synth.tcl`, not the routed one. The routed netlist adds a clock tree (`clkbuf_8`, `clkbuf_1`) and a `dlygate4sd3_1` hold buffer that those benches do not contain. None of these cells has a series pmos stack (each pmos has its source on VPWR), but their stress and their load on VDDL are not simulated.

The slow library lies above the VDDL floor. The rail bench gives VDDL down to 1.205 V at ss_cold during a burst, 75 mV under the 1.28 V library, and no slower Liberty exists. The 8.2 ns of setup slack is the margin for that difference, and the burst bench at ss_cold checks the sequencer at its true rail.

STA does not cover the asynchronous `burst_en` on the clock gate's GATE pin. It reaches the gate's latch directly, so a request that changes just before a rising clock edge, as the latch closes, can leave it metastable. The synchroniser follows the gate and does not protect it.

Reading the RTL gives the case its bounds, though no simulation covers it. A runt pulse from the gate can reach only flip-flops whose input equals their output in idle (sync[1], active and drive hold 0), besides sync[0], which samples burst_en and is the synchroniser's first stage in any case. The settle count is the exception after a reset, because it rests at 0 and loads 1 at its first clock, but it loads 1 again at every edge until the request has passed the synchroniser, so a half-clocked count is overwritten before it is used.
