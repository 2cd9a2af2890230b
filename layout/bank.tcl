set here [file dirname [file normalize [info script]]]
source [file join $here ladder.tcl]
source [file join $here slice.tcl]

namespace eval bank {
    proc rect {layer x1 y1 x2 y2} {
        box values $x1 $y1 $x2 $y2
        paint $layer
    }

    # Via from metal(top - 1) to metal(top) on a 0.5 um pad.
    proc via {x y top} {
        set below [expr {$top - 1}]
        rect metal$below [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect metal$top [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via$below [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    proc pin {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        box values $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }

    proc place {cell name x y} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }
}

# FLOORPLAN
# The ladder (46 um high) lies at the bottom, the VIN bus above it, and the slices above that
# at a pitch of 40 um, each over its own ladder segment. Tap k rises at x = 40k + 23 into slice
# k's reference input, and tap 7 is the VREFH line. Slices are 28 um high, with VDD at their
# bottom edge and VSS at their top edge, and their OUTB leaves at the top. Slice k's enable
# EN_COMPk is a Metal3 stub at x = 40k + 37 on the slice's bottom edge, reached from above.
proc draw_bank {} {
    set ladderTop 46.0
    set row 50.0
    set rowTop [expr {$row + 28.0}]
    set busLow 47.5
    set busHigh 48.5

    draw_ladder
    draw_slice
    load bank -silent
    box values -10 -10 340 100
    select area
    delete

    bank::place ladder ladder 0 0
    for {set k 0} {$k < 8} {incr k} {
        bank::place comparator slice$k [expr {40 * $k}] $row
    }

    # VIN BUS
    bank::rect metal3 0 $busLow 320 $busHigh
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k + 17}]
        bank::rect metal2 [expr {$x - 0.25}] [expr {$busLow + 0.25}] [expr {$x + 0.25}] $row
        bank::via $x [expr {$busLow + 0.5}] 3
    }

    # TAPS
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k + 23}]
        bank::rect metal2 [expr {$x - 0.25}] $ladderTop [expr {$x + 0.25}] $row
    }

    # VSS STRAPS
    # Metal2 at each end joins the ladder's rail to the slices' VSS rail, past the VDD rail.
    foreach {left right} {-4 -2 322 324} {
        set outer [expr {$left < 0 ? $left : 320}]
        set inner [expr {$left < 0 ? 0 : $right}]
        bank::rect metal1 $outer 0 $inner 2.0
        bank::rect metal1 $outer [expr {$rowTop - 1.6}] $inner $rowTop
        bank::rect metal2 $left 0 $right $rowTop
        foreach y [list 0.5 1.5 [expr {$rowTop - 1.1}]] {
            foreach x [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
                bank::via $x $y 2
            }
        }
    }

    # PORTS
    bank::pin VIN metal3 0 $busLow 1 $busHigh 1
    bank::pin VREFH metal2 302.75 $ladderTop 303.25 [expr {$ladderTop + 0.5}] 2
    bank::pin VREFL metal2 3.75 0 4.25 0.5 3
    bank::pin EN_LADDER metal2 7.75 0 8.25 0.5 4
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k + 37}]
        bank::pin EN_COMP$k metal3 [expr {$x - 0.25}] [expr {$row + 0.2}] [expr {$x + 0.25}] [expr {$row + 0.7}] [expr {5 + $k}]
    }
    bank::pin VBP metal3 0 [expr {$row + 0.95}] 1 [expr {$row + 1.45}] 13
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k + 20}]
        bank::pin OUTB$k metal2 [expr {$x - 0.25}] [expr {$rowTop - 0.5}] [expr {$x + 0.25}] $rowTop [expr {14 + $k}]
    }
    bank::pin VDD metal1 0 $row 1 [expr {$row + 1.6}] 22
    bank::pin VSS metal1 -4 0 -2 2.0 23
    select clear
}

draw_bank
writeall force
gds write bank_magic.gds
quit -noprompt
