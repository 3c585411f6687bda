# Burst sequencer timing at one corner

set corner $::env(SEQUENCER_CORNER)
set reports $::env(SEQUENCER_REPORTS)

# Load the routed design at this corner alone
# The SPEF is read after the SDC, because a load set after it is not timed until it is read again.
read_liberty $::env(SEQUENCER_LIBERTY)
read_db $::env(SEQUENCER_ODB)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)

# Time recovery, removal and the clock gate too
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Write the worst path of each check
foreach {check delay} {setup max hold min} {
    set path $reports/${check}_$corner.rpt
    puts "sta: $check at $corner into $path"
    set stream [open $path w]
    puts $stream "corner $corner"
    close $stream
    report_checks -path_delay $delay -format full_clock_expanded -fields {slew cap} -digits 3 >> $path
}

# Keep the constraint check beside the paths
report_check_types -max_slew -max_capacitance -violators > $reports/electrical_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt
