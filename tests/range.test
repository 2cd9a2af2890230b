package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts range.tcl]

# One folder of post.log files, a corner each, with the given smallest and largest sides.
set range_folders {}

proc range_folder {name rows} {
    lappend ::range_folders $name
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    foreach {corner text} $rows {
        file mkdir [file join $folder $corner]
        set handle [open [file join $folder $corner post.log] w]
        puts $handle $text
        close $handle
    }
    return $folder
}

test range-worst "the worst corner for each limit, in both orders" -body {
    set first [range::measure [range_folder first {
        a "hyst_min_mv = 9.5\nhyst_max_mv = 10.3"
        b "hyst_min_mv = 14.4\nhyst_max_mv = 15.1"}] {a b}]
    set second [range::measure [range_folder second {
        b "hyst_min_mv = 14.4\nhyst_max_mv = 15.1"
        a "hyst_min_mv = 9.5\nhyst_max_mv = 10.3"}] {b a}]
    list [dict get $first min_corner] [dict get $first max_corner] \
        [dict get $second min_corner] [dict get $second max_corner] [dict get $second max_mv]
} -result {a b a b 15.1}

test range-last-value "a figure printed twice counts at its last value" -body {
    set result [range::measure [range_folder twice {
        a "hyst_min_mv = 1.0\nhyst_min_mv = 9.0\nhyst_max_mv = 11.0"
        b "hyst_min_mv = 8.0\nhyst_max_mv = 12.0"}] {a b}]
    list [dict get $result min_corner] [dict get $result min_mv]
} -result {b 8.0}

test range-missing-log "a corner without its log fails" -body {
    range::measure [range_folder missing {a "hyst_min_mv = 9.5\nhyst_max_mv = 10.3"}] {a b}
} -returnCodes error -match glob -result {range: no readable *}

test range-missing-figure "a log without a side fails" -body {
    range::measure [range_folder nofigure {
        a "hyst_min_mv = 9.5"
        b "hyst_min_mv = 9.5\nhyst_max_mv = 10.3"}] {a b}
} -returnCodes error -match glob -result {range: * has no hyst_max_mv}

test range-garbled "a garbled figure fails" -body {
    range::measure [range_folder garbled {
        a "hyst_min_mv = nan\nhyst_max_mv = 10.3"
        b "hyst_min_mv = 9.5\nhyst_max_mv = 10.3"}] {a b}
} -returnCodes error -match glob -result {range: hyst_min_mv in * is 'nan', not a number}

test range-swapped "a smallest side above the largest fails" -body {
    range::measure [range_folder swapped {
        a "hyst_min_mv = 12.0\nhyst_max_mv = 10.3"
        b "hyst_min_mv = 9.5\nhyst_max_mv = 10.3"}] {a b}
} -returnCodes error -match glob -result {range: * has a smallest side above its largest}

test range-named "worst corners other than the named ones fail" -body {
    set folder [range_folder named {
        a "hyst_min_mv = 9.5\nhyst_max_mv = 10.3"
        b "hyst_min_mv = 14.4\nhyst_max_mv = 15.1"}]
    range::main [list $folder -corners {a b} -min_corner a -max_corner a]
} -returnCodes error -output "corner            smallest_mv   largest_mv\na                       9.500       10.300\nb                      14.400       15.100\nmin_corner = a (9.5 mV)\nmax_corner = b (15.1 mV)\n" \
    -result {range: the worst corner for max_corner is b, not a as named}

foreach name $range_folders {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
