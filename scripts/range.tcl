namespace eval range {}

# The last 'name = number' of a figure in one run's log.
proc range::figure {text name path} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] == 0} {
        error "range: $path has no $name"
    }
    set value [lindex $values end]
    if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
        error "range: $name in $path is '$value', not a number"
    }
    return $value
}

# Reads each corner's hyst_min_mv and hyst_max_mv from FOLDER/CORNER/post.log and returns the
# table with the worst corner for each limit, the smallest side and the largest.
proc range::measure {folder corners} {
    if {[llength $corners] < 2} {
        error "range: needs at least two corners, not '$corners'"
    }
    set table {}
    set lowest {}
    set highest {}
    foreach corner $corners {
        set path [file join $folder $corner post.log]
        if {![file readable $path]} {
            error "range: no readable $path"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set low [range::figure $text hyst_min_mv $path]
        set high [range::figure $text hyst_max_mv $path]
        if {$low > $high} {
            error "range: $path has a smallest side above its largest"
        }
        lappend table [list $corner $low $high]
        if {$lowest eq {} || $low < [lindex $lowest 1]} {
            set lowest [list $corner $low]
        }
        if {$highest eq {} || $high > [lindex $highest 1]} {
            set highest [list $corner $high]
        }
    }
    return [dict create table $table min_corner [lindex $lowest 0] min_mv [lindex $lowest 1] \
        max_corner [lindex $highest 0] max_mv [lindex $highest 1]]
}

# MAIN
# Fails when the worst corners are not the ones that the review configuration names, because
# its two hysteresis rows would then judge the wrong points.
proc range::main {arguments} {
    set folder [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {$folder eq "" || [llength $rest] != 6} {
        error "usage: tclsh scripts/range.tcl FOLDER -corners LIST -min_corner NAME -max_corner NAME"
    }
    set options [dict create]
    foreach {name value} $rest {
        set name [string trimleft $name -]
        if {$name ni {corners min_corner max_corner}} {
            error "usage: unknown option -$name"
        }
        dict set options $name $value
    }
    set result [range::measure $folder [dict get $options corners]]
    puts [format "%-16s %12s %12s" corner smallest_mv largest_mv]
    foreach row [dict get $result table] {
        puts [format "%-16s %12.3f %12.3f" {*}$row]
    }
    puts "min_corner = [dict get $result min_corner] ([dict get $result min_mv] mV)"
    puts "max_corner = [dict get $result max_corner] ([dict get $result max_mv] mV)"
    foreach limit {min_corner max_corner} {
        if {[dict get $result $limit] ne [dict get $options $limit]} {
            error "range: the worst corner for $limit is [dict get $result $limit], not [dict get $options $limit] as named"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {range::main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
