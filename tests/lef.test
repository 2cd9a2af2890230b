package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. layout lef.py]

# LEF.PY ON A SMALL ABSTRACT
# The klayout module comes from $PYTHON_EXE, so a run without it fails here.
proc lef {case {load 50}} {
    set target [file join [temporaryDirectory] out_$case]
    file delete $target
    try {
        exec $::env(PYTHON_EXE) $::script [file join $::cases $case] $load $target
        set handle [open $target r]
        set text [read $handle]
        close $handle
    } finally {
        file delete $target
    }
    return $text
}

proc pin_keys {text name} {
    regexp "\n  PIN $name\n(.*?)\n  END $name\n" $text -> block
    return [regexp -all -inline -line {^\s*(?:DIRECTION|USE)\s+\S+} $block]
}

test lef-directions "each pin keeps its direction and use" -body {
    set text [lef lef_abstract.lef]
    list [pin_keys $text IN] [pin_keys $text OUT]
} -result {{{    DIRECTION INPUT} {    USE ANALOG}} {{    DIRECTION OUTPUT} {    USE SIGNAL}}}

test lef-obstruction "each routing metal is obstructed but for each pin and 0.5 um round it" -body {
    set text [lef lef_abstract.lef]
    regexp {\n  OBS\n(.*?)\n  END\n} $text -> obs
    lmap line [split $obs "\n"] {string trim $line}
} -result {{LAYER Metal1 ;} {RECT 0.000 0.000 20.000 10.000 ;} {LAYER Metal2 ;} {RECT 0.000 0.000 4.250 1.000 ;} {RECT 5.750 0.000 20.000 10.000 ;} {RECT 0.000 1.000 5.750 10.000 ;} {LAYER Metal3 ;} {RECT 0.000 0.000 20.000 10.000 ;} {LAYER Metal4 ;} {RECT 0.000 0.000 15.750 9.000 ;} {RECT 15.750 0.000 20.000 10.000 ;} {RECT 0.000 9.000 14.250 10.000 ;} {LAYER Metal5 ;} {RECT 0.000 0.000 20.000 10.000 ;}}

test lef-no-direction "a pin with no direction fails" -body {
    lef lef_no_direction.lef
} -returnCodes error -match glob -result {*pin OUT has no DIRECTION*}

test lef-no-use "a pin with no use fails" -body {
    lef lef_no_use.lef
} -returnCodes error -match glob -result {*pin IN has no USE*}

test lef-bad-load "an output load that is no number fails" -body {
    lef lef_abstract.lef 50fF
} -returnCodes error -match glob -result {*not a number of fF*}

cleanupTests
