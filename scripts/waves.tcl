namespace eval waves {}

# READING
# Tables come from ngspice's wrdata with wr_singlescale and wr_vecnames set: a header line of
# vector names, then one row of numbers per point.
proc waves::read {path} {
    if {![file readable $path]} {
        error "waves: no readable file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set names {}
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$names eq {}} {
            set names [regexp -all -inline {\S+} $line]
            foreach name $names {
                if {[string is double -strict $name]} {
                    error "waves: $path has no header line of vector names"
                }
            }
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waves: $path line $number has [llength $values] values for [llength $names] names"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "waves: $path line $number holds '$value', which is no number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "waves: $path holds fewer than two points"
    }

    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

proc waves::column {table name} {
    if {![dict exists $table $name]} {
        error "waves: no vector $name (there are [dict keys $table])"
    }
    return [dict get $table $name]
}

proc waves::scale {table} {
    return [lindex [dict keys $table] 0]
}

# CROSSINGS
# Each crossing of the threshold as {x rise} or {x fall}, at the linearly interpolated x.
# A point exactly on the threshold counts as high.
proc waves::crossings {xs ys threshold} {
    set found {}
    set lastX [lindex $xs 0]
    set lastHigh [expr {[lindex $ys 0] >= $threshold}]
    set lastY [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set high [expr {$y >= $threshold}]
        if {$high != $lastHigh} {
            set share [expr {($threshold - $lastY) / double($y - $lastY)}]
            set at [expr {$lastX + $share * ($x - $lastX)}]
            lappend found [list $at [expr {$high ? "rise" : "fall"}]]
        }
        set lastX $x
        set lastY $y
        set lastHigh $high
    }
    return $found
}

proc waves::value_at {xs ys at} {
    if {$at < [lindex $xs 0] || $at > [lindex $xs end]} {
        error "waves: $at lies outside the run ([lindex $xs 0] to [lindex $xs end])"
    }
    set lastX [lindex $xs 0]
    set lastY [lindex $ys 0]
    foreach x $xs y $ys {
        if {$x >= $at} {
            if {$x == $lastX} {
                return $y
            }
            return [expr {$lastY + ($y - $lastY) * ($at - $lastX) / double($x - $lastX)}]
        }
        set lastX $x
        set lastY $y
    }
    return [lindex $ys end]
}

# Trapezoidal mean of ys over [from, to].
proc waves::mean {xs ys from to} {
    if {$to <= $from} {
        error "waves: empty window $from to $to"
    }
    if {$from < [lindex $xs 0] || $to > [lindex $xs end]} {
        error "waves: window $from to $to reaches outside the run ([lindex $xs 0] to [lindex $xs end])"
    }
    set area 0.0
    set lastX $from
    set lastY [waves::value_at $xs $ys $from]
    foreach x $xs y $ys {
        if {$x <= $from} {
            continue
        }
        if {$x >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($y + $lastY) * ($x - $lastX)}]
        set lastX $x
        set lastY $y
    }
    set endY [waves::value_at $xs $ys $to]
    set area [expr {$area + 0.5 * ($endY + $lastY) * ($to - $lastX)}]
    return [expr {$area / ($to - $from)}]
}

# LEVELS AND TRIP POINTS
proc waves::levels {vrefl vrefh} {
    set levels {}
    for {set k 0} {$k < 8} {incr k} {
        lappend levels [expr {$vrefl + $k * ($vrefh - $vrefl) / 7.0}]
    }
    return $levels
}

# Static trip points from a DC sweep of VIN up and one down: a dict of k to {up down} in volts.
# The points either side of a flip may lie at most resolution apart, so that a sweep that
# jumped over a flip cannot pass for a measured trip point.
proc waves::trips {upTable downTable vdd {resolution 0.2e-3}} {
    set half [expr {$vdd / 2.0}]
    set trips [dict create]
    for {set k 0} {$k < 8} {incr k} {
        foreach table [list $upTable $downTable] sense {rise fall} name {up down} {
            set vin [waves::column $table v(vin)]
            set out [waves::column $table v(out$k)]
            set found {}
            set previous [lindex $vin 0]
            set wasHigh [expr {[lindex $out 0] >= $half}]
            foreach x $vin y $out {
                set high [expr {$y >= $half}]
                if {$high != $wasHigh && ($high ? "rise" : "fall") eq $sense} {
                    if {abs($x - $previous) > $resolution} {
                        error "waves: out$k flips between VIN points [expr {abs($x - $previous) * 1e3}] mV apart, more than the resolution"
                    }
                    set found [lindex [waves::crossings [list $previous $x] [list $lastY $y] $half] 0 0]
                    break
                }
                set previous $x
                set lastY $y
                set wasHigh $high
            }
            if {$found eq {}} {
                error "waves: out$k never [expr {$sense eq "rise" ? "rises" : "falls"}] in the $name sweep"
            }
            set $name $found
        }
        dict set trips $k [list $up $down]
    }
    return $trips
}

# OPTIONS
# Reads -name value pairs after the positional arguments; every name in wanted is required.
proc waves::options {arguments positional wanted} {
    if {[llength $arguments] < $positional} {
        error "usage: needs $positional file arguments, then [join [lmap name $wanted {string cat -$name " value"}] " "]"
    }
    set files [lrange $arguments 0 [expr {$positional - 1}]]
    set rest [lrange $arguments $positional end]
    if {[llength $rest] % 2} {
        error "usage: option without a value in '$rest'"
    }
    set options [dict create]
    foreach {name value} $rest {
        set name [string trimleft $name -]
        if {$name ni $wanted} {
            error "usage: unknown option -$name"
        }
        dict set options $name $value
    }
    foreach name $wanted {
        if {![dict exists $options $name]} {
            error "usage: -$name is required"
        }
    }
    return [list $files $options]
}

proc waves::number {options name} {
    set value [dict get $options $name]
    if {![string is double -strict $value]} {
        error "usage: -$name takes a number, not '$value'"
    }
    return $value
}

# Runs a measurement's main proc and turns any error into a message and exit status 1, so a
# bench whose input is missing or garbled prints no figure and fails.
proc waves::run {main arguments} {
    if {[catch {$main $arguments} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
