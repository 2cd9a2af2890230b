source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval events {}

# READING
# Both files hold whitespace-separated columns, with # comment lines and blank lines skipped.
proc events::lines {path what} {
    if {![file readable $path]} {
        error "events: no readable $what file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend found $number [regexp -all -inline {\S+} $line]
    }
    return $found
}

# The input as {times values}, in seconds and volts.
proc events::read_input {path} {
    set times {}
    set values {}
    foreach {number fields} [events::lines $path input] {
        lassign $fields t v
        if {[llength $fields] != 2 || ![string is double -strict $t] || ![string is double -strict $v]} {
            error "events: $path line $number is not 'time_s vin_v'"
        }
        if {[llength $times] && $t <= [lindex $times end]} {
            error "events: $path line $number goes back in time to $t s"
        }
        lappend times $t
        lappend values $v
    }
    if {[llength $times] < 2} {
        error "events: $path holds fewer than two samples"
    }
    return [list $times $values]
}

# The event log as a list of {time k edge}.
proc events::read_log {path} {
    set log {}
    set last {}
    foreach {number fields} [events::lines $path event] {
        lassign $fields t k edge
        if {[llength $fields] != 3 || ![string is double -strict $t] || ![string is integer -strict $k]} {
            error "events: $path line $number is not 'time_s k edge'"
        }
        if {$edge ni {rise fall}} {
            error "events: $path line $number has edge '$edge', neither rise nor fall"
        }
        if {$k < 0 || $k > 7} {
            error "events: $path line $number names comparator $k, outside 0 to 7"
        }
        if {$last ne {} && $t < $last} {
            error "events: $path line $number goes back in time to $t s"
        }
        set last $t
        lappend log [list $t $k $edge]
    }
    if {![llength $log]} {
        error "events: $path holds no events"
    }
    return $log
}

# CHECKS
# Every event must lie inside the record, and each comparator's edges must alternate. VIN
# must also be on the new side of the level at the edge. Each hysteresis side is about 10 mV
# and the comparators' delays are microseconds, so a legitimate edge finds VIN well past its
# level, and an edge more than 1 mV on the wrong side is a swapped or misplaced event. VIN
# between samples is taken on a straight line, so the testbench must drive it the same way.
# A held sample can be 10 mV off on an R wave.
proc events::check {log times values levels} {
    set first [lindex $times 0]
    set end [lindex $times end]
    set previous [dict create]
    set index 0
    foreach event $log {
        lassign $event t k edge
        if {$t < $first || $t > $end} {
            error "events: the $edge of comparator $k at $t s lies outside the record ($first to $end s)"
        }
        if {[dict exists $previous $k] && [dict get $previous $k] eq $edge} {
            error "events: comparator $k has two edges '$edge' in a row, the second at $t s"
        }
        dict set previous $k $edge
        while {[lindex $times $index+1] < $t} {
            incr index
        }
        set fromTime [lindex $times $index]
        set fromValue [lindex $values $index]
        set vin [expr {$fromValue + ([lindex $values $index+1] - $fromValue) * ($t - $fromTime) / ([lindex $times $index+1] - $fromTime)}]
        set past [expr {($edge eq "rise" ? 1 : -1) * ($vin - [lindex $levels $k])}]
        if {$past < -1e-3} {
            error "events: the $edge of comparator $k at $t s finds VIN at [format %.4f $vin] V, on the wrong side of level $k"
        }
    }
}

# BEATS
# An R peak is a local maximum above the threshold, half way from the record's median (near
# the baseline) to its highest sample. Peaks are taken highest first, and a peak within
# 0.25 s of one already taken is dropped, which allows up to 240 beats per minute.
proc events::beats {times values {spacing 0.25}} {
    set sorted [lsort -real $values]
    set median [lindex $sorted [expr {[llength $sorted] / 2}]]
    set threshold [expr {0.5 * ($median + [lindex $sorted end])}]

    set candidates {}
    for {set i 1} {$i < [llength $values] - 1} {incr i} {
        set v [lindex $values $i]
        if {$v > $threshold && $v > [lindex $values $i-1] && $v >= [lindex $values $i+1]} {
            lappend candidates [list [lindex $times $i] $v]
        }
    }

    set peaks {}
    foreach candidate [lsort -real -decreasing -index 1 $candidates] {
        set t [lindex $candidate 0]
        set near 0
        foreach peak $peaks {
            if {abs($peak - $t) < $spacing} {
                set near 1
                break
            }
        }
        if {!$near} {
            lappend peaks $t
        }
    }
    return [lsort -real $peaks]
}

# REBUILD
# Each event places VIN on level k at its time. The rebuilt signal runs straight between
# consecutive events and is held flat before the first and after the last. Events at the same
# time leave a step, and the later one in the log holds from there on.
proc events::rebuild {log levels times} {
    set points [lmap event $log {list [lindex $event 0] [lindex $levels [lindex $event 1]]}]
    set rebuilt {}
    set index 0
    set last [expr {[llength $points] - 1}]
    foreach t $times {
        while {$index < $last && [lindex $points $index+1 0] <= $t} {
            incr index
        }
        lassign [lindex $points $index] fromTime fromLevel
        if {$t < $fromTime || $index == $last} {
            lappend rebuilt $fromLevel
            continue
        }
        lassign [lindex $points $index+1] toTime toLevel
        lappend rebuilt [expr {$fromLevel + ($toLevel - $fromLevel) * ($t - $fromTime) / ($toTime - $fromTime)}]
    }
    return $rebuilt
}

# FIGURES
proc events::measure {times values log vrefl vrefh} {
    set levels [waves::levels $vrefl $vrefh]
    events::check $log $times $values $levels
    set beats [llength [events::beats $times $values]]
    if {$beats == 0} {
        error "events: no heartbeat found in the input"
    }
    set duration [expr {[lindex $times end] - [lindex $times 0]}]

    set squares 0.0
    set worst 0.0
    foreach v $values r [events::rebuild $log $levels $times] {
        set error [expr {abs($r - $v)}]
        set squares [expr {$squares + $error * $error}]
        set worst [expr {max($worst, $error)}]
    }
    set count [llength $log]
    dict create \
        events $count \
        events_per_s [format %.3f [expr {$count / $duration}]] \
        beats $beats \
        events_per_beat [format %.3f [expr {double($count) / $beats}]] \
        rebuild_rms_mv [format %.3f [expr {1e3 * sqrt($squares / [llength $values])}]] \
        rebuild_max_mv [format %.3f [expr {1e3 * $worst}]]
}

proc events::main {arguments} {
    lassign [waves::options $arguments 2 {vrefl vrefh}] files options
    lassign [events::read_input [lindex $files 0]] times values
    set log [events::read_log [lindex $files 1]]
    set figures [events::measure $times $values $log \
        [waves::number $options vrefl] [waves::number $options vrefh]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run events::main $::argv
}
