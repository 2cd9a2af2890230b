namespace eval fold {}

# Magic extracts one MOS device per finger. Fingers that share gate, bulk, model, length and
# the pair of source and drain nets fold back into one device with the summed width and ng set
# to the finger count, the form of the schematic. Junction areas and perimeters follow the net
# that they sit on, whichever way round a finger was drawn. Every other line passes unchanged.
proc fold::parameters {words line} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
            error "fold: '$word' is no parameter in: $line"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

proc fold::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    error "fold: '$text' is no number"
}

proc fold::netlist {text} {
    set joined [regsub -all {\n\+} $text " "]
    set output {}
    set groups [dict create]
    set order {}
    foreach line [split $joined "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match -nocase x* [lindex $words 0]] || ![string match sg13_*mos $model]} {
            lappend output [list line $line]
            continue
        }
        lassign $words name drain gate source bulk
        set values [fold::parameters [lrange $words 6 end] $line]
        foreach required {w l} {
            if {![dict exists $values $required]} {
                error "fold: no $required= in: $line"
            }
        }
        foreach count {ng m} {
            if {[dict exists $values $count] && [dict get $values $count] != 1} {
                error "fold: a device with $count already set: $line"
            }
        }
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk $ends [fold::number [dict get $values l]]]
        if {![dict exists $groups $key]} {
            lappend output [list device $key]
            dict set groups $key [dict create drain [lindex $ends 0] source [lindex $ends 1] \
                name $name fingers 0 w 0.0 ad 0.0 pd 0.0 as 0.0 ps 0.0 extra {}]
        }
        set group [dict get $groups $key]
        dict incr group fingers
        dict set group w [expr {[dict get $group w] + [fold::number [dict get $values w]]}]
        set swapped [expr {$drain ne [dict get $group drain]}]
        foreach {here there} {ad as pd ps} {
            foreach {side value} [list $here [expr {$swapped ? $there : $here}] $there [expr {$swapped ? $here : $there}]] {
                if {[dict exists $values $value]} {
                    dict set group $side [expr {[dict get $group $side] + [fold::number [dict get $values $value]]}]
                }
            }
        }
        set extra [dict remove $values w l ad as pd ps ng m]
        if {[dict get $group fingers] > 1 && $extra ne [dict get $group extra]} {
            error "fold: fingers of one device differ in their other parameters: $line"
        }
        dict set group extra $extra
        dict set group l [dict get $values l]
        dict set groups $key $group
    }

    set lines {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        set fields [list [dict get $group name] [dict get $group drain] [lindex $value 1] \
            [dict get $group source] [lindex $value 2] [lindex $value 0]]
        foreach side {ad pd as ps} {
            lappend fields $side=[format %.6g [dict get $group $side]]
        }
        lappend fields w=[format %.6g [dict get $group w]] l=[dict get $group l] ng=[dict get $group fingers]
        dict for {name number} [dict get $group extra] {
            lappend fields $name=$number
        }
        lappend lines [join $fields " "]
    }
    return [join $lines "\n"]
}

proc fold::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: fold.tcl EXTRACTED.spice FOLDED.spice"
    }
    lassign $arguments source target
    if {![file readable $source]} {
        error "fold: no readable netlist $source"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set folded [fold::netlist $text]
    if {![regexp -line {^\.subckt} $folded]} {
        error "fold: $source holds no subcircuit"
    }
    set handle [open $target w]
    puts $handle "* Folded from $source by scripts/fold.tcl; do not edit."
    puts $handle $folded
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fold::main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
