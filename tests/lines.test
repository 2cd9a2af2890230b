package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lines.tcl]

# LINE TABLES
# Each line settles exponentially from its clamp rail to its final value with its own time
# constant. EN_COMP0 rises in 0.4 us and passes 1% of the supply at 5 us.
proc write_lines {name taus {finals {0.75 0.70 0.30}} {enable 5e-6}} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle "time v(en_comp0) v(xdut.xcore.vbp) v(xdut.xcore.vsp) v(xdut.xcore.vsn)"
    lassign $finals vbp vsp vsn
    lassign $taus tbp tsp tsn
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.01e-6}]
        set en [expr {1.2 * min(1.0, max(0.0, ($t - $enable) / 0.4e-6 + 0.01))}]
        set row [list $t $en \
            [expr {$vbp + (1.2 - $vbp) * exp(-$t / $tbp)}] \
            [expr {$vsp + (1.2 - $vsp) * exp(-$t / $tsp)}] \
            [expr {$vsn * (1.0 - exp(-$t / $tsn))}]]
        puts $handle [join [lmap value $row {format %.12e $value}] " "]
    }
    close $handle
    return $path
}

test lines-known "each line's error is its residue at the enable" -body {
    set figures [lines::measure [waves::read [write_lines known.txt {1e-6 0.5e-6 2e-6}]] 1.2]
    lmap name {vbp vsp vsn} {format %.2f [dict get $figures bias_error_${name}_pct]}
} -result [list [format %.2f [expr {100 * exp(-5)}]] [format %.2f [expr {100 * exp(-10)}]] [format %.2f [expr {100 * exp(-2.5)}]]]

test lines-worst-vsn "the worst line is picked, VSN slowest" -body {
    set figures [lines::measure [waves::read [write_lines vsn.txt {0.5e-6 0.6e-6 1.5e-6}]] 1.2]
    format %.3f [dict get $figures bias_error_pct]
} -result [format %.3f [expr {100 * exp(-5 / 1.5)}]]

test lines-worst-vbp "the worst line is picked, VBP slowest" -body {
    set figures [lines::measure [waves::read [write_lines vbp.txt {1.5e-6 0.6e-6 0.5e-6}]] 1.2]
    format %.3f [dict get $figures bias_error_pct]
} -result [format %.3f [expr {100 * exp(-5 / 1.5)}]]

test lines-step-scale "the error is taken over the step from the rail, not the value" -body {
    set figures [lines::measure [waves::read [write_lines scale.txt {1e-6 1e-6 1e-6} {0.9 0.9 0.3}]] 1.2]
    format %.2f [dict get $figures bias_error_vbp_pct]
} -result [format %.2f [expr {100 * exp(-5)}]]

test lines-no-enable "a run in which EN_COMP0 never rises fails" -body {
    lines::measure [waves::read [write_lines none.txt {1e-6 1e-6 1e-6} {0.75 0.70 0.30} 1]] 1.2
} -returnCodes error -result "lines: EN_COMP0 never rises"

test lines-at-rail "a line that never leaves its rail fails" -body {
    lines::measure [waves::read [write_lines rail.txt {1e-6 1e-6 1e-6} {1.2 0.70 0.30}]] 1.2
} -returnCodes error -result "lines: vbp ends at its clamp rail"

test lines-missing-column "a table without a line's column fails" -body {
    set path [file join [temporaryDirectory] short.txt]
    set handle [open $path w]
    puts $handle "time v(en_comp0) v(xdut.xcore.vbp)\n0 0 1.2\n1e-6 1.2 0.8"
    close $handle
    lines::measure [waves::read $path] 1.2
} -returnCodes error -match glob -result "*v(xdut.xcore.vsp)*"

test lines-missing-file "a missing table fails" -body {
    waves::read [file join [temporaryDirectory] no_such_lines.txt]
} -returnCodes error -match glob -result "waves: no readable file*"

cleanupTests
