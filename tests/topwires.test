package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts topwires.tcl]

proc extraction {name lines} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Leaves with 1 fF on every port of their own, one more femtofarad per top net in the macro,
# except VSP, which gets 3 fF over the bias block's and the eight stages' 1 fF each.
proc leaves {} {
    set bank {* bank}
    foreach net {VIN VREFH VREFL EN_LADDER EN_COMP0 EN_COMP1 EN_COMP2 EN_COMP3 EN_COMP4 EN_COMP5
            EN_COMP6 EN_COMP7 VBP OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7} {
        lappend bank "C$net $net VSS 1f"
    }
    set bias {* bias}
    foreach net {IBIAS EN_BIAS EN_LADDER VBP VSP VSN} {
        lappend bias "C$net $net VSS 1e-15"
    }
    set stage {* outstage}
    foreach net {IN EN VSP VSN OUT} {
        lappend stage "C$net $net VSS 0.001p"
    }
    return [dict create bank [extraction bank.spice $bank] bias [extraction bias.spice $bias] \
        outstage [extraction outstage.spice $stage]]
}

proc macro {{extra {}}} {
    set lines {* prazo}
    foreach {net leafTotal} {VIN 1 VREFH 1 VREFL 1 IBIAS 1 EN_BIAS 1 EN_LADDER 2 vbp 2 vsn 9} {
        lappend lines "C$net $net VSS [expr {$leafTotal + 1}]f"
    }
    lappend lines "Cvsp vsp VSS 9f" "Cvsp2 vsp xbank_a 3f"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "Coutb$k outb$k VSS 3f" "Cout$k OUT$k VSS 2f" "Cen$k EN_COMP$k VSS 3f"
    }
    return [extraction prazo.spice [concat $lines $extra]]
}

test topwires-known "the macro's total less the leaves', coupling counted on both nets" -body {
    set added [topwires::measure [macro] [leaves]]
    lmap net {VIN EN_LADDER EN_COMP0 EN_COMP7 VBP VSP VSN OUTB3 OUT3} {format %.3g [expr {1e15 * [dict get $added $net]}]}
} -result {1 1 1 1 1 3 1 1 1}

test topwires-missing-net "a top net with no capacitance in the macro fails" -body {
    set path [extraction short.spice {{* prazo} {CVIN VIN VSS 2f}}]
    topwires::measure $path [leaves]
} -returnCodes error -match glob -result {topwires: net VREFH has no capacitance in *}

test topwires-garbled "a garbled capacitor line fails" -body {
    topwires::measure [macro {{Cbad VIN VSS}}] [leaves]
} -returnCodes error -match glob -result {topwires: a capacitor line of * has 3 fields*}

test topwires-bad-value "a capacitance that is no number fails" -body {
    topwires::measure [macro {{Cbad VIN VSS 2fish}}] [leaves]
} -returnCodes error -match glob -result {topwires: '2fish' is no capacitance*}

test topwires-negative "a net with less in the macro than in its leaves fails" -body {
    set handle [open [macro] r]
    set text [read $handle]
    close $handle
    set path [extraction thin.spice [split [string map {"Coutb0 outb0 VSS 3f" "Coutb0 outb0 VSS 1f"} $text] "\n"]]
    topwires::measure $path [leaves]
} -returnCodes error -match glob -result {topwires: net OUTB0 has * F less in the macro than in its leaves}

test topwires-no-file "a missing extraction fails" -body {
    topwires::measure [file join [temporaryDirectory] none.spice] [leaves]
} -returnCodes error -match glob -result {topwires: no readable extraction *}

foreach name {bank.spice bias.spice outstage.spice prazo.spice short.spice thin.spice} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
