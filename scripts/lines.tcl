source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval lines {
    # Each bias line with its column and the rail that clamps it in power-down
    variable lines {
        vbp v(xdut.xcore.vbp) vdd
        vsp v(xdut.xcore.vsp) vdd
        vsn v(xdut.xcore.vsn) vss
    }
}

# Each line's error as the first slice is enabled: its distance from its final value, the last
# point of the run, over its step from its clamp rail, in percent. It is read where EN_COMP0
# passes 1% of the supply on its rise. Later in the edge the enable lanes couple into every line
# (VSN moves by about 1% of its step by the time EN_COMP0 reaches a tenth of the supply), and the
# slices' headers and the output stages kick the lines as they turn on.
proc lines::measure {table vdd} {
    variable lines
    set time [waves::column $table [waves::scale $table]]
    set enableAt {}
    foreach edge [waves::crossings $time [waves::column $table v(en_comp0)] [expr {$vdd / 100.0}]] {
        if {[lindex $edge 1] eq "rise"} {
            set enableAt [lindex $edge 0]
            break
        }
    }
    if {$enableAt eq {}} {
        error "lines: EN_COMP0 never rises"
    }

    set figures [dict create]
    set worst {}
    foreach {name column rail} $lines {
        set values [waves::column $table $column]
        set final [lindex $values end]
        set step [expr {abs($final - ($rail eq "vdd" ? $vdd : 0.0))}]
        if {$step < 1e-3} {
            error "lines: $name ends at its clamp rail"
        }
        set error [expr {100.0 * abs([waves::value_at $time $values $enableAt] - $final) / $step}]
        dict set figures bias_error_${name}_pct [format %.4f $error]
        lappend worst $error
    }
    dict set figures bias_error_pct [format %.4f [tcl::mathfunc::max {*}$worst]]
    return $figures
}

proc lines::main {arguments} {
    lassign [waves::options $arguments 1 {vdd}] files options
    dict for {name value} [lines::measure [waves::read [lindex $files 0]] [waves::number $options vdd]] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run lines::main $::argv
}
