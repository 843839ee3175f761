# Routed block at one corner

foreach name {BLUME_LIB BLUME_ODB BLUME_SPEF BLUME_SDC BLUME_CORNER BLUME_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "measure.tcl: $name is not set" }
}
foreach name {BLUME_LIB BLUME_ODB BLUME_SPEF BLUME_SDC} {
    if {![file isfile $::env($name)]} { error "measure.tcl: $name names no file: $::env($name)" }
}

# Load the layout with this corner's Liberty alone
read_liberty $::env(BLUME_LIB)
read_db $::env(BLUME_ODB)

# Read the constraints as after the tree, then the parasitics; a load set after the SPEF would
# be timed wrongly until it is read again
set ::clock_tree_built 1
source $::env(BLUME_SDC)
read_spef $::env(BLUME_SPEF)

# Count the cells and measure the core
set block [ord::get_db_block]
set cells 0
set fill 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_SPACER"} { incr fill } else { incr cells }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set width [expr {double([$core dx]) / $dbu}]
set height [expr {double([$core dy]) / $dbu}]

# List the electrical violators first: in this OpenROAD the fanout count alone crashes on a
# freshly read layout, and a report of the checks sets it up
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(BLUME_REPORT).electrical

# Write the figures, then the end marker
set report [open $::env(BLUME_REPORT) w]
puts $report "corner $::env(BLUME_CORNER)"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
puts $report "cells $cells"
puts $report "fill_cells $fill"
puts $report "core_width_um [format %.3f $width]"
puts $report "core_height_um [format %.3f $height]"
puts $report "end"
close $report

# Keep the worst paths beside the figures
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(BLUME_REPORT).setup
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(BLUME_REPORT).hold
