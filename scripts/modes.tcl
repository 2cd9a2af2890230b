source [file join [file dirname [file normalize [info script]]] events.tcl]

namespace eval modes {}

# READING
# A token log opens with 'time start L', the level when the record starts, and then holds one
# line 'time up L' or 'time dn L' for each move, L being the new level. Every move is one level.
proc modes::read {path} {
    set start {}
    set moves {}
    set level {}
    set last {}
    foreach {number fields} [events::lines $path token] {
        lassign $fields t word value
        if {[llength $fields] != 3 || ![string is double -strict $t] || ![string is integer -strict $value]} {
            error "modes: $path line $number is not 'time_s word level'"
        }
        if {$value < 0 || $value > 8} {
            error "modes: $path line $number names level $value, outside 0 to 8"
        }
        if {$last ne {} && $t < $last} {
            error "modes: $path line $number goes back in time to $t s"
        }
        set last $t
        if {$word eq "start"} {
            if {$start ne {}} {
                error "modes: $path line $number starts the log a second time"
            }
            set start $value
            set level $value
            continue
        }
        if {$start eq {}} {
            error "modes: $path line $number comes before the start line"
        }
        if {$word ni {up dn}} {
            error "modes: $path line $number has '$word', neither up nor dn"
        }
        set wanted [expr {$word eq "up" ? $level + 1 : $level - 1}]
        if {$value != $wanted} {
            error "modes: $path line $number moves $word from level $level to $value"
        }
        set level $value
        lappend moves [list $t $word $value]
    }
    if {$start eq {}} {
        error "modes: $path holds no start line"
    }
    return [dict create start $start moves $moves]
}

# A move up to L is comparator L - 1 rising, and a move down to L is comparator L falling.
proc modes::events {log} {
    lmap move [dict get $log moves] {
        lassign $move t word level
        if {$word eq "up"} {
            list $t [expr {$level - 1}] rise
        } else {
            list $t $level fall
        }
    }
}

# SUMMARY
# The testbench's 'name = value' lines for one mode.
proc modes::summary {path} {
    set figures [dict create]
    foreach {number fields} [events::lines $path summary] {
        if {[llength $fields] != 3 || [lindex $fields 1] ne "="} {
            error "modes: $path line $number is not 'name = value'"
        }
        dict set figures [lindex $fields 0] [lindex $fields 2]
    }
    foreach name {mode corner duration_s tokens awake_power_uw slices_on_mean} {
        if {![dict exists $figures $name]} {
            error "modes: $path has no $name"
        }
    }
    foreach name {duration_s tokens awake_power_uw slices_on_mean} {
        if {![string is double -strict [dict get $figures $name]]} {
            error "modes: $path gives $name as '[dict get $figures $name]', which is no number"
        }
    }
    return $figures
}

# COMPARISON
# Two token logs are equal when they start at the same level and make the same moves in the
# same order. offset_max_us is the largest time between matching moves.
proc modes::compare {first second} {
    set a [dict get $first moves]
    set b [dict get $second moves]
    set difference {}
    if {[dict get $first start] != [dict get $second start]} {
        set difference "the logs start at levels [dict get $first start] and [dict get $second start]"
    }
    set offset 0.0
    set count [expr {min([llength $a], [llength $b])}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $a $i] timeA wordA levelA
        lassign [lindex $b $i] timeB wordB levelB
        if {$difference eq {} && ($wordA ne $wordB || $levelA != $levelB)} {
            set difference "move [expr {$i + 1}] is '$wordA $levelA' at $timeA s against '$wordB $levelB' at $timeB s"
        }
        set offset [expr {max($offset, abs($timeA - $timeB))}]
    }
    if {$difference eq {} && [llength $a] != [llength $b]} {
        set difference "the logs hold [llength $a] and [llength $b] moves"
    }
    dict create equal [expr {$difference eq {}}] difference $difference \
        offset_max_us [format %.3f [expr {1e6 * $offset}]]
}

# FIGURES
proc modes::measure {times values log vrefl vrefh} {
    set figures [events::measure $times $values [modes::events $log] $vrefl $vrefh]
    dict set figures tokens [dict get $figures events]
    dict set figures tokens_per_s [dict get $figures events_per_s]
    dict remove $figures events events_per_s events_per_beat
}

proc modes::main {arguments} {
    lassign [waves::options $arguments 1 {full track full_summary track_summary vrefl vrefh}] files options
    lassign [events::read_input [lindex $files 0]] times values
    set vrefl [waves::number $options vrefl]
    set vrefh [waves::number $options vrefh]
    set logs [dict create]
    foreach mode {full track} {
        set log [modes::read [dict get $options $mode]]
        set summary [modes::summary [dict get $options ${mode}_summary]]
        if {[dict get $summary mode] ne $mode} {
            error "modes: the $mode summary is of mode [dict get $summary mode]"
        }
        if {[dict get $summary tokens] != [llength [dict get $log moves]]} {
            error "modes: the $mode summary counts [dict get $summary tokens] tokens and its log holds [llength [dict get $log moves]]"
        }
        set figures [modes::measure $times $values $log $vrefl $vrefh]
        foreach name {tokens tokens_per_s beats rebuild_rms_mv rebuild_max_mv} {
            puts "${mode}_$name = [dict get $figures $name]"
        }
        foreach name {awake_power_uw slices_on_mean} {
            puts "${mode}_$name = [dict get $summary $name]"
        }
        dict set logs $mode $log
    }
    set same [modes::compare [dict get $logs full] [dict get $logs track]]
    puts "tokens_equal = [dict get $same equal]"
    puts "token_offset_max_us = [dict get $same offset_max_us]"
    if {![dict get $same equal]} {
        error "modes: the two modes' token logs differ: [dict get $same difference]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run modes::main $::argv
}
