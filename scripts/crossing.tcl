source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval crossing {}

# Ideal events from VIN against the ideal levels, seen events from the outputs at VDD/2, both
# from -start on. errors is the edit distance between the two sequences of {k direction}
# (missing, extra and out-of-order toggles) plus every output that is wrong at -start.
proc crossing::measure {table vdd vrefl vrefh start} {
    set time [waves::column $table [waves::scale $table]]
    set vin [waves::column $table v(vin)]
    set half [expr {$vdd / 2.0}]
    if {$start < [lindex $time 0] || $start >= [lindex $time end]} {
        error "crossing: start $start lies outside the run"
    }

    set ideal {}
    set seen {}
    set wrongAtStart 0
    set level [waves::levels $vrefl $vrefh]
    for {set k 0} {$k < 8} {incr k} {
        set out [waves::column $table v(out$k)]
        foreach edge [waves::crossings $time $vin [lindex $level $k]] {
            if {[lindex $edge 0] > $start} {
                lappend ideal [list [lindex $edge 0] $k [lindex $edge 1]]
            }
        }
        foreach edge [waves::crossings $time $out $half] {
            if {[lindex $edge 0] > $start} {
                lappend seen [list [lindex $edge 0] $k [lindex $edge 1]]
            }
        }
        set wanted [expr {[waves::value_at $time $vin $start] > [lindex $level $k]}]
        set got [expr {[waves::value_at $time $out $start] > $half}]
        if {$wanted != $got} {
            incr wrongAtStart
        }
    }

    set idealTokens [lmap event [lsort -real -index 0 $ideal] {string cat [lindex $event 1] [lindex $event 2]}]
    set seenTokens [lmap event [lsort -real -index 0 $seen] {string cat [lindex $event 1] [lindex $event 2]}]
    return [dict create \
        errors [expr {[crossing::distance $idealTokens $seenTokens] + $wrongAtStart}] \
        ideal_crossings [llength $idealTokens] \
        toggles [llength $seenTokens] \
        wrong_at_start $wrongAtStart]
}

# Levenshtein distance between two token lists.
proc crossing::distance {first second} {
    set previous {}
    for {set j 0} {$j <= [llength $second]} {incr j} {
        lappend previous $j
    }
    set i 0
    foreach a $first {
        incr i
        set current [list $i]
        set j 0
        foreach b $second {
            incr j
            set cost [expr {$a eq $b ? 0 : 1}]
            lappend current [expr {min([lindex $previous $j] + 1, [lindex $current end] + 1, [lindex $previous [expr {$j - 1}]] + $cost)}]
        }
        set previous $current
    }
    return [lindex $previous end]
}

proc crossing::main {arguments} {
    lassign [waves::options $arguments 1 {vdd vrefl vrefh start}] files options
    set figures [crossing::measure [waves::read [lindex $files 0]] \
        [waves::number $options vdd] [waves::number $options vrefl] \
        [waves::number $options vrefh] [waves::number $options start]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run crossing::main $::argv
}
