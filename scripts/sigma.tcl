namespace eval sigma {
    variable bench trip
    variable corner slow_cold
    variable config signoff/prazo.toml
    variable script scripts/sigma.tcl
    variable number {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
}

proc sigma::slurp {path} {
    if {![file readable $path] || ![file isfile $path]} {
        error "sigma: no readable file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# One line of values.csv as a list of fields; a field may be quoted and hold commas.
proc sigma::fields {line path number} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            set end [string first "\"" $rest 1]
            if {$end < 0} {
                error "sigma: $path line $number has an unclosed quote"
            }
            lappend fields [string range $rest 1 [expr {$end - 1}]]
            set rest [string range $rest [expr {$end + 1}] end]
            if {$rest eq ""} {
                break
            }
            if {[string index $rest 0] ne ","} {
                error "sigma: $path line $number has text after a quoted field"
            }
            set rest [string range $rest 1 end]
        } else {
            set end [string first "," $rest]
            if {$end < 0} {
                lappend fields $rest
                break
            }
            lappend fields [string range $rest 0 [expr {$end - 1}]]
            set rest [string range $rest [expr {$end + 1}] end]
        }
    }
    return $fields
}

# The rows of values.csv: row name -> {where value unit netlist}. A row given twice fails.
proc sigma::rows {path} {
    set lines [split [string trim [sigma::slurp $path]] "\n"]
    set header [sigma::fields [string trimright [lindex $lines 0] "\r"] $path 1]
    if {$header ne {row where value unit netlist}} {
        error "sigma: $path does not start with the header row,where,value,unit,netlist"
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [sigma::fields [string trimright $line "\r"] $path $number]
        if {[llength $fields] != 5} {
            error "sigma: $path line $number holds [llength $fields] fields, not 5"
        }
        set name [lindex $fields 0]
        if {[dict exists $rows $name] && [string match trip_sigma_* $name]} {
            error "sigma: $path gives $name twice"
        }
        dict set rows $name [lrange $fields 1 end]
    }
    return $rows
}

# The last 'name = number' of a figure in one sample's post.log.
proc sigma::figure {text name path} {
    variable number
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] == 0} {
        error "sigma: $path has no $name"
    }
    set value [lindex $values end]
    if {![regexp $number $value]} {
        error "sigma: $name in $path is '$value', which is no figure"
    }
    return $value
}

proc sigma::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# The sample sigma, over N - 1, as signoff gives it for statistic = "sigma".
proc sigma::deviation {values} {
    set mean [sigma::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc sigma::correlation {first second} {
    set a [sigma::mean $first]
    set b [sigma::mean $second]
    set ab 0.0
    set aa 0.0
    set bb 0.0
    foreach x $first y $second {
        set ab [expr {$ab + ($x - $a) * ($y - $b)}]
        set aa [expr {$aa + ($x - $a) ** 2}]
        set bb [expr {$bb + ($y - $b) ** 2}]
    }
    if {$aa <= 0 || $bb <= 0} {
        error "sigma: a trip point does not move over the samples, so it has no correlation"
    }
    expr {$ab / sqrt($aa * $bb)}
}

# Reads a spec folder of 'signoff run' or 'signoff sim' and returns the rows' sigmas (up.k and
# down.k, mV) and each comparator's correlation over the samples. The samples' own sigmas must
# equal the rows, so that a folder mixed from two runs fails.
proc sigma::measure {folder samples} {
    variable bench
    variable corner
    variable number
    if {![string is integer -strict $samples] || $samples < 3} {
        error "sigma: the sample count '$samples' is not a whole number of at least 3"
    }
    set rows [sigma::rows [file join $folder values.csv]]
    set result [dict create samples $samples]
    set where "$corner, sigma of $samples samples"
    set netlists {}
    for {set k 0} {$k < 8} {incr k} {
        foreach side {up down} {
            set name trip_sigma_$side$k
            if {![dict exists $rows $name]} {
                error "sigma: [file join $folder values.csv] has no row $name"
            }
            lassign [dict get $rows $name] at value unit netlist
            if {$at ne $where} {
                error "sigma: $name is given at '$at', not at '$where'"
            }
            if {$unit ne "mV"} {
                error "sigma: $name is given in '$unit', not in mV"
            }
            if {![regexp $number $value] || $value <= 0} {
                error "sigma: $name is '$value', which is no positive figure"
            }
            dict set result $side.$k $value
            lappend netlists $netlist
        }
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        error "sigma: the sigma rows come from more than one netlist: $netlists"
    }
    dict set result netlist [lindex $netlists 0]

    # The samples, numbered 1 to N, and no other.
    set found [glob -nocomplain -types d -directory [file join $folder $bench] ${corner}_sample_*]
    set numbers [lsort -integer [lmap path $found {
        if {![regexp "_sample_(\[0-9\]+)\$" $path -> n]} continue
        set n
    }]]
    set wanted {}
    for {set i 1} {$i <= $samples} {incr i} {
        lappend wanted $i
    }
    if {$numbers ne $wanted} {
        error "sigma: [file join $folder $bench] holds [llength $numbers] sample folders of $corner, not samples 1 to $samples"
    }
    set trips [dict create]
    foreach i $wanted {
        set path [file join $folder $bench ${corner}_sample_$i post.log]
        set text [sigma::slurp $path]
        for {set k 0} {$k < 8} {incr k} {
            foreach side {up down} {
                dict lappend trips $side.$k [sigma::figure $text $side${k}_mv $path]
            }
        }
    }
    for {set k 0} {$k < 8} {incr k} {
        foreach side {up down} {
            set own [sigma::deviation [dict get $trips $side.$k]]
            set row [dict get $result $side.$k]
            if {abs($own - $row) > 1e-6 + 1e-6 * $row} {
                error "sigma: the samples give trip_sigma_$side$k [format %.6f $own] mV and values.csv [format %.6f $row] mV, so they are not of one run"
            }
        }
        dict set result correlation.$k [sigma::correlation [dict get $trips up.$k] [dict get $trips down.$k]]
    }
    return $result
}

# The pooled correlation of the eight comparators, the mean of their Fisher z.
proc sigma::pooled {result} {
    set sum 0.0
    for {set k 0} {$k < 8} {incr k} {
        set r [dict get $result correlation.$k]
        if {abs($r) >= 1.0} {
            error "sigma: comparator $k's up and down trip points have a correlation of $r"
        }
        set sum [expr {$sum + 0.5 * log((1.0 + $r) / (1.0 - $r))}]
    }
    expr {tanh($sum / 8.0)}
}

# The sigma file that the model reads (+prazo_sigma=FILE), in V.
proc sigma::text {result folder} {
    variable bench
    variable corner
    variable config
    variable script
    set samples [dict get $result samples]
    set lines [list "# Generated by $script ('make sigma') from the $bench bench of $config at $corner,\
$samples samples (rows trip_sigma_up0 to trip_sigma_down7 of $folder). Do not edit."]
    lappend lines "# These are the sigmas of $corner, the one Monte Carlo corner in CI, and the model applies them at"
    lappend lines "# every corner. sigma_up k and sigma_down k are the sample sigmas (over N - 1) of comparator k's"
    lappend lines "# rising and falling trip points in V, and correlation is that of the two, pooled over the eight"
    lappend lines "# comparators (mean Fisher z), whose own figures follow."
    set own {}
    for {set k 0} {$k < 8} {incr k} {
        lappend own [format "%d: %.3f" $k [dict get $result correlation.$k]]
    }
    lappend lines "# [join $own {, }]"
    lappend lines [format "%-12s %s" corner $corner]
    lappend lines [format "%-12s %d" samples $samples]
    for {set k 0} {$k < 8} {incr k} {
        foreach side {up down} {
            lappend lines [format "%-12s %d %.4e" sigma_$side $k [expr {1e-3 * [dict get $result $side.$k]}]]
        }
    }
    lappend lines [format "%-12s %.3f" correlation [sigma::pooled $result]]
    return "[join $lines \n]\n"
}

proc sigma::main {arguments} {
    set samples 30
    lassign $arguments folder out
    set rest [lrange $arguments 2 end]
    if {$folder eq "" || $out eq "" || [llength $rest] % 2} {
        error "usage: tclsh scripts/sigma.tcl SPEC_FOLDER OUT_FILE \[-samples N\]"
    }
    foreach {name value} $rest {
        if {$name ne "-samples"} {
            error "usage: unknown option $name"
        }
        set samples $value
    }
    set result [sigma::measure $folder $samples]
    set text [sigma::text $result $folder]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    for {set k 0} {$k < 8} {incr k} {
        puts [format "comparator %d: sigma up %.3f mV, down %.3f mV, correlation %.3f" $k \
            [dict get $result up.$k] [dict get $result down.$k] [dict get $result correlation.$k]]
    }
    puts [format "pooled correlation %.3f" [sigma::pooled $result]]
    puts "sigma: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sigma::main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
