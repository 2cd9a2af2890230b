package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fold.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc device {netlist name} {
    foreach line [split $netlist "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

test fold-fingers {two fingers drawn either way round fold into one device} -body {
    set folded [fold::netlist [read_case fold_fingers.spice]]
    set values [fold::parameters [lrange [device $folded X0] 6 end] X0]
    list [lrange [device $folded X0] 1 5] [dict get $values w] [dict get $values ng] \
        [dict get $values ad] [dict get $values as] [dict get $values pd] [dict get $values ps]
} -result {{A G B VSS sg13_lv_nmos} 3e-07 2 8e-13 5e-13 8e-06 5e-06}

test fold-apart {devices of another gate or length stay apart} -body {
    set folded [fold::netlist [read_case fold_fingers.spice]]
    list [llength [regexp -all -inline -line {^X\d+ .*sg13_lv_nmos} $folded]] \
        [dict get [fold::parameters [lrange [device $folded X3] 6 end] X3] ng]
} -result {3 1}

test fold-passes {resistors, capacitors and the subcircuit lines pass unchanged} -body {
    set folded [fold::netlist [read_case fold_fingers.spice]]
    list [device $folded X4] [device $folded C0] [regexp -line {^\.ends cell$} $folded]
} -result {{X4 A B VSS rppd l=38.65u w=1u} {C0 A VSS 1.5e-15} 1}

test fold-garbled {a parameter without its equals sign fails} -body {
    fold::netlist [read_case fold_garbled.spice]
} -returnCodes error -match glob -result {*'as' is no parameter*}

test fold-multiplier {a device that already stands for several is refused, not folded} -body {
    fold::netlist ".subckt cell A B G VSS\nX0 A G B VSS sg13_lv_nmos w=0.15u l=0.5u m=2\n.ends cell"
} -returnCodes error -match glob -result {*with m already set*}

test fold-missing {a missing netlist fails} -body {
    fold::main [list [file join $cases no_such.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {*no readable netlist*}

test fold-number {values with and without a scale suffix} -body {
    lmap text {0.15u 55.5f 2 1e-6 2meg} {format %.4g [fold::number $text]}
} -result {1.5e-07 5.55e-14 2 1e-06 2e+06}

cleanupTests
