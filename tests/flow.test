package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]
set cases [file join $here cases]

# A known report with some items replaced, written to the temporary directory.
proc edited_report {case name edits} {
    set handle [open [file join $::cases $case] r]
    set text [read $handle]
    close $handle
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts -nonewline $handle [string map $edits $text]
    close $handle
    return $path
}

proc figures {slow fast drc} {
    flow::figures [file join $::cases $slow] [file join $::cases $fast] [file join $::cases $drc]
}

# FIGURES
test flow-known {hold is the worse slack at both corners, three DRC and one antenna violation} -body {
    figures flow_slow.txt flow_fast.txt flow_drc.txt
} -result {slack_slow_ns 0.3176 slack_fast_ns 0.1029 violations 4 cells 595 power_uw 11.497}

test flow-setup-worse {a negative setup slack is taken where it is below hold} -body {
    set slow [edited_report flow_slow.txt setup_slow.txt {798.8100 -0.2500}]
    set fast [edited_report flow_fast.txt setup_fast.txt {799.3798 0.0500}]
    flow::figures $slow $fast [file join $cases flow_drc_clean.txt]
} -result {slack_slow_ns -0.2500 slack_fast_ns 0.0500 violations 1 cells 595 power_uw 11.497}

test flow-power-slow-higher {the power is the higher corner's, here the slow one} -body {
    set slow [edited_report flow_slow.txt power_slow.txt {{power_uw 7.6231} {power_uw 12.5}}]
    dict get [flow::figures $slow [file join $cases flow_fast.txt] [file join $cases flow_drc.txt]] power_uw
} -result 12.500

test flow-clean-route {an empty route DRC report counts no violation} -body {
    flow::drc_count [file join $cases flow_drc_clean.txt]
} -result 0

# CORNERS
test flow-swapped-corners {the fast report given as the slow one fails} -body {
    figures flow_fast.txt flow_slow.txt flow_drc.txt
} -returnCodes error -match glob -result {*holds corner fast, not slow*}

test flow-wrong-liberty {a slow report timed with the fast Liberty fails} -body {
    set slow [edited_report flow_slow.txt fast_liberty.txt {slow_1p08V_125C fast_1p32V_m40C}]
    flow::figures $slow [file join $cases flow_fast.txt] [file join $cases flow_drc.txt]
} -returnCodes error -match glob -result {*which is no slow Liberty*}

test flow-antenna-disagree {corner reports with different antenna counts fail} -body {
    set fast [edited_report flow_fast.txt antenna_fast.txt {{antenna_violations 1} {antenna_violations 2}}]
    flow::figures [file join $cases flow_slow.txt] $fast [file join $cases flow_drc.txt]
} -returnCodes error -match glob -result {*disagree on antenna violations (1 and 2)*}

test flow-cells-disagree {corner reports with different cell counts fail} -body {
    set fast [edited_report flow_fast.txt cells_fast.txt {{cells 595} {cells 601}}]
    flow::figures [file join $cases flow_slow.txt] $fast [file join $cases flow_drc.txt]
} -returnCodes error -match glob -result {*disagree on cells (595 and 601)*}

# BROKEN REPORTS
test flow-missing-report {a missing corner report fails} -body {
    figures flow_slow.txt flow_no_such.txt flow_drc.txt
} -returnCodes error -match glob -result {*no readable fast report*}

test flow-garbled-report {a slack with a unit after it fails} -body {
    figures flow_slow_garbled.txt flow_fast.txt flow_drc.txt
} -returnCodes error -match glob -result {*line 4 is not a report item*}

test flow-partial-report {a report without its hold slack fails} -body {
    set slow [edited_report flow_slow.txt no_hold.txt {{hold_slack_ns 0.3176} {}}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*has no hold_slack_ns*}

test flow-no-power {a report without its power fails} -body {
    set slow [edited_report flow_slow.txt no_power.txt {{power_uw 7.6231} {}}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*has no power_uw*}

test flow-garbled-power {a power with its unit in the value fails} -body {
    set slow [edited_report flow_slow.txt power_unit.txt {{power_uw 7.6231} {power_uw 7.6231uW}}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*gives power_uw '7.6231uW', which is no positive power*}

test flow-zero-power {a power of zero, as from a design with no activity, fails} -body {
    set slow [edited_report flow_slow.txt power_zero.txt {{power_uw 7.6231} {power_uw 0.0000}}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*which is no positive power*}

test flow-garbled-cells {a cell count that is no integer fails} -body {
    set slow [edited_report flow_slow.txt cells_garbled.txt {{cells 595} {cells 5.95e2}}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*gives cells '5.95e2', which is no count*}

test flow-no-cells {a report that counts no cell fails} -body {
    set slow [edited_report flow_slow.txt cells_zero.txt {{cells 595} {cells 0}}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*counts no cell*}

test flow-unrouted {a report from a design left with open nets fails} -body {
    set slow [edited_report flow_slow.txt unrouted.txt {{routed 1} {routed 0}}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*not fully routed*}

test flow-untimed {the slack that OpenSTA gives with no constrained path fails} -body {
    set slow [edited_report flow_slow.txt untimed.txt {0.3176 1e+30}]
    flow::corner_report $slow slow
} -returnCodes error -match glob -result {*so no path was timed*}

test flow-missing-drc {a missing route DRC report fails} -body {
    figures flow_slow.txt flow_fast.txt flow_no_such_drc.txt
} -returnCodes error -match glob -result {*no readable route DRC report*}

test flow-garbled-drc {a DRC report cut off inside a violation fails} -body {
    flow::drc_count [file join $cases flow_drc_garbled.txt]
} -returnCodes error -match glob -result {*ends inside a violation*}

# COMMAND
test flow-command {the command prints exactly the five figures} -body {
    exec [info nameofexecutable] [file join $here .. scripts flow.tcl] -slow [file join $cases flow_slow.txt] \
        -fast [file join $cases flow_fast.txt] -drc [file join $cases flow_drc.txt]
} -result "slack_slow_ns = 0.3176\nslack_fast_ns = 0.1029\nviolations = 4\ncells = 595\npower_uw = 11.497"

test flow-command-exit {the command exits non-zero with its message on stderr} -body {
    set status [catch {exec [info nameofexecutable] [file join $here .. scripts flow.tcl] \
        -slow [file join $cases flow_slow.txt] -fast [file join $cases flow_fast.txt]} message]
    list $status [lindex $::errorCode 0] [string match {error: *-drc is required*} $message]
} -result {1 CHILDSTATUS 1}

test flow-run-without-flow {the flow script stops when FLOW_HOME holds no flow} -body {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [temporaryDirectory]
    set status [catch {exec bash [file join $here .. flow run.sh] [file join [temporaryDirectory] flow_work]} message]
    array unset ::env FLOW_HOME
    array set ::env $saved
    list $status [string match {*FLOW_HOME does not point at the OpenROAD flow*} $message] \
        [file exists [file join [temporaryDirectory] flow_work]]
} -result {1 1 0}

cleanupTests
