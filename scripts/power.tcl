source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval power {}

# Columns i(vdd), i(vrefh) and i(vrefl) are ngspice branch currents, positive into the source's
# plus node, so a source delivers minus that. pd_na adds what each source delivers on average
# and counts a source that absorbs current as zero, so current that leaves VREFH and returns
# into VREFL can never cancel. Each active window holds one static input, and active_uw is the
# worst of them, as power delivered by the three sources.
proc power::measure {table vdd vrefh vrefl pdFrom pdTo activeWindows} {
    if {[llength $activeWindows] == 0 || [llength $activeWindows] % 2} {
        error "power: active windows come as pairs of times, not '$activeWindows'"
    }
    set time [waves::column $table [waves::scale $table]]
    set figures [dict create]
    set pd 0.0
    set delivered [dict create]
    foreach source {vdd vrefh vrefl} {
        dict set delivered $source [lmap value [waves::column $table i($source)] {expr {-$value}}]
        set pdMean [waves::mean $time [dict get $delivered $source] $pdFrom $pdTo]
        set pd [expr {$pd + max(0.0, $pdMean)}]
        dict set figures pd_${source}_na [format %.3f [expr {1e9 * $pdMean}]]
    }
    dict set figures pd_na [format %.3f [expr {1e9 * $pd}]]

    set worst {}
    set window 0
    foreach {from to} $activeWindows {
        incr window
        set active 0.0
        foreach source {vdd vrefh vrefl} volts [list $vdd $vrefh $vrefl] {
            set active [expr {$active + $volts * [waves::mean $time [dict get $delivered $source] $from $to]}]
        }
        dict set figures active_window${window}_uw [format %.4f [expr {1e6 * $active}]]
        if {$worst eq {} || $active > $worst} {
            set worst $active
        }
    }
    dict set figures active_uw [format %.4f [expr {1e6 * $worst}]]
    return $figures
}

proc power::main {arguments} {
    lassign [waves::options $arguments 1 {vdd vrefh vrefl pd active}] files options
    foreach name {pd active} {
        set times [dict get $options $name]
        foreach value $times {
            if {![string is double -strict $value]} {
                error "usage: -$name takes times, not '$times'"
            }
        }
    }
    set pdWindow [dict get $options pd]
    if {[llength $pdWindow] != 2} {
        error "usage: -pd takes two times, not '$pdWindow'"
    }
    set figures [power::measure [waves::read [lindex $files 0]] [waves::number $options vdd] \
        [waves::number $options vrefh] [waves::number $options vrefl] {*}$pdWindow [dict get $options active]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run power::main $::argv
}
