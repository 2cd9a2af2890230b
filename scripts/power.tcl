source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval power {}

# Columns i(vdd), i(vrefh) and i(vrefl) are ngspice branch currents, positive into the source's
# plus node, so a source delivers minus that. pd_na adds what each source delivers on average
# and counts a source that absorbs current as zero, so current that leaves VREFH and returns
# into VREFL can never cancel. active_uw is the power delivered by the three sources.
proc power::measure {table vdd vrefh vrefl pdFrom pdTo activeFrom activeTo} {
    set time [waves::column $table [waves::scale $table]]
    set figures [dict create]
    set pd 0.0
    set active 0.0
    foreach source {vdd vrefh vrefl} volts [list $vdd $vrefh $vrefl] {
        set delivered [lmap value [waves::column $table i($source)] {expr {-$value}}]
        set pdMean [waves::mean $time $delivered $pdFrom $pdTo]
        set activeMean [waves::mean $time $delivered $activeFrom $activeTo]
        set pd [expr {$pd + max(0.0, $pdMean)}]
        set active [expr {$active + $volts * $activeMean}]
        dict set figures pd_${source}_na [format %.3f [expr {1e9 * $pdMean}]]
    }
    dict set figures pd_na [format %.3f [expr {1e9 * $pd}]]
    dict set figures active_uw [format %.4f [expr {1e6 * $active}]]
    return $figures
}

proc power::main {arguments} {
    lassign [waves::options $arguments 1 {vdd vrefh vrefl pd active}] files options
    set windows {}
    foreach name {pd active} {
        set window [dict get $options $name]
        if {[llength $window] != 2 || ![string is double -strict [lindex $window 0]] || ![string is double -strict [lindex $window 1]]} {
            error "usage: -$name takes two times, not '$window'"
        }
        lappend windows {*}$window
    }
    set figures [power::measure [waves::read [lindex $files 0]] [waves::number $options vdd] \
        [waves::number $options vrefh] [waves::number $options vrefl] {*}$windows]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run power::main $::argv
}
