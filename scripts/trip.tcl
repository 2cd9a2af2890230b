source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval trip {}

# upK_mv and downK_mv are the trip points less the ideal level. Each comparator has two sides
# of hysteresis, upK_mv above the level and -downK_mv below it.
proc trip::measure {upTable downTable vdd vrefl vrefh} {
    set trips [waves::trips $upTable $downTable $vdd]
    set level [waves::levels $vrefl $vrefh]
    set figures [dict create]
    set sides {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [dict get $trips $k] up down
        set upMv [expr {1000.0 * ($up - [lindex $level $k])}]
        set downMv [expr {1000.0 * ($down - [lindex $level $k])}]
        dict set figures up${k}_mv [format %.3f $upMv]
        dict set figures down${k}_mv [format %.3f $downMv]
        lappend sides $upMv [expr {-$downMv}]
    }
    dict set figures hyst_min_mv [format %.3f [tcl::mathfunc::min {*}$sides]]
    dict set figures hyst_max_mv [format %.3f [tcl::mathfunc::max {*}$sides]]
    return $figures
}

proc trip::main {arguments} {
    lassign [waves::options $arguments 2 {vdd vrefl vrefh}] files options
    set figures [trip::measure [waves::read [lindex $files 0]] [waves::read [lindex $files 1]] \
        [waves::number $options vdd] [waves::number $options vrefl] [waves::number $options vrefh]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run trip::main $::argv
}
