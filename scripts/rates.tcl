source [file join [file dirname [file normalize [info script]]] delay.tcl]

namespace eval rates {
    # mV/us of slices 0 to 6 in benches/delay_rates.sp
    variable rates {0.1 0.2 0.4 1 2 5 10}
}

proc rates::name {side rate} {
    return "${side}_[string map {. p} $rate]_us"
}

# Each slice's trip points at its own rate, the static ones from the two slowest by the
# saddle-node law, and each delay as the lag over the rate.
proc rates::measure {table vdd} {
    variable rates
    set time [waves::column $table [waves::scale $table]]
    set half [expr {$vdd / 2.0}]
    set trips [dict create]
    foreach rate $rates index [lsort -integer [lmap rate $rates {lsearch $rates $rate}]] {
        set vin [waves::column $table v(vin$index)]
        set edges [waves::crossings $time [waves::column $table v(out$index)] $half]
        foreach sense {rise fall} side {up down} {
            set at [delay::first $edges $sense [lindex $time 0] [lindex $time end]]
            if {$at eq {}} {
                error "rates: out$index has no $sense edge"
            }
            dict set trips $side $rate [waves::value_at $time $vin $at]
        }
    }
    set figures [dict create]
    foreach side {up down} sign {1 -1} {
        set slow [lindex $rates 0]
        set fast [lindex $rates 1]
        set static [delay::static [dict get $trips $side $slow] [dict get $trips $side $fast] $slow $fast]
        foreach rate $rates {
            set lag [expr {$sign * ([dict get $trips $side $rate] - $static)}]
            if {$lag <= 0} {
                error "rates: the $side trip point at $rate mV/us leads the static one"
            }
            # mV over mV/us gives us
            dict set figures [rates::name $side $rate] [format %.4f [expr {1e3 * $lag / $rate}]]
        }
    }
    return $figures
}

proc rates::main {arguments} {
    lassign [waves::options $arguments 1 {vdd}] files options
    dict for {name value} [rates::measure [waves::read [lindex $files 0]] [waves::number $options vdd]] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run rates::main $::argv
}
