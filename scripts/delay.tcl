source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval delay {}

# STATIC TRIP POINTS
# A ramp at rate r trips late by r times its delay, and near the trip point the latch passes a
# saddle-node, so that lag grows as r^(2/3). The slow ramps' trip points t_slow and the levels
# t_fast at which the fast ramp flips each output then give the static trip point
#   s = t_slow - (t_fast - t_slow) / ((fast / slow)^(2/3) - 1).
# The second stage and the inverter add a delay d0 that does not follow the law, which moves s
# back by about 0.3 d0 times the fast rate for the rates used, so the delay reads long.
proc delay::static {slow fast slowRate fastRate} {
    set gain [expr {pow(double($fastRate) / $slowRate, 2.0 / 3.0) - 1.0}]
    if {$gain <= 0} {
        error "delay: the fast ramp ($fastRate) must be faster than the slow ones ($slowRate)"
    }
    return [expr {$slow - ($fast - $slow) / $gain}]
}

# The first crossing of sense direction within [from, to], or {}.
proc delay::first {crossings direction from to} {
    foreach crossing $crossings {
        lassign $crossing at sense
        if {$at >= $from && $at <= $to && $sense eq $direction} {
            return $at
        }
    }
    return {}
}

# The fast ramp runs up to its peak and back down. On the way up, delay is from VIN crossing the
# comparator's static rising trip point to the first rising edge of its output after that; on
# the way down, likewise with the falling trip point and edge.
proc delay::measure {upTable downTable rampTable slowRate fastRate vdd} {
    set trips [waves::trips $upTable $downTable $vdd]
    set time [waves::column $rampTable [waves::scale $rampTable]]
    set vin [waves::column $rampTable v(vin)]
    set half [expr {$vdd / 2.0}]
    set peak [lindex $time [lindex [lsort -real -decreasing -indices $vin] 0]]

    set figures [dict create]
    set worst {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [dict get $trips $k] up down
        set edges [waves::crossings $time [waves::column $rampTable v(out$k)] $half]
        foreach {direction slowTrip from to} [list rise $up [lindex $time 0] $peak fall $down $peak [lindex $time end]] {
            set outputAt [delay::first $edges $direction $from $to]
            if {$outputAt eq {}} {
                error "delay: out$k has no $direction edge on the fast ramp"
            }
            set fastTrip [waves::value_at $time $vin $outputAt]
            set trip [delay::static $slowTrip $fastTrip $slowRate $fastRate]
            set inputAt [delay::first [waves::crossings $time $vin $trip] $direction $from $to]
            if {$inputAt eq {}} {
                error "delay: VIN never crosses the $direction trip point of comparator $k"
            }
            if {$outputAt < $inputAt} {
                error "delay: out$k has its $direction edge before VIN reaches its static trip point"
            }
            set us [expr {1e6 * ($outputAt - $inputAt)}]
            dict set figures static_${direction}${k}_mv [format %.3f [expr {1e3 * $trip}]]
            dict set figures delay_${direction}${k}_us [format %.4f $us]
            lappend worst $us
        }
    }
    dict set figures delay_max_us [format %.4f [tcl::mathfunc::max {*}$worst]]
    return $figures
}

proc delay::main {arguments} {
    lassign [waves::options $arguments 3 {vdd slow_rate fast_rate}] files options
    lassign $files upFile downFile rampFile
    set figures [delay::measure [waves::read $upFile] [waves::read $downFile] [waves::read $rampFile] \
        [waves::number $options slow_rate] [waves::number $options fast_rate] [waves::number $options vdd]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run delay::main $::argv
}
