# Sequencer synthesis

Three problems came up while the burst sequencer was first taken from RTL to a transistor-level netlist. Each is fixed in `rtl/`.

## Isolation cells in the netlist

ABC mapped two OR functions onto `sky130_fd_sc_hd__lpflow_inputiso1p_1`, a cell meant for power-domain isolation, because the tt Liberty offers it as the smallest OR. The stock flow never uses the `lpflow` cells. `rtl/synth.tcl` now passes `-dont_use *lpflow*` and `-dont_use *probe*` to `dfflibmap` and `abc`, and the netlist holds ordinary `or2_0` and `or3_1` cells instead.

## ready shared a net with en_drv

`ready` is asserted with `en_drv`, so Yosys left one flip-flop driving both ports with an `assign`. A SPICE subcircuit can't give two of its ports the same node. Each output now goes through its own `sky130_fd_sc_hd__buf_4` (`burst_output_buffer` in `rtl/burst_cells.sv`), which also gives the analog enables a strong edge. `rtl/to_spice.py` refuses a netlist in which two ports share a net.

## The gated clock lost its name

After flattening, the gated clock net took the clock-gate instance's port name (`clock_gate.gated_clk`), so a testbench probing `dut.gated_clk` failed to elaborate on the gate netlist. The top-level net carries a `keep` attribute, so the netlist keeps the name `gated_clk`.
