# Gate wiring resistance of the output stage

set out_dir build/layout/gates
file mkdir $out_dir
cd $out_dir

# Flatten the drawn layout so that every finger sits on the gate nets of the top cell
gds read ../pa_core.gds
load pa_core
flatten pa_core_flat
load pa_core_flat
select top cell

# Extract, then replace the gate nets alone by resistor networks
extract style ngspice()
extract all
extresist tolerance 0
extresist simplify off
foreach net {GP GN GTP GTN} {
    extresist include $net
}
extresist all

# Write the networks with their fingers and capacitor plates
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o pa_core_gates.spice
puts "wrote $out_dir/pa_core_gates.spice"
quit -noprompt
