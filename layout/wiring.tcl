# Wiring resistance of the output stage

# Load the stepped technology, if one is named, before anything is read
if {[info exists env(WIRING_TECH)] && $env(WIRING_TECH) ne ""} {
    tech load [file normalize $env(WIRING_TECH)]
}
set gds [file normalize $env(WIRING_GDS)]
set out_dir $env(WIRING_DIR)
file mkdir $out_dir
cd $out_dir

# Flatten the drawn layout so that every finger sits on the nets of the top cell
gds read $gds
load pa_core
flatten pa_core_flat
load pa_core_flat
select top cell

# Extract, then replace the gate, ground and drain nets by resistor networks
extract style ngspice()
extract all
extresist tolerance 0
extresist simplify off
foreach net {GP GN GTP GTN VSS DP DN} {
    extresist include $net
}
extresist all

# Write the networks with their devices and capacitor plates
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o pa_core_wiring.spice
puts "wrote $out_dir/pa_core_wiring.spice"
quit -noprompt
