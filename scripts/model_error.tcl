source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval model_error {}

# Reads the "name = value" lines of scripts/trip.tcl and returns the sixteen trip points.
proc model_error::figures {path} {
    if {![file readable $path]} {
        error "model_error: no readable file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "model_error: $path holds '$line', which is no figure"
        }
        dict set figures $name $value
    }
    set points [dict create]
    for {set k 0} {$k < 8} {incr k} {
        foreach name [list up${k}_mv down${k}_mv] {
            if {![dict exists $figures $name]} {
                error "model_error: $path has no $name"
            }
            dict set points $name [dict get $figures $name]
        }
    }
    return $points
}

# The largest distance of a modelled trip point from the transistor one, in mV.
proc model_error::largest {model macro} {
    set largest -1.0
    dict for {name value} $macro {
        set distance [expr {abs([dict get $model $name] - $value)}]
        if {$distance > $largest} {
            set largest $distance
        }
    }
    return $largest
}

proc model_error::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/model_error.tcl MODEL_TRIPS MACRO_TRIPS"
    }
    lassign $arguments model macro
    set largest [model_error::largest [model_error::figures $model] [model_error::figures $macro]]
    puts [format "error_mv = %.3f" $largest]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run model_error::main $::argv
}
