# Kit cells placed by the RTL

set kept [get_cells {clock_gate.cell *_buffer.cell}]
puts "pre_floorplan: keeping [llength $kept] cells of rtl/burst_cells.sv"
if {[llength $kept] != 6} {
    error "expected the clock gate and five output buffers, found [llength $kept] cells"
}
set_dont_touch $kept
