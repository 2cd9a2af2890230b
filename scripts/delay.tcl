source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval delay {}

# The ramp runs up to its peak and back down. On the way up, delay is from VIN crossing the
# comparator's own static rising trip point to the first rising edge of its output after that;
# on the way down, likewise with the falling trip point and edge.
proc delay::measure {upTable downTable rampTable vdd} {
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
        foreach {direction trip from to} [list rise $up [lindex $time 0] $peak fall $down $peak [lindex $time end]] {
            set inputAt {}
            foreach crossing [waves::crossings $time $vin $trip] {
                lassign $crossing at sense
                if {$at >= $from && $at <= $to && $sense eq $direction} {
                    set inputAt $at
                    break
                }
            }
            if {$inputAt eq {}} {
                error "delay: VIN never crosses the $direction trip point of comparator $k"
            }
            set outputAt {}
            foreach edge $edges {
                lassign $edge at sense
                if {$at >= $inputAt && $at <= $to && $sense eq $direction} {
                    set outputAt $at
                    break
                }
            }
            if {$outputAt eq {}} {
                error "delay: out$k has no $direction edge after its trip point"
            }
            set us [expr {1e6 * ($outputAt - $inputAt)}]
            dict set figures delay_${direction}${k}_us [format %.4f $us]
            lappend worst $us
        }
    }
    dict set figures delay_max_us [format %.4f [tcl::mathfunc::max {*}$worst]]
    return $figures
}

proc delay::main {arguments} {
    lassign [waves::options $arguments 3 {vdd}] files options
    lassign $files upFile downFile rampFile
    set figures [delay::measure [waves::read $upFile] [waves::read $downFile] [waves::read $rampFile] \
        [waves::number $options vdd]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run delay::main $::argv
}
