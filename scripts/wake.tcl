source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval wake {}

# wake_us runs from WAKE's rise to READY's first rise after it, and toggles counts output edges
# after that. Without a READY edge only ready and fault are given, so a wake row has no figure.
proc wake::measure {table vdd} {
    set time [waves::column $table [waves::scale $table]]
    set half [expr {$vdd / 2.0}]
    set wakeAt {}
    foreach edge [waves::crossings $time [waves::column $table v(wake)] $half] {
        if {[lindex $edge 1] eq "rise"} {
            set wakeAt [lindex $edge 0]
            break
        }
    }
    if {$wakeAt eq {}} {
        error "wake: WAKE never rises"
    }
    set readyAt {}
    foreach edge [waves::crossings $time [waves::column $table v(ready)] $half] {
        if {[lindex $edge 1] eq "rise" && [lindex $edge 0] > $wakeAt} {
            set readyAt [lindex $edge 0]
            break
        }
    }
    set fault [expr {[lindex [waves::column $table v(fault)] end] > $half}]
    set ready [expr {[lindex [waves::column $table v(ready)] end] > $half}]
    set figures [dict create ready $ready fault $fault]
    if {$readyAt eq {}} {
        return $figures
    }

    set toggles 0
    for {set k 0} {$k < 8} {incr k} {
        foreach edge [waves::crossings $time [waves::column $table v(out$k)] $half] {
            if {[lindex $edge 0] > $readyAt} {
                incr toggles
            }
        }
    }
    dict set figures wake_us [format %.4f [expr {1e6 * ($readyAt - $wakeAt)}]]
    dict set figures toggles $toggles
    return $figures
}

proc wake::main {arguments} {
    lassign [waves::options $arguments 1 {vdd}] files options
    set figures [wake::measure [waves::read [lindex $files 0]] [waves::number $options vdd]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run wake::main $::argv
}
