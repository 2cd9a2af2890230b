package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach script {params model_error logic model} {
    source [file join $here .. scripts $script.tcl]
}

proc write_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc write_rows {name names rows} {
    set text "[join $names " "]\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.12e $value}] " "] "\n"
    }
    return [write_file $name $text]
}

# TRIP FIGURES
proc trip_text {shift {skip {}}} {
    set lines {}
    for {set k 0} {$k < 8} {incr k} {
        foreach side {up down} sign {1 -1} {
            set name ${side}${k}_mv
            if {$name eq $skip} {
                continue
            }
            set value [expr {$sign * (13.0 + 0.1 * $k)}]
            if {[dict exists $shift $name]} {
                set value [expr {$value + [dict get $shift $name]}]
            }
            lappend lines "$name = [format %.3f $value]"
        }
    }
    lappend lines "hyst_min_mv = 13.000"
    return "[join $lines \n]\n"
}

test model-error-known "the largest distance, whatever its sign" -body {
    set model [write_file model.figures [trip_text {up3_mv 0.7 down5_mv -1.2}]]
    set macro [write_file macro.figures [trip_text {}]]
    format %.3f [model_error::largest [model_error::figures $model] [model_error::figures $macro]]
} -result 1.200

test model-error-both-orders "the same worst in either order of the two points" -body {
    set first [write_file first.figures [trip_text {up0_mv 2.5 down7_mv 0.4}]]
    set second [write_file second.figures [trip_text {up0_mv 0.4 down7_mv 2.5}]]
    set macro [write_file macro.figures [trip_text {}]]
    list [format %.3f [model_error::largest [model_error::figures $first] [model_error::figures $macro]]] \
        [format %.3f [model_error::largest [model_error::figures $second] [model_error::figures $macro]]]
} -result {2.500 2.500}

test model-error-missing-point "a missing trip point fails" -body {
    model_error::figures [write_file short.figures [trip_text {} down6_mv]]
} -returnCodes error -match glob -result "*has no down6_mv"

test model-error-garbled "a line that is no figure fails" -body {
    model_error::figures [write_file garbled.figures "[trip_text {}]up9_mv = n/a\n"]
} -returnCodes error -match glob -result "*which is no figure"

test model-error-no-file "a missing file fails" -body {
    model_error::figures [file join [temporaryDirectory] absent.figures]
} -returnCodes error -match glob -result "*no readable file*"

# MODEL PARAMETER FILE
# The model is built once with the trip bench's testbench, which reads its parameter file at
# time zero. A set of 56 lines with made-up values is edited one line at a time.
set modelBuild [file join [temporaryDirectory] model_params.vvp]
exec iverilog -g2012 -Wall -o $modelBuild [file join $here .. model prazo.sv] [file join $here .. tb prazo_trip_tb.sv] 2>@1

proc param_lines {} {
    set lines {"corner           tt" "vdd              1.2" "temp             27"}
    foreach name {tap_error side_up side_down delay_up delay_down settle_comp} value {0.003 0.0105 0.0105 7.6e-07 7.6e-07 2.3e-07} {
        for {set k 0} {$k < 8} {incr k} {
            lappend lines [format "%-16s %d %s" $name $k $value]
        }
    }
    foreach name {settle_bias settle_ladder current_reference current_ladder current_bias current_slices current_outputs} \
        value {1.8e-06 1.1e-07 6.3e-07 1.0e-06 1.26e-06 1.3e-05 3.3e-10} {
        lappend lines [format "%-16s %s" $name $value]
    }
    return $lines
}

# Runs the model on the lines given and returns its first line of output, or the fatal message.
proc read_params {name lines} {
    global modelBuild
    set path [write_file $name "# test set\n[join $lines \n]\n"]
    set folder [temporaryDirectory]
    set status [catch {exec vvp -n $modelBuild +prazo_params=$path +up=[file join $folder $name.up] \
        +down=[file join $folder $name.down]} output]
    if {$status} {
        regexp -line {FATAL: .*} $output output
    }
    return [string map [list $path FILE] [lindex [split $output \n] 0]]
}

proc replace_line {lines pattern replacement} {
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "no line matches $pattern"
    }
    if {$replacement eq {}} {
        return [lreplace $lines $index $index]
    }
    lreplace $lines $index $index $replacement
}

test model-params-known "a whole set is read" -body {
    read_params whole.txt [param_lines]
} -result "prazo: parameters of corner tt from FILE"

test model-params-committed "each committed set is read" -body {
    lmap corner {tt slow_cold fast_hot} {
        read_params committed_$corner.txt [split [string trim [decks::slurp [file join $here .. model params $corner.txt]]] \n]
    }
} -result [lmap corner {tt slow_cold fast_hot} {string cat "prazo: parameters of corner $corner from FILE"}]

test model-params-committed-lowbias "each committed set at I_B/4 is read" -body {
    lmap corner {tt slow_cold fast_hot} {
        read_params lowbias_$corner.txt [split [string trim [decks::slurp [file join $here .. model params lowbias $corner.txt]]] \n]
    }
} -result [lmap corner {tt slow_cold fast_hot} {string cat "prazo: parameters of corner $corner from FILE"}]

# The model bench drives the bench current into the model, which warns when it lies outside
# half to twice the set's current_reference (6.3e-07 A in the made-up set).
proc model_trips {name ibias} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set path [write_file $name.txt "# test set\n[join [param_lines] \n]\n"]
    model::icarus [file join $::here ..] $folder $path 1.2 0.12 0.40 $ibias
}

# Slice 0 trips 10.5 mV above a tap that lies 0.003 LSB (0.12 mV) high, plus its lag on the
# 0.4 mV/us ramp, 0.76 us (1 / 0.4)^(1/3) or 0.41 mV: 11.03 mV.
test model-trips-current "at the set's own I_B the model trips where its set says" -body {
    set figures [model_error::figures [model_trips trips_current 0.625e-6]]
    format %.2f [dict get $figures up0_mv]
} -result 11.03

test model-trips-other-current "an I_B outside the set's range fails the model bench" -body {
    model_trips trips_low 0.156e-6
} -returnCodes error -match glob -result "*warns 'WARNING: *IBIAS 1.56e-07 A lies outside half to twice*"

test model-params-missing "a set short of one slice's settling time fails" -body {
    read_params missing.txt [replace_line [param_lines] "settle_comp      5 *" {}]
} -match glob -result "FATAL: *FILE holds 55 of the 56 parameters"

test model-params-twice "a line given twice in place of another fails" -body {
    read_params twice.txt [replace_line [param_lines] "side_up          6 *" "side_up          5 0.0105"]
} -match glob -result "FATAL: *'side_up 5' is given twice"

test model-params-one-settle "the former single settle_comp line fails" -body {
    read_params single.txt [replace_line [param_lines] "settle_comp      0 *" "settle_comp      2.3e-07"]
} -match glob -result "FATAL: *cannot read 'settle_comp      2.3e-07*"

test model-params-garbled "a value that is no number fails" -body {
    read_params garbled.txt [replace_line [param_lines] "delay_up         3 *" "delay_up         3 n/a"]
} -match glob -result "FATAL: *cannot read 'delay_up         3 n/a*"

test model-params-trailing "a line with a word after its value fails" -body {
    read_params trailing.txt [replace_line [param_lines] "current_slices *" "current_slices   1.3e-05 A"]
} -match glob -result "FATAL: *cannot read 'current_slices   1.3e-05 A*"

test model-params-ninth "a ninth comparator fails" -body {
    read_params ninth.txt [replace_line [param_lines] "tap_error        7 *" "tap_error        8 0.0"]
} -match glob -result "FATAL: *cannot read 'tap_error        8 0.0*"

test model-params-unknown "an unknown name fails" -body {
    read_params unknown.txt [replace_line [param_lines] "current_outputs *" "current_output   3.3e-10"]
} -match glob -result "FATAL: *unknown parameter 'current_output'"

test model-params-zero-settle "a settling time of zero fails" -body {
    read_params zero.txt [replace_line [param_lines] "settle_comp      7 *" "settle_comp      7 0.0"]
} -match glob -result "FATAL: *comparator 7 has a side, delay or settling time that is not positive"

# LADDER
# Taps with known errors that settle 0.1 us after the enable at 1 us.
proc ladder_rows {errors {settle 1.1e-6}} {
    set rows {}
    foreach t {0 0.5e-6 1e-6 1.05e-6 1.1e-6 2e-6 4e-6} {
        set row [list $t 0.3999 0.1201]
        for {set k 0} {$k < 7} {incr k} {
            set final [expr {0.1201 + ($k + [lindex $errors $k]) * (0.3999 - 0.1201) / 7.0}]
            lappend row [expr {$t < $settle ? 0.3999 : $final}]
        }
        lappend row -1.0e-6
        lappend rows $row
    }
    return $rows
}
set ladderNames {time v(vrefh) v(vrefl) v(xbank.t0) v(xbank.t1) v(xbank.t2) v(xbank.t3) v(xbank.t4) v(xbank.t5) v(xbank.t6) i(vrefh)}

test params-ladder-known "tap errors in LSB, settling and ladder current" -body {
    set figures [params::ladder [waves::read [write_rows ladder.txt $ladderNames [ladder_rows {0.005 0 0 -0.002 0 0 0.001}]]]]
    lmap name {tap_error.0 tap_error.3 tap_error.6 tap_error.7 settle_ladder current_ladder} {
        format %.4g [dict get $figures $name]
    }
} -result {0.005 -0.002 0.001 0 1e-07 1e-06}

test params-ladder-never-settles "taps still moving at the end fail" -body {
    params::ladder [waves::read [write_rows ladder.txt $ladderNames [ladder_rows {0 0 0 0 0 0 0} 4e-6]]]
} -returnCodes error -match glob -result "*never settle*"

test params-ladder-missing-tap "a missing tap fails" -body {
    set rows [lmap row [ladder_rows {0 0 0 0 0 0 0}] {lreplace $row 9 9}]
    params::ladder [waves::read [write_rows ladder.txt [lreplace $ladderNames 9 9] $rows]]
} -returnCodes error -match glob -result "*no vector v(xbank.t6)*"

# BIAS AND WAKE-UP
# The bias lines settle 0.5 us after EN_BIAS at 2 us. Each output is away from its power-down
# level while it is on and resolved away, and back 5 ns after its enable falls: with all eight
# on from 7 us, output k flips 0.1 (k + 1) us in; alone from 13 + 1.5k us, 0.02 (k + 1) us in. From 27 us, all eight on pulse away
# from 10 ns to 0.3 us and end at their power-down levels; alone they never leave them. So
# settle_comp is 0.3 us up to slice 2 and 0.1 (k + 1) us above it. 'stuck' holds one output
# at its power-down level throughout, 'away' keeps one away for the whole of the last phase.
proc bias_rows {{fault {}} {end 45e-6}} {
    lassign $fault kind faulty
    set spans {}
    for {set k 0} {$k < 8} {incr k} {
        set own {}
        if {!($kind eq "stuck" && $k == $faulty)} {
            lappend own [list [expr {7e-6 + 0.1e-6 * ($k + 1)}] 11.005e-6]
            set join [expr {13e-6 + 1.5e-6 * $k}]
            lappend own [list [expr {$join + 0.02e-6 * ($k + 1)}] [expr {$join + 1.005e-6}]]
            lappend own [list 27.01e-6 [expr {$kind eq "away" && $k == $faulty ? 31e-6 : 27.3e-6}]]
        }
        lappend spans $own
    }
    set times {0 2e-6 2.25e-6 2.5e-6 5e-6 6.9e-6 7e-6}
    foreach own $spans {
        foreach span $own {
            foreach at $span {
                lappend times [expr {$at - 1e-9}] [expr {$at + 1e-9}]
            }
        }
    }
    for {set t 0.0} {$t < $end} {set t [expr {$t + 1e-6}]} {
        lappend times $t
    }
    lappend times $end
    set rows {}
    foreach t [lsort -real -unique $times] {
        if {$t > $end} {
            continue
        }
        set line [expr {$t < 2e-6 ? 1.2 : ($t < 2.5e-6 ? 0.9 : 0.7)}]
        set row [list $t $line $line [expr {1.2 - $line}]]
        for {set k 0} {$k < 8} {incr k} {
            set away 0
            foreach span [lindex $spans $k] {
                if {$t > [lindex $span 0] && $t < [lindex $span 1]} {
                    set away 1
                }
            }
            lappend row [expr {1.2 * ($k == 7 ? !$away : $away)}]
        }
        lappend rows $row
    }
    return $rows
}
set biasNames {time v(vbp) v(vsp) v(vsn) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)}

test params-bias-known "bias settling and the slowest wake-up of each slice" -body {
    set figures [params::bias [waves::read [write_rows bias.txt $biasNames [bias_rows]]] 1.2]
    lmap name {settle_bias settle_comp.0 settle_comp.2 settle_comp.3 settle_comp.7 settle_all_away.5 settle_alone_away.4
        settle_all_toward.1 settle_alone_toward.6} {
        format %.3g [dict get $figures $name]
    }
} -result {5e-07 3e-07 3e-07 4e-07 8e-07 6e-07 1e-07 3e-07 0}

test params-bias-stuck-output "an output that keeps the power-down level fails" -body {
    params::bias [waves::read [write_rows bias.txt $biasNames [bias_rows {stuck 3}]]] 1.2
} -returnCodes error -match glob -result "*out3 does not reach its away level after its enable at 7e-06 s"

test params-bias-wrong-side "an output that stays away with its input on the power-down side fails" -body {
    params::bias [waves::read [write_rows bias.txt $biasNames [bias_rows {away 5}]]] 1.2
} -returnCodes error -match glob -result "*out5 does not reach its toward level after its enable at 2.7e-05 s"

test params-bias-short "a bias run that ends before the last slice has been on alone fails" -body {
    params::bias [waves::read [write_rows bias.txt $biasNames [bias_rows {} 40e-6]]] 1.2
} -returnCodes error -match glob -result "*before slice 7 has been on alone"

# SLICES
# Ideal slices: static trip points at the level plus up and less down, and a lag of
# c r^(2/3) volts at ramp rate r, so the delay at 1 mV/us is c (1e3)^(2/3) / 1e3. The slices'
# supply current doubles for the static window at the end, from 235 us on.
proc slice_rows {up down c {swap 0} {end 250e-6}} {
    set levels [waves::levels 0.12 0.40]
    set w 0.015
    set corners {0 -1 5e-6 -1 80e-6 1 85e-6 1 160e-6 -1 165e-6 -1 195e-6 1 200e-6 1 230e-6 -1 250e-6 -1}
    set rows {}
    set state {0 0 0 0 0 0 0 0}
    for {set step 0} {$step <= round($end / 0.05e-6)} {incr step} {
        set t [expr {$step * 0.05e-6}]
        set offset -1.0
        for {set i 0} {$i + 2 < [llength $corners]} {incr i 2} {
            lassign [lrange $corners $i [expr {$i + 3}]] t0 v0 t1 v1
            if {$t >= $t0 && $t <= $t1} {
                set offset [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        set rate [expr {$t < 165e-6 ? 0.4e3 : 1e3}]
        set lag [expr {$c * pow($rate, 2.0 / 3.0)}]
        set row [list $t]
        set outs {}
        for {set k 0} {$k < 8} {incr k} {
            set vin [expr {[lindex $levels $k] + $w * $offset}]
            lappend row $vin
            if {$vin >= [lindex $levels $k] + $up + $lag} {
                lset state $k 1
            } elseif {$vin <= [lindex $levels $k] - $down - $lag} {
                lset state $k 0
            }
            set high [expr {$swap ? 1 - [lindex $state $k] : [lindex $state $k]}]
            lappend outs [expr {1.2 * $high}]
        }
        set slices [expr {$t >= 235e-6 ? -2e-5 : -1e-5}]
        lappend rows [concat $row $outs [list -1e-6 $slices -1e-9 0.6e-6]]
    }
    return $rows
}
set sliceNames {time}
foreach prefix {v(vin v(out} {
    for {set k 0} {$k < 8} {incr k} {
        lappend sliceNames $prefix$k)
    }
}
lappend sliceNames i(vddbias) i(vddslice) i(vddout) i(vibias)

test params-slices-known "static sides and the delay at 1 mV/us of ideal slices" -body {
    set c [expr {2e-3 / pow(1e3, 2.0 / 3.0)}]
    set figures [params::slices [waves::read [write_rows slices.txt $sliceNames [slice_rows 0.010 0.012 $c]]] 1.2 0.12 0.40]
    set sides [lmap name {side_up.0 side_down.0 side_up.7 side_down.7 current_slices current_reference} {
        format %.2g [dict get $figures $name]
    }]
    # The table's 0.05 us points leave each trip point 0.05 mV uncertain, about 3% of the delay.
    set delays [lmap name {delay_up.3 delay_down.3} {
        expr {abs([dict get $figures $name] / 2e-6 - 1.0) < 0.05}
    }]
    list $sides $delays
} -result {{0.01 0.012 0.01 0.012 2e-05 6e-07} {1 1}}

test params-slices-short "a slice run that ends before its static window fails" -body {
    set c [expr {2e-3 / pow(1e3, 2.0 / 3.0)}]
    params::slices [waves::read [write_rows slices.txt $sliceNames [slice_rows 0.010 0.012 $c 0 236e-6]]] 1.2 0.12 0.40
} -returnCodes error -match glob -result "*before its static window*"

test params-slices-inverted "outputs of the wrong sense fail" -body {
    params::slices [waves::read [write_rows slices.txt $sliceNames [slice_rows 0.010 0.012 1e-5 1]]] 1.2 0.12 0.40
} -returnCodes error -match glob -result "*out0*"

# TESTBENCH SUMMARY
test logic-summary-known "failures and unknown outputs from the summary" -body {
    logic::summary "case reset: pass\ncases = 16\nfailures = 2\nunknown_outputs = 0\n"
} -result {failures 2 unknown_outputs 0}

test logic-summary-missing "a run without its summary gives no figure" -body {
    logic::summary "case reset: pass\nFATAL: time-out\n"
} -returnCodes error -match glob -result "*0 lines of failures*"

test logic-summary-twice "a summary printed twice gives no figure" -body {
    logic::summary "failures = 0\nunknown_outputs = 0\nfailures = 1\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result "*2 lines of failures*"

# DECKS
test decks-localise "cells dropped, the top level stripped, other includes made absolute" -setup {
    set root [file join [temporaryDirectory] project]
    file mkdir [file join $root spice] [file join $root benches] [file join $root run]
    close [open [file join $root benches fixtures.spice] w]
    write_file project/spice/prazo.spice ".include bank.spice\n.subckt prazo A B\n.ends\n"
    write_file project/benches/deck.sp "Title line\n.include spice/prazo.spice\n.include spice/bank.spice\n.include benches/fixtures.spice\nV1 a 0 1\n.end\n"
    write_file project/run/header.spice "* tt\n.temp 27\n.param vdd=1.2\n.param ibias_bench=1.56e-07\n"
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) [file join $root run header.spice]
    set ::env(SIGNOFF_NETLIST) /cells.spice
} -body {
    set out [decks::localise $root benches/deck.sp [file join $root run deck.sp]]
    list [split [string trim [decks::slurp $out]] "\n"] [string trim [decks::slurp [file join $root run prazo_top.spice]]]
} -cleanup {
    array set ::env $saved
} -match glob -result [list [list "Title line" ".include */run/header.spice" ".include /cells.spice" ".include */sg13g2_stdcell.spice" \
    ".include */run/prazo_top.spice" ".include */benches/fixtures.spice" "V1 a 0 1" ".param vdd=1.2" ".param ibias_bench=1.56e-07" ".end"] ".subckt prazo A B\n.ends"]

test decks-localise-extra "the caller's lines follow the corner's parameters" -setup {
    set root [file join [temporaryDirectory] extra]
    file mkdir [file join $root benches] [file join $root run]
    write_file extra/benches/deck.sp "Title line\nV1 a 0 1\n.end\n"
    write_file extra/run/header.spice ".param ibias_bench=1.56e-07\n"
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) [file join $root run header.spice]
    set ::env(SIGNOFF_NETLIST) /cells.spice
} -body {
    set out [decks::localise $root benches/deck.sp [file join $root run deck.sp] {".param join_first = 6u"}]
    lrange [split [string trim [decks::slurp $out]] "\n"] end-2 end
} -cleanup {
    array set ::env $saved
} -result {{.param ibias_bench=1.56e-07} {.param join_first = 6u} .end}

test decks-no-end "a deck without .end fails, since the corner's parameters could not follow it" -setup {
    set root [file join [temporaryDirectory] noend]
    file mkdir [file join $root benches] [file join $root run]
    write_file noend/benches/deck.sp "Title line\nV1 a 0 1\n"
    write_file noend/run/header.spice ".param vdd=1.2\n"
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) [file join $root run header.spice]
    set ::env(SIGNOFF_NETLIST) /cells.spice
} -body {
    decks::localise $root benches/deck.sp [file join $root run deck.sp]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*has no .end line*"

test decks-no-header "a deck outside a sign-off command fails" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    decks::localise [temporaryDirectory] benches/deck.sp [file join [temporaryDirectory] out.sp]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*SIGNOFF_HEADER is not set*"

# BENCH CURRENT
proc fixtures_root {name text} {
    set root [file join [temporaryDirectory] $name]
    file mkdir [file join $root benches]
    write_file $name/benches/fixtures.spice $text
    return $root
}

test decks-current-corner "the corner's ibias_bench is the bench current" -setup {
    set saved [array get ::env]
    set ::env(SIGNOFF_IBIAS_BENCH) 1.56e-07
} -body {
    decks::bench_current [fixtures_root current_corner "* I_B\n.param ibias_bench = 0.625u\n"]
} -cleanup {
    array set ::env $saved
} -result 1.56e-7

test decks-current-default "without a corner's ibias_bench the fixtures' default holds" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_IBIAS_BENCH)
} -body {
    format %.4e [decks::bench_current [fixtures_root current_default "* I_B\n.param ibias_bench = 0.625u\n"]]
} -cleanup {
    array set ::env $saved
} -result 6.2500e-07

test decks-current-suffixes "SPICE scale suffixes are read" -body {
    lmap text {156n 0.625u 1.5 2Meg 3e-7} {format %.4g [decks::spice_number $text]}
} -result {1.56e-07 6.25e-07 1.5 2e+06 3e-07}

test decks-current-garbled-corner "a corner's ibias_bench that is no number fails" -setup {
    set saved [array get ::env]
    set ::env(SIGNOFF_IBIAS_BENCH) 0.156uA
} -body {
    decks::bench_current [fixtures_root current_garbled "* I_B\n.param ibias_bench = 0.625u\n"]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*SIGNOFF_IBIAS_BENCH is '0.156uA', which is no current"

test decks-current-garbled-default "a fixtures default that is no number fails" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_IBIAS_BENCH)
} -body {
    decks::bench_current [fixtures_root current_expression "* I_B\n.param ibias_bench = {ib_full/4}\n"]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*gives ibias_bench as '{ib_full/4}', which is no current"

test decks-current-missing "fixtures without ibias_bench fail" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_IBIAS_BENCH)
} -body {
    decks::bench_current [fixtures_root current_missing "* no bench current\n"]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*does not set ibias_bench exactly once"

test decks-current-no-file "a missing fixtures file fails" -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_IBIAS_BENCH)
} -body {
    decks::bench_current [file join [temporaryDirectory] no_project]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*no readable file*fixtures.spice"


# DELAY AGAINST RATE
# Ideal slices at level 0.2 V with sides of 10 mV and a lag of c r^(2/3), so the delay at rate
# r is c r^(-1/3). Rows lie 1 ns either side of each edge and every 5 us between.
source [file join $here .. scripts rates.tcl]

proc rate_rows {c {swap 0}} {
    set level 0.2
    set w 0.015
    set side 0.010
    set rates $rates::rates
    set times {}
    for {set t 0.0} {$t <= 610e-6} {set t [expr {$t + 5e-6}]} {
        lappend times $t
    }
    set edges {}
    foreach rate $rates {
        set slope [expr {$rate * 1e3}]
        set span [expr {2 * $w / $slope}]
        set lag [expr {$c * pow($slope, 2.0 / 3.0)}]
        set up [expr {5e-6 + ($w + $side + $lag) / $slope}]
        set down [expr {10e-6 + $span + ($w + $side + $lag) / $slope}]
        lappend edges [list $up $down]
        lappend times [expr {$up - 1e-9}] [expr {$up + 1e-9}] [expr {$down - 1e-9}] [expr {$down + 1e-9}]
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set row [list $t]
        foreach rate $rates edge $edges {
            set slope [expr {$rate * 1e3}]
            set span [expr {2 * $w / $slope}]
            if {$t < 5e-6} {
                set vin [expr {$level - $w}]
            } elseif {$t < 5e-6 + $span} {
                set vin [expr {$level - $w + $slope * ($t - 5e-6)}]
            } elseif {$t < 10e-6 + $span} {
                set vin [expr {$level + $w}]
            } else {
                set vin [expr {max($level - $w, $level + $w - $slope * ($t - 10e-6 - $span))}]
            }
            set high [expr {$t > [lindex $edge 0] && $t < [lindex $edge 1]}]
            if {$swap} {
                set high [expr {!$high}]
            }
            lappend row $vin [expr {1.2 * $high}]
        }
        lappend rows $row
    }
    return $rows
}
set rateNames {time}
for {set k 0} {$k < 7} {incr k} {
    lappend rateNames v(vin$k) v(out$k)
}

test rates-known "delays follow c r^(-1/3) at every rate" -body {
    set c [expr {1e-3 / pow(1e3, 2.0 / 3.0)}]
    set figures [rates::measure [waves::read [write_rows rates.txt $rateNames [rate_rows $c]]] 1.2]
    lmap name {up_0p1_us up_1_us up_10_us down_0p4_us down_5_us} {
        format %.3f [dict get $figures $name]
    }
} -result {2.154 1.000 0.464 1.357 0.585}

test rates-inverted "outputs of the wrong sense fail" -body {
    rates::measure [waves::read [write_rows rates.txt $rateNames [rate_rows 1e-5 1]]] 1.2
} -returnCodes error -match glob -result "rates: *"

cleanupTests
