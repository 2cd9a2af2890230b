namespace eval prazo {
    proc rect {layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    # Cut layer between metal(n) and metal(n + 1).
    variable cuts {1 m2contact 2 m3contact 3 via3 4 via4}

    # Via stack from metal(bottom) to metal(top) on 0.5 um pads.
    proc stack {x y bottom top} {
        variable cuts
        for {set n $bottom} {$n <= $top} {incr n} {
            rect metal$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            if {$n < $top} {
                rect [dict get $cuts $n] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
        }
    }

    # Vertical Metal4 lane, 0.5 um wide, centred on x.
    proc lane {x y1 y2} {
        rect metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    }

    # Horizontal Metal3 wire, 0.5 um high, centred on y.
    proc wire3 {x1 x2 y} {
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }

    # A pin with its LEF direction and use.
    proc pin {name layer x1 y1 x2 y2 index direction use} {
        rect $layer $x1 $y1 $x2 $y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $index
        port class $direction
        port use $use
    }

    proc place {cell name x y} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }
}

# FLOORPLAN
# The bank (320 um of slices over the ladder, with its VSS straps out to x = -4 and 324) sits
# at the origin, the eight output stages on its top edge at the slice pitch, so that each OUTBk
# runs straight into its stage's IN and the two VSS rails abut, and the bias block at the left
# end. Between the bias block and the bank, Metal4 lanes carry the bias lines, each between
# its shields, and EN_BIAS, EN_LADDER and VIN. Each slice's enable EN_COMPk comes down on a
# Metal4 lane of its own over its output stage and slice, at x = 40k + 37. A Metal5 VSS plate
# covers the macro and a VDD ring runs outside it, horizontal on Metal5 and vertical on Metal4.
# Analog pins leave at the bottom (the ladder's side) and the enables and outputs at the top.
proc draw_prazo {} {
    set rowY 78.0
    set rowTop 91.2
    set biasX -62.0
    set biasY -4.65
    set bottom -14.0
    set top 98.0

    gds readonly true
    foreach cell {bank bias outstage} {
        gds read $cell.gds
    }
    cellname create prazo
    load prazo
    box values 0 0 0 0

    prazo::place bank bank 0 0
    for {set k 0} {$k < 8} {incr k} {
        prazo::place outstage out$k [expr {40 * $k}] $rowY
    }
    prazo::place bias bias $biasX $biasY

    # LANES
    # x of each Metal4 lane; the bias lines come out of the bias block's right edge at x = -14.
    set vssA -13.25
    set vsn -12.5
    set vssB -11.75
    set vddC -11.0
    set vsp -10.25
    set vddD -9.5
    set enBias -8.5
    set enLadder -6.5
    set vin -5.5

    # VBP
    # Straight from the bias block into the bank's VBP line, between VDD shields.
    prazo::wire3 -14.0 0.0 51.2
    prazo::wire3 -14.5 -1.0 52.2
    prazo::wire3 -14.5 -1.0 50.45

    # VSN AND VSP
    foreach {x y1 y2} [list $vssA 19.5 87.0 $vssB 19.5 87.0 $vddC 46.5 95.0 $vddD 46.5 95.0] {
        prazo::lane $x $y1 $y2
    }
    prazo::lane $vsn 20.35 85.1
    prazo::lane $vsp 47.45 85.9
    prazo::wire3 -14.0 [expr {$vsn + 0.25}] 20.6
    prazo::stack $vsn 20.6 3 4
    prazo::wire3 -14.0 [expr {$vsp + 0.25}] 47.7
    prazo::stack $vsp 47.7 3 4
    prazo::wire3 [expr {$vsn - 0.25}] 0.0 84.85
    prazo::stack $vsn 84.85 3 4
    prazo::wire3 [expr {$vsp - 0.25}] 0.0 85.65
    prazo::stack $vsp 85.65 3 4

    # shields, continued from the output stages' own Metal3 shields
    prazo::wire3 [expr {$vssA - 0.25}] 0.0 84.05
    prazo::wire3 [expr {$vddC - 0.25}] 0.0 86.45
    foreach x [list $vssA $vssB] {
        prazo::stack $x 84.05 3 4
        foreach y {30.0 70.0} {
            prazo::stack $x $y 4 5
        }
    }
    foreach x [list $vddC $vddD] {
        prazo::stack $x 86.45 3 4
        prazo::stack $x 52.2 3 4
        prazo::stack $x 50.45 3 4
    }

    # ENABLES
    # Lane k meets output stage k's EN line and slice k's EN_COMP stub, and no other Metal3.
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k + 37}]
        prazo::lane $x 50.2 $top
        prazo::stack $x 50.45 3 4
        prazo::stack $x 83.25 3 4
    }

    prazo::lane $enLadder -2.25 $top
    prazo::wire3 [expr {$enLadder - 0.25}] 8.25 -2.0
    prazo::stack $enLadder -2.0 3 4
    prazo::rect metal2 7.75 -2.25 8.25 0.5
    prazo::stack 8.0 -2.0 2 3
    prazo::wire3 -14.0 [expr {$enLadder + 0.25}] -0.65
    prazo::stack $enLadder -0.65 3 4

    prazo::lane $enBias -7.25 $top
    prazo::wire3 -38.85 [expr {$enBias + 0.25}] -7.0
    prazo::stack $enBias -7.0 3 4
    prazo::rect metal2 -38.85 -7.25 -38.35 $biasY
    prazo::stack -38.6 -7.0 2 3

    # ANALOG INPUTS
    prazo::wire3 [expr {$vin - 0.25}] 0.0 48.0
    prazo::stack $vin 48.0 3 4
    prazo::lane $vin $bottom 48.25
    prazo::rect metal2 3.75 $bottom 4.25 0.5
    prazo::rect metal2 -36.995 $bottom -36.495 $biasY
    prazo::stack 303.0 46.6 2 3
    prazo::wire3 302.75 327.25 46.6
    prazo::stack 327.0 46.6 3 4
    prazo::lane 327.0 $bottom 46.85

    # OUTPUTS AND POWER-DOWN LEVELS
    # PDLEVEL goes down to the VSS rail in stages 0 to 6 and up to the VDD rail in stage 7.
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k}]
        prazo::rect metal2 [expr {$x + 19.75}] $rowTop [expr {$x + 20.25}] $top
        if {$k < 7} {
            prazo::rect metal2 [expr {$x + 29.75}] [expr {$rowY + 0.55}] [expr {$x + 30.25}] [expr {$rowY + 2.0}]
            prazo::stack [expr {$x + 30.0}] [expr {$rowY + 0.8}] 1 2
        } else {
            prazo::rect metal2 [expr {$x + 29.75}] [expr {$rowY + 11.2}] [expr {$x + 30.25}] [expr {$rowY + 12.65}]
            prazo::stack [expr {$x + 30.0}] [expr {$rowY + 12.4}] 1 2
        }
    }

    # VSS PLATE
    # The plate shields the slices from anything routed over the macro on the top metals. It is
    # cut into strips under 30 um wide, joined at both ends, because wider Metal5 needs slits.
    foreach {y1 y2} {-8.0 10.8 12.3 31.1 32.6 51.4 52.9 71.7 73.2 92.0} {
        prazo::rect metal5 -64.0 $y1 328.0 $y2
    }
    prazo::rect metal5 -64.0 -8.0 -61.0 92.0
    prazo::rect metal5 325.0 -8.0 328.0 92.0
    foreach x {-3.0 323.0} {
        foreach y {10.0 30.0 70.0} {
            prazo::stack $x $y 2 5
        }
    }
    prazo::stack -60.0 -3.85 1 5

    # VDD RING
    prazo::rect metal5 -68.5 -12.5 332.5 -9.5
    prazo::rect metal5 -68.5 93.5 332.5 96.5
    prazo::rect metal4 -68.5 -12.5 -65.5 96.5
    prazo::rect metal4 329.5 -12.5 332.5 96.5
    foreach {x y} {-67.0 -11.0 331.0 -11.0 -67.0 95.0 331.0 95.0} {
        prazo::rect via4 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    }
    foreach x [list $vddC $vddD] {
        prazo::stack $x 95.0 4 5
    }

    # VDD TO THE BLOCKS
    # The slices' VDD rail and the output stages' VDD rail each reach the ring past the row's
    # right end, where no Metal3 line runs, and the output stages' rail also at its left end.
    prazo::rect metal1 320.0 50.0 321.6 51.6
    prazo::stack 321.0 50.8 1 4
    prazo::rect metal4 320.75 50.55 329.5 51.05
    prazo::rect metal1 320.0 89.6 321.6 91.2
    foreach x {-1.0 321.0} {
        prazo::stack $x 90.4 1 4
        prazo::lane $x 90.4 95.0
        prazo::stack $x 95.0 4 5
    }
    prazo::rect metal1 -1.6 89.6 0.0 91.2
    prazo::stack -60.0 52.55 1 4
    prazo::rect metal4 -65.5 52.3 -59.75 52.8

    # PINS
    prazo::pin VDD metal5 -68.5 93.5 332.5 96.5 1 inout power
    prazo::pin VSS metal5 -64.0 -8.0 -61.0 92.0 2 inout ground
    prazo::pin VIN metal4 [expr {$vin - 0.25}] $bottom [expr {$vin + 0.25}] [expr {$bottom + 0.5}] 3 input analog
    prazo::pin VREFH metal4 326.75 $bottom 327.25 [expr {$bottom + 0.5}] 4 input analog
    prazo::pin VREFL metal2 3.75 $bottom 4.25 [expr {$bottom + 0.5}] 5 input analog
    prazo::pin IBIAS metal2 -36.995 $bottom -36.495 [expr {$bottom + 0.5}] 6 input analog
    prazo::pin EN_BIAS metal4 [expr {$enBias - 0.25}] [expr {$top - 0.5}] [expr {$enBias + 0.25}] $top 7 input signal
    prazo::pin EN_LADDER metal4 [expr {$enLadder - 0.25}] [expr {$top - 0.5}] [expr {$enLadder + 0.25}] $top 8 input signal
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k + 37}]
        prazo::pin EN_COMP$k metal4 [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] $top [expr {9 + $k}] input signal
    }
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {40 * $k + 20}]
        prazo::pin OUT$k metal2 [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] $top [expr {17 + $k}] output signal
    }

    select clear
}

draw_prazo
save prazo
gds write prazo_magic.gds
lef write prazo_magic.lef -hide -pinonly
quit -noprompt
