set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]

namespace eval logic {}

# The testbench's summary: failures and unknown_outputs, each printed once. A run that stops
# before its summary, or prints either twice, gives no figure.
proc logic::summary {text} {
    set figures [dict create]
    foreach name {failures unknown_outputs} {
        set found [regexp -all -inline -line "^$name = (\\d+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "logic: the testbench printed [expr {[llength $found] / 2}] lines of $name, not one"
        }
        dict set figures $name [lindex $found 1]
    }
    return $figures
}

# MAIN
# The sequencer's testbench runs around the model, with parameters from the block runs at this
# corner. A failing testbench ends in \$fatal, so its exit status is not the verdict: the summary is.
proc logic::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/logic.tcl FOLDER"
    }
    set folder [file normalize [lindex $arguments 0]]
    set root $params::root
    set params [params::main [list [file join $folder params]]]

    set build [file join $folder sequencer_tb.vvp]
    exec iverilog -g2012 -Wall -o $build [file join $root rtl sequencer.sv] [file join $root model prazo.sv] \
        [file join $root tb sequencer_tb.sv] 2>@1
    catch {exec vvp -n $build +prazo_params=$params 2>@1} text
    set handle [open [file join $folder sequencer_tb.log] w]
    puts $handle $text
    close $handle
    dict for {name value} [logic::summary $text] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run logic::main $::argv
}
