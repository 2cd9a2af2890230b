set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]

namespace eval logic {
    # Each testbench with its sources and the figures of its summary
    variable benches {
        sequencer_tb {rtl/sequencer_core.sv rtl/sequencer.sv model/prazo.sv tb/sequencer_tb.sv}
            {failures unknown_outputs}
        controller_tb {rtl/clock_gate.sv rtl/sequencer_core.sv rtl/tracker.sv rtl/controller.sv
                       model/prazo.sv tb/controller_tb.sv}
            {controller_failures controller_unknown_outputs full_token_errors
             shortest_excursion_full_ns shortest_excursion_track_ns}
    }
}

# A testbench's summary, each named figure printed exactly once. A run that stops before its
# summary, or prints a figure twice, gives no figure.
proc logic::summary {text {names {failures unknown_outputs}}} {
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (-?\\d+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "logic: the testbench printed [expr {[llength $found] / 2}] lines of $name, not one"
        }
        dict set figures $name [lindex $found 1]
    }
    return $figures
}

# Compiles and runs one testbench in folder. A failing testbench ends in \$fatal, so its exit
# status is not the verdict: the summary is.
proc logic::testbench {folder name sources names params} {
    set build [file join $folder $name.vvp]
    exec iverilog -g2012 -Wall -o $build {*}[lmap source $sources {file join $params::root $source}] 2>@1
    catch {exec vvp -n $build +prazo_params=$params 2>@1} text
    set handle [open [file join $folder $name.log] w]
    puts $handle $text
    close $handle
    return [logic::summary $text $names]
}

# MAIN
# Both testbenches run around the model, with parameters from the block runs at this corner.
proc logic::main {arguments} {
    variable benches
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/logic.tcl FOLDER"
    }
    set folder [file normalize [lindex $arguments 0]]
    set params [params::main [list [file join $folder params]]]

    foreach {name sources names} $benches {
        dict for {figure value} [logic::testbench $folder $name $sources $names $params] {
            puts "$figure = $value"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run logic::main $::argv
}
