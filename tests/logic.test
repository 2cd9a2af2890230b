package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic.tcl]

set controllerNames {controller_failures controller_unknown_outputs full_token_errors}

# CONTROLLER SUMMARY
test logic-controller-known "the controller's three figures from its summary" -body {
    logic::summary "case reset: pass\ncases = 19\ncontroller_failures = 3\ncontroller_unknown_outputs = 0\nfull_token_errors = 1\n" \
        $controllerNames
} -result {controller_failures 3 controller_unknown_outputs 0 full_token_errors 1}

test logic-controller-names-apart "the sequencer's figures are not read as the controller's" -body {
    logic::summary "failures = 0\nunknown_outputs = 0\n" $controllerNames
} -returnCodes error -match glob -result "*0 lines of controller_failures*"

test logic-controller-garbled "a figure that is no count gives no figure" -body {
    logic::summary "controller_failures = 3\ncontroller_unknown_outputs = none\nfull_token_errors = 0\n" $controllerNames
} -returnCodes error -match glob -result "*0 lines of controller_unknown_outputs*"

test logic-controller-twice "a figure printed twice gives no figure" -body {
    logic::summary "controller_failures = 0\ncontroller_unknown_outputs = 0\nfull_token_errors = 0\nfull_token_errors = 2\n" \
        $controllerNames
} -returnCodes error -match glob -result "*2 lines of full_token_errors*"

# TESTBENCH RUNS
# Stand-in testbenches run through Icarus as the real ones do.
test logic-testbench-known "figures of a run that ends in \$fatal after its summary" -body {
    logic::testbench [temporaryDirectory] logic_known_tb {tests/cases/logic_known_tb.sv} $controllerNames none
} -result {controller_failures 1 controller_unknown_outputs 0 full_token_errors 2}

test logic-testbench-stopped "a run that stops before its summary gives no figure" -body {
    logic::testbench [temporaryDirectory] logic_stopped_tb {tests/cases/logic_stopped_tb.sv} $controllerNames none
} -returnCodes error -match glob -result "*0 lines of controller_unknown_outputs*"

test logic-testbench-missing "a missing source fails" -body {
    logic::testbench [temporaryDirectory] logic_missing_tb {tests/cases/logic_no_such_tb.sv} $controllerNames none
} -returnCodes error -match glob -result "*logic_no_such_tb.sv*"

test logic-benches "both testbenches are run, each with its own figures" -body {
    lmap {name sources names} $logic::benches {list $name [list {*}$names]}
} -result {{sequencer_tb {failures unknown_outputs}} {controller_tb {controller_failures controller_unknown_outputs full_token_errors shortest_excursion_full_ns shortest_excursion_track_ns}}}

cleanupTests
