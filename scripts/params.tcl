set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $here delay.tcl]
source [file join $here decks.tcl]

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # enable edges and ramp windows of the parameter decks, in seconds
    variable ladderOn 1e-6
    variable biasOn 2e-6
    variable phases {away 7e-6 toward 27e-6}
    variable allLength 4e-6
    variable joinFirst 6e-6
    variable joinPitch 1.5e-6
    variable joinLength 1e-6
    variable windows {slow_up 5e-6 85e-6 slow_down 85e-6 165e-6 fast_up 165e-6 200e-6 fast_down 200e-6 230e-6}
    variable staticWindow {240e-6 250e-6}
    variable slowRate 0.4e3
    variable fastRate 1e3
    variable referenceRate 1e3
    variable tapBand 0.1e-3
    variable biasBand 2e-3
}

# SETTLING
# The first point in (from, to) after which the wave stays within band of final, or from if it
# never leaves the band there.
proc params::inside {time wave final band from to} {
    set settled $from
    set outside 0
    foreach t $time v $wave {
        if {$t <= $from || $t >= $to} {
            continue
        }
        if {$outside} {
            set settled $t
        }
        set outside [expr {abs($v - $final) > $band}]
    }
    return [expr {$outside ? $to : $settled}]
}

# LADDER
# Tap k of the bank is VREFL + (k + e_k) (VREFH - VREFL) / 7 at the bank's own pins. The ladder
# has settled once every tap stays within tapBand of its final value.
proc params::ladder {table} {
    variable ladderOn
    variable tapBand
    set time [waves::column $table [waves::scale $table]]
    set high [lindex [waves::column $table v(vrefh)] end]
    set low [lindex [waves::column $table v(vrefl)] end]
    set step [expr {($high - $low) / 7.0}]
    if {$step <= 0} {
        error "params: the ladder run ends with VREFH at or below VREFL"
    }

    set figures [dict create]
    set settled $ladderOn
    for {set k 0} {$k < 7} {incr k} {
        set tap [waves::column $table v(xbank.t$k)]
        set final [lindex $tap end]
        dict set figures tap_error.$k [expr {($final - $low) / $step - $k}]
        set settled [expr {max($settled, [params::inside $time $tap $final $tapBand $ladderOn [lindex $time end]])}]
    }
    dict set figures tap_error.7 0.0
    if {$settled >= [lindex $time end]} {
        error "params: the ladder taps never settle within [expr {$tapBand * 1e3}] mV"
    }
    dict set figures settle_ladder [expr {$settled - $ladderOn}]
    dict set figures current_ladder [expr {-[lindex [waves::column $table i(vrefh)] end]}]
    return $figures
}

# BIAS AND WAKE-UP
# The bias has settled once VBP, VSP and VSN stay within biasBand of their values just before
# the slice enables first rise. The slices wake four times, all eight at once and each alone,
# with their inputs first away from the power-down pattern and then on its side. A slice has
# woken once its output has reached its last level inside the window, counted from its enable,
# and settle_comp is the slowest of the four, so that the model never resolves early.
proc params::woken {time wave half from to k side} {
    set edges {}
    foreach edge [waves::crossings $time $wave $half] {
        if {[lindex $edge 0] > $from && [lindex $edge 0] < $to} {
            lappend edges $edge
        }
    }
    set high [expr {($k == 7) == ($side eq "toward")}]
    set last [waves::value_at $time $wave [expr {$to - 0.05e-6}]]
    if {($last > $half) != $high} {
        error "params: out$k does not reach its $side level after its enable at [format %.3g $from] s"
    }
    if {[llength $edges] == 0} {
        if {$side eq "away"} {
            error "params: out$k does not leave the power-down pattern after its enable at [format %.3g $from] s"
        }
        return 0.0
    }
    return [expr {[lindex $edges end 0] - $from}]
}

proc params::bias {table vdd} {
    variable biasOn
    variable phases
    variable allLength
    variable joinFirst
    variable joinPitch
    variable joinLength
    variable biasBand
    set starts $phases
    set time [waves::column $table [waves::scale $table]]
    set compOn [lindex $starts 1]
    set settled $biasOn
    foreach name {v(vbp) v(vsp) v(vsn)} {
        set line [waves::column $table $name]
        set final [waves::value_at $time $line [expr {$compOn - 0.1e-6}]]
        set settled [expr {max($settled, [params::inside $time $line $final $biasBand $biasOn $compOn])}]
    }
    if {$settled >= $compOn - 0.2e-6} {
        error "params: the bias lines do not settle before EN_COMP rises"
    }
    set stop [expr {[lindex $starts end] + $joinFirst + 7 * $joinPitch + $joinLength}]
    if {[lindex $time end] < $stop} {
        error "params: the bias run ends at [lindex $time end] s, before slice 7 has been on alone"
    }

    set half [expr {$vdd / 2.0}]
    set figures [dict create settle_bias [expr {$settled - $biasOn}]]
    for {set k 0} {$k < 8} {incr k} {
        set wave [waves::column $table v(out$k)]
        set slowest 0.0
        foreach {side start} $starts {
            set all [params::woken $time $wave $half $start [expr {$start + $allLength}] $k $side]
            set from [expr {$start + $joinFirst + $k * $joinPitch}]
            set alone [params::woken $time $wave $half $from [expr {$from + $joinLength}] $k $side]
            dict set figures settle_all_$side.$k $all
            dict set figures settle_alone_$side.$k $alone
            set slowest [expr {max($slowest, $all, $alone)}]
        }
        dict set figures settle_comp.$k $slowest
    }
    return $figures
}

# SLICES
# Each slice's trip points under the slow and the fast ramp give its static trip point by the
# saddle-node law of scripts/delay.tcl, and its lag at the fast ramp gives its delay there.
proc params::slices {table vdd vrefl vrefh} {
    variable windows
    variable staticWindow
    variable slowRate
    variable fastRate
    variable referenceRate
    set time [waves::column $table [waves::scale $table]]
    set half [expr {$vdd / 2.0}]
    set levels [waves::levels $vrefl $vrefh]

    set figures [dict create]
    for {set k 0} {$k < 8} {incr k} {
        set vin [waves::column $table v(vin$k)]
        set edges [waves::crossings $time [waves::column $table v(out$k)] $half]
        set trips [dict create]
        foreach {name from to} $windows {
            set sense [expr {[string match *_up $name] ? "rise" : "fall"}]
            set at [delay::first $edges $sense $from $to]
            if {$at eq {}} {
                error "params: out$k has no $sense edge in the $name ramp"
            }
            dict set trips $name [waves::value_at $time $vin $at]
        }
        set level [lindex $levels $k]
        foreach side {up down} sign {1 -1} {
            set slow [dict get $trips slow_$side]
            set fast [dict get $trips fast_$side]
            set static [delay::static $slow $fast $slowRate $fastRate]
            set lag [expr {$sign * ($fast - $static) * pow($referenceRate / $fastRate, 2.0 / 3.0)}]
            if {$lag <= 0} {
                error "params: out$k leads its static $side trip point on the fast ramp"
            }
            dict set figures side_$side.$k [expr {$sign * ($static - $level)}]
            dict set figures delay_$side.$k [expr {$lag / $referenceRate}]
        }
    }
    # Currents are averaged over the static window at the end, every input at the bottom of
    # its range, as in the power bench.
    lassign $staticWindow from to
    if {[lindex $time end] < $to} {
        error "params: the slice run ends at [lindex $time end] s, before its static window"
    }
    foreach name {bias slices outputs} source {i(vddbias) i(vddslice) i(vddout)} {
        dict set figures current_$name [expr {-[waves::mean $time [waves::column $table $source] $from $to]}]
    }
    # I_B as the bench's sink pulls it out of IBIAS, which bounds the model's bias check
    dict set figures current_reference [waves::mean $time [waves::column $table i(vibias)] $from $to]
    return $figures
}

# PARAMETER FILE
# One name a line, with the comparator's number where it has one, in SI units.
proc params::write {path figures corner command} {
    set handle [open $path w]
    puts $handle "# Generated by '$command' at corner $corner; do not edit."
    foreach name [lsort [dict keys $figures]] {
        set value [dict get $figures $name]
        if {[regexp {^(\w+)\.(\d)$} $name -> base k]} {
            puts $handle [format "%-16s %d %.6e" $base $k $value]
        } elseif {[string is double -strict $value]} {
            puts $handle [format "%-16s %.6e" $name $value]
        } else {
            puts $handle [format "%-16s %s" $name $value]
        }
    }
    close $handle
}

# MAIN
# Runs the three decks at the sign-off corner in FOLDER and writes FOLDER/params.txt.
proc params::main {arguments} {
    variable root
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/params.tcl FOLDER"
    }
    set folder [file normalize [lindex $arguments 0]]
    file mkdir $folder
    set vdd [decks::env SIGNOFF_VDD]
    set vrefl [decks::env SIGNOFF_VREFL]
    set vrefh [decks::env SIGNOFF_VREFH]
    set corner [decks::env SIGNOFF_CORNER]

    foreach bench {model_ladder model_bias model_slices} {
        decks::simulate [decks::localise $root benches/$bench.sp [file join $folder $bench.sp]]
    }
    set figures [dict create corner $corner vdd $vdd temp [decks::env SIGNOFF_TEMP] \
        vrefl $vrefl vrefh $vrefh]
    set figures [dict merge $figures \
        [params::ladder [waves::read [file join $folder ladder.txt]]] \
        [params::bias [waves::read [file join $folder bias.txt]] $vdd] \
        [params::slices [waves::read [file join $folder slices.txt]] $vdd $vrefl $vrefh]]
    set settling [dict filter $figures key settle_all_* settle_alone_*]
    params::write [file join $folder settling.txt] $settling \
        $corner "tclsh scripts/params.tcl"
    params::write [file join $folder params.txt] [dict remove $figures {*}[dict keys $settling]] \
        $corner "tclsh scripts/params.tcl"
    return [file join $folder params.txt]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run params::main $::argv
}
