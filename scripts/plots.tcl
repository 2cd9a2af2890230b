source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval plots {}

# Writes one gnuplot script and runs it. Every plot carries its generator in its title.
proc plots::gnuplot {script} {
    set path [file join [pwd] build plots plot.gp]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $script
    close $handle
    exec gnuplot $path
}

# Columns of a table as a data file for gnuplot, with time scaled by timeScale.
proc plots::data {table names path timeScale} {
    set time [waves::column $table [waves::scale $table]]
    set columns [lmap name $names {waves::column $table $name}]
    set handle [open $path w]
    for {set i 0} {$i < [llength $time]} {incr i} {
        set row [list [expr {[lindex $time $i] * $timeScale}]]
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

# CROSSINGS
# VIN on top, the eight outputs below it, each shifted by its index so that they do not overlap.
proc plots::crossing {file output vdd} {
    set table [waves::read $file]
    set names {v(vin) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)}
    set data [file join [pwd] build plots crossing.dat]
    file mkdir [file dirname $data]
    plots::data $table $names $data 1e3
    set lines {}
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "'$data' using 1:(\$[expr {$k + 3}] / $vdd * 0.8 + $k) with lines lw 1 title ''"
    }
    plots::gnuplot [string cat \
        "set terminal pngcairo noenhanced size 800,560 font 'sans,10'\n" \
        "set output '$output'\n" \
        "set multiplot layout 2,1 title 'Level crossings of a 1 kHz sine at tt, extracted bank (scripts/plots.tcl)'\n" \
        "set xrange \[0:2.05\]\nset size 1,0.35\nset origin 0,0.62\nset ylabel 'VIN (V)'\nset format x ''\nset grid\n" \
        "set ytics (0.12, 0.16, 0.20, 0.24, 0.28, 0.32, 0.36, 0.40)\n" \
        "plot '$data' using 1:2 with lines lw 2 title ''\n" \
        "set size 1,0.6\nset origin 0,0\nset format x '%g'\nset xlabel 'time (ms)'\n" \
        "set ylabel 'OUT0 to OUT7'\nset ytics 1\nset yrange \[-0.2:8\]\n" \
        "plot [join $lines ", "]\n" \
        "unset multiplot\n"]
}

# TOKENS
# The tracking sweep: VIN over the eight levels, the level that the tokens report, and a
# close view of UP, DN and LEVEL around the first moves.
proc plots::tokens {file output vdd} {
    set table [waves::read $file]
    set names {v(vin) v(up) v(dn) v(level0) v(level1) v(level2) v(level3) v(tracking)}
    set data [file join [pwd] build plots tokens.dat]
    file mkdir [file dirname $data]
    plots::data $table $names $data 1e6
    set level "((\$5 > $vdd / 2) + 2 * (\$6 > $vdd / 2) + 4 * (\$7 > $vdd / 2) + 8 * (\$8 > $vdd / 2))"
    plots::gnuplot [string cat \
        "set terminal pngcairo noenhanced size 800,640 font 'sans,10'\n" \
        "set output '$output'\n" \
        "set multiplot layout 3,1 title 'TRACK mode tokens under a 2 mV/us sweep at tt, extracted leaves (scripts/plots.tcl)'\n" \
        "set grid\nset lmargin 10\nset xrange \[0:400\]\nset format x ''\n" \
        "set ylabel 'VIN (V)'\nset ytics (0.12, 0.16, 0.20, 0.24, 0.28, 0.32, 0.36, 0.40)\nset yrange \[0.06:0.46\]\n" \
        "plot '$data' using 1:2 with lines lw 2 title ''\n" \
        "set format x '%g'\nset xlabel 'time (us)'\nset ylabel 'LEVEL'\nset ytics 1\nset yrange \[-0.5:8.5\]\n" \
        "plot '$data' using 1:$level with steps lw 2 title ''\n" \
        "set xrange \[55:63\]\nset yrange \[-0.5:5.5\]\nset ylabel 'first move'\n" \
        "set ytics ('DN' 0.5, 'UP' 2, 'LEVEL' 4)\n" \
        "plot '$data' using 1:(\$4 / $vdd * 0.8) with lines lw 2 title 'DN', " \
        "'$data' using 1:(\$3 / $vdd * 0.8 + 1.5) with lines lw 2 title 'UP', " \
        "'$data' using 1:($level * 0.5 + 3) with steps lw 2 title 'LEVEL (0.5 a step)'\n" \
        "unset multiplot\n"]
}

# HYSTERESIS
# Each comparator's rising and falling trip point less its level, from the trip bench's figures
# at each corner (post.log of the run).
proc plots::hysteresis {output args} {
    set data [file join [pwd] build plots hysteresis.dat]
    file mkdir [file dirname $data]
    set handle [open $data w]
    set series {}
    set index 0
    foreach {corner log} $args {
        set text [plots::slurp $log]
        for {set k 0} {$k < 8} {incr k} {
            if {![regexp "up${k}_mv = (\\S+)" $text -> up] || ![regexp "down${k}_mv = (\\S+)" $text -> down]} {
                error "plots: $log has no trip points of comparator $k"
            }
            puts $handle "$k $up $down"
        }
        puts $handle "\n"
        lappend series "'$data' index $index using 1:2 with linespoints pt 7 title '$corner rising'"
        lappend series "'$data' index $index using 1:3 with linespoints pt 5 title '$corner falling'"
        incr index
    }
    close $handle
    plots::gnuplot [string cat \
        "set terminal pngcairo noenhanced size 800,420 font 'sans,10'\n" \
        "set output '$output'\n" \
        "set title 'Trip points less the ideal level, extracted bank, 0.4 mV/us ramps, no mismatch (scripts/plots.tcl)'\n" \
        "set xlabel 'comparator'\nset ylabel 'mV'\nset grid\nset key outside right\n" \
        "set yrange \[-18:18\]\nset xtics 1\n" \
        "plot [join $series ", "], 4 dt 2 lc rgb 'gray' title 'limits', -4 dt 2 lc rgb 'gray' title '', 16 dt 2 lc rgb 'gray' title '', -16 dt 2 lc rgb 'gray' title ''\n"]
}

# WAKE-UP
proc plots::wake {file output vdd} {
    set table [waves::read $file]
    set names {v(wake) v(ready) v(fault) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)}
    set data [file join [pwd] build plots wake.dat]
    file mkdir [file dirname $data]
    plots::data $table $names $data 1e6
    set lines {}
    set labels {}
    set position 10
    foreach name $names column {2 3 4 5 6 7 8 9 10 11 12} {
        lappend lines "'$data' using 1:(\$$column / $vdd * 0.8 + $position) with lines lw 1 title ''"
        lappend labels "\"[string toupper [string range $name 2 end-1]]\" $position"
        incr position -1
    }
    plots::gnuplot [string cat \
        "set terminal pngcairo noenhanced size 800,480 font 'sans,10'\n" \
        "set output '$output'\n" \
        "set title 'Wake-up at slow_cold with VIN 2 mV above level 3, extracted bank (scripts/plots.tcl)'\n" \
        "set xlabel 'time (us)'\nset grid x\nset yrange \[-0.5:11\]\n" \
        "set ytics ([join $labels ", "])\n" \
        "plot [join $lines ", "]\n"]
}

# MONTE CARLO SPREAD
# Every sample's sixteen trip points less the level, from the trip bench's post.log of each
# sample, with the rising points shifted right of each comparator and the falling ones left.
proc plots::spread {output logs} {
    if {[llength $logs] == 0} {
        error "plots: no Monte Carlo samples of the trip bench"
    }
    set data [file join [pwd] build plots spread.dat]
    set handle [open $data w]
    foreach log $logs {
        set text [plots::slurp $log]
        for {set k 0} {$k < 8} {incr k} {
            if {![regexp "up${k}_mv = (\\S+)" $text -> up] || ![regexp "down${k}_mv = (\\S+)" $text -> down]} {
                close $handle
                error "plots: $log has no trip points of comparator $k"
            }
            puts $handle "[expr {$k + 0.12}] $up [expr {$k - 0.12}] $down"
        }
    }
    close $handle
    plots::gnuplot [string cat \
        "set terminal pngcairo noenhanced size 800,420 font 'sans,10'\n" \
        "set output '$output'\n" \
        "set title 'Trip points less the level, [llength $logs] mismatch samples at slow_cold, extracted bank (scripts/plots.tcl)'\n" \
        "set xlabel 'comparator'\nset ylabel 'mV'\nset grid\nset key outside right\n" \
        "set xrange \[-0.5:7.5\]\nset xtics 1\nset yrange \[-25:25\]\n" \
        "plot '$data' using 1:2 with points pt 7 ps 0.5 title 'rising', '$data' using 3:4 with points pt 5 ps 0.5 title 'falling'\n"]
}

# DELAY AGAINST RAMP RATE
# The slice's measured delays at each corner, with the model's law through its 1 mV/us delay.
proc plots::rates {output args} {
    set data [file join [pwd] build plots rates.dat]
    set handle [open $data w]
    set series {}
    set index 0
    foreach {corner log params} $args {
        set text [plots::slurp $log]
        foreach rate {0.1 0.2 0.4 1 2 5 10} {
            set name [string map {. p} $rate]
            if {![regexp "up_${name}_us = (\\S+)" $text -> up] || ![regexp "down_${name}_us = (\\S+)" $text -> down]} {
                close $handle
                error "plots: $log has no delays at $rate mV/us"
            }
            puts $handle "$rate $up $down"
        }
        puts $handle "\n"
        if {![regexp -line {^delay_up\s+3\s+(\S+)} [plots::slurp $params] -> reference]} {
            close $handle
            error "plots: $params has no delay of comparator 3"
        }
        lappend series "'$data' index $index using 1:2 with points pt 7 title '$corner rising'"
        lappend series "'$data' index $index using 1:3 with points pt 5 title '$corner falling'"
        lappend series "[expr {$reference * 1e6}] * x**(-1.0/3) dt 2 title '$corner model'"
        incr index
    }
    close $handle
    plots::gnuplot [string cat \
        "set terminal pngcairo noenhanced size 800,420 font 'sans,10'\n" \
        "set output '$output'\n" \
        "set title 'Slice delay at level 3 against ramp rate, schematic with drawn wiring (scripts/plots.tcl)'\n" \
        "set xlabel 'ramp rate (mV/us)'\nset ylabel 'delay (us)'\nset logscale xy\nset grid\nset key outside right\n" \
        "set xrange \[0.08:12\]\n" \
        "plot [join $series ", "]\n"]
}

# POWER SPLIT
# Awake power of each block with every input at the bottom of its range, from the model's
# block runs. The ladder's share is its current times the reference difference, because VREFL
# takes back the current that VREFH delivers, as the power bench counts it.
proc plots::power {output args} {
    set data [file join [pwd] build plots power.dat]
    set handle [open $data w]
    foreach {corner params} $args {
        set text [plots::slurp $params]
        set values [dict create]
        foreach name {vdd vrefh vrefl current_ladder current_bias current_slices current_outputs} {
            if {![regexp -line "^$name\\s+(\\S+)" $text -> value]} {
                close $handle
                error "plots: $params has no $name"
            }
            dict set values $name $value
        }
        dict with values {
            puts $handle [format "%s %.4f %.4f %.4f %.4f" $corner [expr {1e6 * $current_ladder * ($vrefh - $vrefl)}] \
                [expr {1e6 * $current_bias * $vdd}] [expr {1e6 * $current_slices * $vdd}] [expr {1e6 * $current_outputs * $vdd}]]
        }
    }
    close $handle
    plots::gnuplot [string cat \
        "set terminal pngcairo noenhanced size 800,420 font 'sans,10'\n" \
        "set output '$output'\n" \
        "set title 'Awake power by block, model block runs, worst static input (scripts/plots.tcl)'\n" \
        "set ylabel 'uW'\nset grid y\nset key outside right\n" \
        "set style data histograms\nset style histogram rowstacked\nset style fill solid 0.8 border -1\nset boxwidth 0.6\n" \
        "plot '$data' using 2:xtic(1) title 'ladder', '' using 3 title 'bias and I_B', '' using 4 title 'eight slices', '' using 5 title 'output stages'\n"]
}

proc plots::slurp {path} {
    if {![file readable $path]} {
        error "plots: no readable file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc plots::main {arguments} {
    lassign [waves::options $arguments 0 {crossing tracking wake trip_tt trip_slow_cold trip_fast_hot samples rates params out}] files options
    set out [dict get $options out]
    set params [dict get $options params]
    plots::spread [file join $out trip_spread.png] [lsort [glob -nocomplain [dict get $options samples]]]
    set rates {}
    set powers {}
    foreach corner {tt slow_cold fast_hot} {
        lappend rates $corner [file join [dict get $options rates] rates_$corner.log] [file join $params $corner.txt]
        lappend powers $corner [file join $params $corner.txt]
    }
    plots::rates [file join $out delay_rates.png] {*}$rates
    plots::power [file join $out power_split.png] {*}$powers
    plots::crossing [dict get $options crossing] [file join $out crossing_tt.png] 1.2
    plots::wake [dict get $options wake] [file join $out wake_slow_cold.png] 1.08
    plots::tokens [dict get $options tracking] [file join $out tokens_tt.png] 1.2
    plots::hysteresis [file join $out hysteresis.png] \
        tt [dict get $options trip_tt] slow_cold [dict get $options trip_slow_cold] fast_hot [dict get $options trip_fast_hot]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run plots::main $::argv
}
