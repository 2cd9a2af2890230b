package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach script {crossing trip delay wake power} {
    source [file join $here .. scripts $script.tcl]
}
set cases [file join $here cases]

# SYNTHETIC WAVES
# A bank with ideal comparators: output k goes high when VIN passes level k plus up, and low
# when it falls below level k less down. Tables are written to the temporary directory.
proc write_table {name names rows} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.9e $value}] " "]
    }
    close $handle
    return $path
}

proc bank_rows {times inputs up down {vdd 1.2}} {
    set levels [waves::levels 0.12 0.40]
    set state {0 0 0 0 0 0 0 0}
    set rows {}
    foreach t $times vin $inputs {
        for {set k 0} {$k < 8} {incr k} {
            if {$vin > [lindex $levels $k] + [lindex $up $k]} {
                lset state $k 1
            } elseif {$vin < [lindex $levels $k] - [lindex $down $k]} {
                lset state $k 0
            }
        }
        lappend rows [list $t $vin {*}[lmap bit $state {expr {$bit * $vdd}}]]
    }
    return $rows
}

set outputNames {v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)}

proc sine_table {name {edit {}}} {
    set times {}
    set inputs {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.25e-6}]
        lappend times $t
        lappend inputs [expr {0.26 + 0.18 * sin(2 * 3.14159265358979 * 1000.0 * $t)}]
    }
    set rows [bank_rows $times $inputs [lrepeat 8 0.010] [lrepeat 8 0.010]]
    if {$edit ne {}} {
        set rows [{*}$edit $rows]
    }
    return [write_table $name [list time v(vin) {*}$::outputNames] $rows]
}

# Holds output k at level between two times.
proc force {k level from to rows} {
    set column [expr {$k + 2}]
    set result {}
    foreach row $rows {
        if {[lindex $row 0] >= $from && [lindex $row 0] <= $to} {
            lset row $column $level
        }
        lappend result $row
    }
    return $result
}

proc invert {k rows} {
    set column [expr {$k + 2}]
    lmap row $rows {lset row $column [expr {1.2 - [lindex $row $column]}]}
}

proc sweep_tables {prefix up down {step 1e-4}} {
    set rising {}
    for {set i 0} {$i <= round(0.36 / $step)} {incr i} {
        lappend rising [expr {0.08 + $i * $step}]
    }
    set falling [lreverse $rising]
    set names [list v-sweep v(vin) {*}$::outputNames]
    set upRows [bank_rows $rising $rising $up $down]
    set downRows [bank_rows $falling $falling $up $down]
    return [list [write_table ${prefix}_up.txt $names $upRows] [write_table ${prefix}_down.txt $names $downRows]]
}

# A 1 mV/us ramp from 0.08 V to 0.44 V and back; output k follows its ideal comparator late by
# lag k microseconds.
proc ramp_table {name up down lags} {
    set times {}
    set inputs {}
    for {set i 0} {$i <= 14400} {incr i} {
        set t [expr {$i * 0.05e-6}]
        lappend times $t
        lappend inputs [expr {$t <= 360e-6 ? 0.08 + 1e3 * $t : 0.44 - 1e3 * ($t - 360e-6)}]
    }
    set ideal [bank_rows $times $inputs $up $down]
    set rows {}
    foreach row $ideal {
        set t [lindex $row 0]
        set late $row
        for {set k 0} {$k < 8} {incr k} {
            set shifted [expr {$t - 1e-6 * [lindex $lags $k]}]
            set index [expr {max(0, int(round($shifted / 0.05e-6)))}]
            lset late [expr {$k + 2}] [lindex $ideal $index [expr {$k + 2}]]
        }
        lappend rows $late
    }
    return [write_table $name [list time v(vin) {*}$::outputNames] $rows]
}

# Within 0.06 us: the sampling of the synthetic ramp is 0.05 us. A delay from a corrected trip
# point takes 0.12 us, because the correction scales the fast ramp's sampling error by 2.2.
proc near {value wanted {tolerance 0.06}} {
    expr {abs($value - $wanted) < $tolerance}
}

# READING
test read-known {a table reads into its columns} -body {
    set table [waves::read [file join $cases table_ok.txt]]
    list [dict keys $table] [waves::column $table v(b)]
} -result {{time v(a) v(b)} {1.0 1.0 0.0 0.0}}

test read-missing {a missing file fails} -body {
    waves::read [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no readable file*}

test read-garbled {a value that is no number fails} -body {
    waves::read [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*nan(ind)*no number*}

test read-short-row {a row with a value missing fails} -body {
    waves::read [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*2 values for 3 names*}

test read-no-header {a table without vector names fails} -body {
    waves::read [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test read-one-point {a single point is no run} -body {
    waves::read [file join $cases table_one_point.txt]
} -returnCodes error -match glob -result {*fewer than two*}

test column-absent {asking for an absent vector fails} -body {
    waves::column [waves::read [file join $cases table_ok.txt]] v(c)
} -returnCodes error -match glob -result {*no vector v(c)*}

test crossings-interpolated {crossings are interpolated and keep their sense} -body {
    waves::crossings {0 1 2 3} {0.0 1.0 1.0 0.0} 0.25
} -result {{0.25 rise} {2.75 fall}}

test mean-trapezoid {the mean of a ramp over a window} -body {
    waves::mean {0 1 2} {0.0 2.0 2.0} 0.5 1.5
} -result 1.75

test mean-outside {a window outside the run fails} -body {
    waves::mean {0 1 2} {0.0 2.0 2.0} 1.0 3.0
} -returnCodes error -match glob -result {*outside the run*}

# CROSSINGS
test crossing-clean {two periods of a clean bank give 32 crossings and no error} -body {
    set figures [crossing::measure [waves::read [sine_table sine_clean.txt]] 1.2 0.12 0.40 1e-9]
    list [dict get $figures errors] [dict get $figures ideal_crossings] [dict get $figures toggles]
} -result {0 32 32}

test crossing-missing-pulse {an output that misses one up and down pass counts two errors} -body {
    set table [waves::read [sine_table sine_missing.txt {force 6 0.0 0 0.5e-3}]]
    dict get [crossing::measure $table 1.2 0.12 0.40 1e-9] errors
} -result 2

test crossing-extra-glitch {a glitch on a settled output counts two errors} -body {
    set table [waves::read [sine_table sine_glitch.txt {force 1 0.0 0.1e-3 0.11e-3}]]
    dict get [crossing::measure $table 1.2 0.12 0.40 1e-9] errors
} -result 2

test crossing-out-of-order {output 3 rising just after output 4 counts two errors} -body {
    # in the second period VIN passes level 3 near 0.991 ms and level 4 near 1.027 ms
    set table [waves::read [sine_table sine_order.txt {force 3 0.0 0.98e-3 1.03e-3}]]
    dict get [crossing::measure $table 1.2 0.12 0.40 1e-9] errors
} -result 2

test crossing-inverted {an output of the wrong sense is caught} -body {
    set table [waves::read [sine_table sine_inverted.txt {invert 5}]]
    expr {[dict get [crossing::measure $table 1.2 0.12 0.40 1e-9] errors] >= 4}
} -result 1

test crossing-wrong-at-start {a stuck output is wrong at the start and misses every toggle} -body {
    set table [waves::read [sine_table sine_stuck.txt {force 0 1.2 0 1}]]
    set figures [crossing::measure $table 1.2 0.12 0.40 0.5e-4]
    list [dict get $figures wrong_at_start] [dict get $figures errors]
} -result {0 4}

test crossing-missing-output {a table without an output column fails} -body {
    crossing::measure [waves::read [file join $cases table_ok.txt]] 1.2 0.12 0.40 0
} -returnCodes error -match glob -result {*no vector*}

test crossing-usage {a missing option fails} -body {
    crossing::main [list [file join $cases table_ok.txt] -vdd 1.2]
} -returnCodes error -match glob -result {*-vrefl is required*}

# TRIP POINTS
test trip-known {trip points and hysteresis sides from known sweeps} -body {
    lassign [sweep_tables known {0.010 0.011 0.012 0.013 0.014 0.015 0.016 0.017} [lrepeat 8 0.008]] upFile downFile
    set figures [trip::measure [waves::read $upFile] [waves::read $downFile] 1.2 0.12 0.40]
    list [expr {round([dict get $figures up0_mv])}] [expr {round([dict get $figures up7_mv])}] \
        [expr {round([dict get $figures down3_mv])}] [expr {round([dict get $figures hyst_min_mv])}] \
        [expr {round([dict get $figures hyst_max_mv])}]
} -result {10 17 -8 8 17}

test trip-worst-first {the widest and narrowest sides are found when they come first} -body {
    lassign [sweep_tables first {0.016 0.010 0.010 0.010 0.010 0.010 0.010 0.010} {0.005 0.010 0.010 0.010 0.010 0.010 0.010 0.010}] upFile downFile
    set figures [trip::measure [waves::read $upFile] [waves::read $downFile] 1.2 0.12 0.40]
    list [expr {round([dict get $figures hyst_min_mv])}] [expr {round([dict get $figures hyst_max_mv])}]
} -result {5 16}

test trip-worst-last {the widest and narrowest sides are found when they come last} -body {
    lassign [sweep_tables last {0.010 0.010 0.010 0.010 0.010 0.010 0.010 0.016} {0.010 0.010 0.010 0.010 0.010 0.010 0.010 0.005}] upFile downFile
    set figures [trip::measure [waves::read $upFile] [waves::read $downFile] 1.2 0.12 0.40]
    list [expr {round([dict get $figures hyst_min_mv])}] [expr {round([dict get $figures hyst_max_mv])}]
} -result {5 16}

test trip-swapped-sweeps {sweeps given in the wrong order fail} -body {
    lassign [sweep_tables swapped [lrepeat 8 0.010] [lrepeat 8 0.010]] upFile downFile
    trip::measure [waves::read $downFile] [waves::read $upFile] 1.2 0.12 0.40
} -returnCodes error -match glob -result {*never rises*}

test trip-coarse-sweep {a flip between points 1 mV apart is not taken as a trip point} -body {
    lassign [sweep_tables coarse [lrepeat 8 0.010] [lrepeat 8 0.010] 1e-3] upFile downFile
    trip::measure [waves::read $upFile] [waves::read $downFile] 1.2 0.12 0.40
} -returnCodes error -match glob -result {*more than the resolution*}

# DELAY
# Slow sweeps trip late by lag k * 0.4^(2/3) mV, as a 0.4 mV/us ramp does through a saddle-node,
# and the 1 mV/us ramp's outputs follow late by lag k microseconds.
proc lagged_tables {prefix lags} {
    set slow [lmap lag $lags {expr {0.010 + 1e-3 * $lag * pow(0.4, 2.0 / 3.0)}}]
    lassign [sweep_tables $prefix $slow $slow 2e-5] upFile downFile
    set rampFile [ramp_table ${prefix}_ramp.txt [lrepeat 8 0.010] [lrepeat 8 0.010] $lags]
    return [list $upFile $downFile $rampFile]
}

proc lagged_delays {prefix lags} {
    lassign [lagged_tables $prefix $lags] upFile downFile rampFile
    delay::measure [waves::read $upFile] [waves::read $downFile] [waves::read $rampFile] 0.4 1.0 1.2
}

test delay-known {delays from the static trip points of a lagging bank, worst last} -body {
    set figures [lagged_delays delay_last {0.3 0.3 0.3 0.3 0.3 0.3 0.3 1.5}]
    list [near [dict get $figures delay_rise0_us] 0.3 0.12] [near [dict get $figures delay_fall7_us] 1.5 0.12] \
        [near [dict get $figures delay_max_us] 1.5 0.12] [format %.1f [dict get $figures static_rise3_mv]]
} -result {1 1 1 250.0}

test delay-worst-first {the worst delay is found when it comes first} -body {
    near [dict get [lagged_delays delay_first {1.2 0.3 0.3 0.3 0.3 0.3 0.3 0.3}] delay_max_us] 1.2 0.12
} -result 1

test delay-lag-corrected {a delay read from the slow trip point alone would be short by half} -body {
    set figures [lagged_delays delay_lag [lrepeat 8 1.0]]
    list [near [dict get $figures delay_rise4_us] 1.0 0.12] [near [dict get $figures delay_fall2_us] 1.0 0.12]
} -result {1 1}

test delay-static-both-senses {the correction moves a rising trip point down and a falling one up} -body {
    list [format %.3f [delay::static 0.2105 0.2110 0.4 1.0]] [format %.3f [delay::static 0.1895 0.1890 0.4 1.0]]
} -result {0.210 0.190}

test delay-rates-swapped {a fast ramp no faster than the slow one fails} -body {
    delay::static 0.2105 0.2110 1.0 0.4
} -returnCodes error -match glob -result {*must be faster*}

test delay-missing-edge {an output that never falls fails} -body {
    lassign [lagged_tables delay_stuck [lrepeat 8 0.3]] upFile downFile rampFile
    set table [waves::read $rampFile]
    set values [dict get $table v(out4)]
    set first [lsearch -exact -real $values 1.2]
    dict set table v(out4) [concat [lrange $values 0 [expr {$first - 1}]] [lrepeat [expr {[llength $values] - $first}] 1.2]]
    delay::measure [waves::read $upFile] [waves::read $downFile] $table 0.4 1.0 1.2
} -returnCodes error -match glob -result {*out4 has no fall edge*}

test delay-usage {a missing rate fails} -body {
    delay::main [list a.txt b.txt c.txt -vdd 1.2 -slow_rate 0.4]
} -returnCodes error -match glob -result {*-fast_rate is required*}

# WAKE
test wake-known {wake time and no toggle after READY} -body {
    set figures [wake::measure [waves::read [file join $cases wake_ready.txt]] 1.2]
    list [format %.2f [dict get $figures wake_us]] [dict get $figures toggles] [dict get $figures fault]
} -result {12.00 0 0}

test wake-toggle-after-ready {an output edge after READY is counted} -body {
    set table [waves::read [file join $cases wake_ready.txt]]
    dict set table v(out2) [lreplace [dict get $table v(out2)] end end 0.0]
    dict get [wake::measure $table 1.2] toggles
} -result 1

test wake-dead-bank {a bank that never wakes gives FAULT and no wake time} -body {
    set figures [wake::measure [waves::read [file join $cases wake_dead_bank.txt]] 1.2]
    list [dict get $figures ready] [dict get $figures fault] [dict exists $figures wake_us]
} -result {0 1 0}

# POWER
test power-ladder-cannot-cancel {reference current out of VREFH and back into VREFL still counts} -body {
    set figures [power::measure [waves::read [file join $cases power_ladder_cancel.txt]] 1.2 0.40 0.12 0 4e-5 {6e-5 1e-4}]
    list [dict get $figures pd_na] [dict get $figures pd_vrefl_na] [dict get $figures active_uw]
} -result {1100.000 -1000.000 12.2800}

test power-bad-window {a window past the run fails} -body {
    power::measure [waves::read [file join $cases power_ladder_cancel.txt]] 1.2 0.40 0.12 0 4e-5 {6e-5 2e-4}
} -returnCodes error -match glob -result {*outside the run*}

test power-worst-input-last {the worst static input is taken when its window comes last} -body {
    set figures [power::measure [waves::read [file join $cases power_two_inputs.txt]] 1.2 0.40 0.12 0 4e-5 {4.5e-5 5.5e-5 7e-5 9e-5}]
    list [dict get $figures active_window1_uw] [dict get $figures active_window2_uw] [dict get $figures active_uw] [dict get $figures pd_na]
} -result {12.2800 14.6800 14.6800 100.000}

test power-worst-input-first {the worst static input is taken when its window comes first} -body {
    dict get [power::measure [waves::read [file join $cases power_two_inputs.txt]] 1.2 0.40 0.12 0 4e-5 {7e-5 9e-5 4.5e-5 5.5e-5}] active_uw
} -result 14.6800

test power-odd-windows {an active window without its end fails} -body {
    power::measure [waves::read [file join $cases power_two_inputs.txt]] 1.2 0.40 0.12 0 4e-5 {4.5e-5 5.5e-5 7e-5}
} -returnCodes error -match glob -result {*pairs of times*}

test power-usage {a window of one time fails} -body {
    power::main [list [file join $cases power_ladder_cancel.txt] -vdd 1.2 -vrefh 0.4 -vrefl 0.12 -pd 0 -active {6e-5 1e-4}]
} -returnCodes error -match glob -result {*-pd takes two times*}

cleanupTests
