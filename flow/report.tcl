# INPUTS
foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "error: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
foreach path [list $::env(FLOW_LIBERTY) $::env(FLOW_SDC) $results/6_final.odb $results/6_final.spef] {
    if {![file readable $path]} {
        puts stderr "error: no readable $path"
        exit 1
    }
}

# DESIGN AT ONE CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# CHECKS
check_setup -verbose
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set antennas [check_antennas]
set routed [design_is_routed]

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# CELLS AND POWER
# Cells are the placed instances of class CORE, so fill, decap and antenna cells are left out.
# Power takes every input toggling on one cycle in ten, far more often than an ECG moves the
# code, with the clock at 1 MHz.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} {
        incr cells
    }
}
set_power_activity -input -activity 0.1 -duty 0.5
report_power
set power [lindex [sta::design_power [sta::cmd_scene]] 3]

# REPORT
# Written under a temporary name and moved, so an interrupted run leaves no report.
set handle [open $::env(FLOW_REPORT).part w]
puts $handle "corner $::env(FLOW_CORNER)"
puts $handle "liberty [file tail $::env(FLOW_LIBERTY)]"
puts $handle "routed $routed"
puts $handle [format "setup_slack_ns %.4f" $setup]
puts $handle [format "hold_slack_ns %.4f" $hold]
puts $handle "antenna_violations $antennas"
puts $handle "cells $cells"
puts $handle [format "power_uw %.4f" [expr {$power * 1e6}]]
close $handle
file rename -force $::env(FLOW_REPORT).part $::env(FLOW_REPORT)
