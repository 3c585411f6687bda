# Burst sequencer constraints

set period 19.23
set port_share 0.2

create_clock -name clk -period $period [get_ports clk]

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay [expr {$period * $port_share}] -clock clk $inputs
set_output_delay [expr {$period * $port_share}] -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
