package require tcltest

# Known misses are rows 'test.NAME reason' of signoff/pending. They are printed and do not fail
# the run, while any other failure does.
set here [file dirname [file normalize [info script]]]
set misses [dict create]
set pending [file join $here .. signoff pending]
if {[file readable $pending]} {
    set handle [open $pending r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^test\.(\S+)\s+(.+)$} [string trim $line] -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

set scratch [file join $here .. build tests]
file delete -force $scratch
file mkdir $scratch
set log [file join $scratch tcltest.log]
tcltest::configure -singleproc 1 -testdir $here -tmpdir $scratch -verbose {pass error} -outfile $log

# Test bodies run at global scope, so the runner keeps its own names in a namespace.
namespace eval runner {}
set runner::files [lsort [glob -directory $here *.test]]
foreach runner::file $runner::files {
    if {[catch {source $runner::file} runner::message]} {
        puts "error: $runner::file did not run: $runner::message"
        exit 1
    }
}
close $tcltest::outputChannel

set handle [open $log r]
set text [read $handle]
close $handle
puts -nonewline $text

# Every file must reach its own summary, or one that stopped early would pass unseen.
foreach runner::file $runner::files {
    set runner::name [file tail $runner::file]
    if {![regexp -line "^[string map {. \\.} $runner::name]:\\s+Total\\s+\\d+" $text]} {
        puts "error: $runner::name printed no summary line, so some of its cases did not run"
        exit 1
    }
}

set passed [regexp -all -line {^\+\+\+\+ \S+ PASSED} $text]
set failedNames [lmap {whole name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $text] {set name}]
set failedNames [lsort -unique $failedNames]
set unexpected {}
foreach name $failedNames {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unexpected $name
    }
}
dict for {name reason} $misses {
    if {$name ni $failedNames} {
        puts "listed miss now passes or is gone: $name"
        lappend unexpected $name
    }
}
puts "[llength $failedNames] failed of [expr {$passed + [llength $failedNames]}] cases, [llength [dict keys $misses]] listed as misses"
puts "$passed passed, [llength $failedNames] failed"
if {$passed == 0 || [llength $unexpected]} {
    exit 1
}
