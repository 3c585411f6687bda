# Burst sequencer synthesis

yosys -import

set build [expr {[info exists ::env(SEQUENCER_BUILD)] ? $::env(SEQUENCER_BUILD) : "build/sequencer"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Keep multi-supply and probe cells out
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# Keep out every cell with a series pmos stack
# Such stacks pump their inner node past VDDL at each edge. The flip-flops and the clock
# gate keep theirs, so the logic maps onto inverters, buffers, nand and and gates.
foreach pattern {*nor* *or* *xor* *xnor* *a2* *a3* *a4* *o2* *o3* *o4* *mux* *maj* *fa_* *ha_* *einv* *ebuf*} {
    lappend dont_use -dont_use $pattern
}

# Read the design
read_liberty -lib $liberty
read_verilog -sv rtl/burst_cells.sv rtl/burst_sequencer.sv
hierarchy -check -top burst_sequencer

# Map onto the kit
synth -top burst_sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -zero
check -assert

# Write the netlists
tee -o $build/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $build/burst_sequencer.v
write_json $build/burst_sequencer.json
