set here [file dirname [file normalize [info script]]]
source [file join $here slice.tcl]

namespace eval bias {
    proc rect {args} {
        slice::rect {*}$args
    }

    proc via {args} {
        slice::via {*}$args
    }

    proc device {args} {
        slice::device {*}$args
    }

    # Via stack from Metal1 to Metal3 on 0.4 um pads.
    proc stack {x y} {
        via $x $y 3 {0.4 0.4} 1 {0.3 0.3}
    }

    # Via from Metal2 to Metal3 on 0.4 um pads.
    proc via2 {x y} {
        via $x $y 3 {0.4 0.4} 2
    }

    proc pin {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        box [slice::um $x1] [slice::um $y1] [slice::um $x2] [slice::um $y2]
        label $name c $layer
        port make $index
    }

    # Metal1 on a diffusion column at x, from y1 to y2.
    proc strip {x y1 y2} {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }

    # Horizontal Metal1, 0.3 um high, centred on y.
    proc bar1 {x1 x2 y} {
        rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }

    # Vertical Metal2, 0.3 um wide, centred on x.
    proc wire2 {x y1 y2} {
        rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }

    # Horizontal Metal2, 0.3 um high, centred on y.
    proc bar2 {x1 x2 y} {
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }

    # Horizontal Metal3, 0.3 um high, centred on y.
    proc bar3 {x1 x2 y} {
        rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# FLOORPLAN
# The PMOS devices sit in the n-well under the VDD rail: the unit rows of the input diode, its
# copy and the VSP diode, then the VSN mirror and the small switches. The n-well reaches down on
# the left for the follower's loads and the upper halves of the three transmission gates, whose
# NMOS halves stand right below them. The follower's pair and tail and the kick's own mirror
# fill the lower left, and the VSN and VSP branches keep the lower right. VBP and VSP leave on
# Metal3 between VDD shields, VSN between VSS shields and EN_LADDER low on the right edge.
proc bias::draw {} {
    set width 48.0
    set height 58.0
    set top [expr {$height - 1.6}]
    cellname create bias
    load bias
    box 0 0 0 0

    # RAILS, WELLS AND TIES
    rect metal1 0 0 $width 1.6
    rect ptap 0.55 0.55 [expr {$width - 0.55}] 1.15
    rect ptapc 0.65 0.65 [expr {$width - 0.65}] 1.05
    rect metal1 0 $top $width $height
    rect nwell 0.5 45.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
    rect nwell 0.5 37.0 20.5 45.5
    rect ntap 0.8 56.6 [expr {$width - 0.8}] 57.2
    rect ntapc 0.9 56.7 [expr {$width - 0.9}] 57.1

    # tie row of the lower left, joined to the rail down the left edge
    rect ptap 1.0 21.8 20.0 22.3
    rect ptapc 1.1 21.9 19.9 22.2
    rect metal1 0.9 21.75 20.0 22.35
    rect metal1 0.9 1.6 1.4 22.35

    # VDD down the left edge, for the loads, the mirror and its switch
    wire2 0.9 39.15 57.15
    foreach y {39.3 44.6 49.5 57.0} {
        via 0.9 $y
    }

    # UNIT ROW
    # The copy, the input diode and the VSP diode, drawn as the slices draw their tails. The end
    # fingers of the diode and VSP rows are dummies with both sides on one net, under the row's
    # own gate. The diode is one unit, and its right dummy has both sides on the diode.
    device XCOPY sg13_lv_pmos 3.34 53.0 w 1 l 4 nf 1 topc 0 botc 1
    device XDIODE sg13_lv_pmos 13.42 53.0 w 1 l 4 nf 3 topc 0 botc 1 conn_gates 1
    device XDIODEP sg13_lv_pmos 35.0 53.0 w 1 l 4 nf 3 topc 0 botc 1 conn_gates 1
    foreach x {1.15 6.85 11.23 28.43 32.81} {
        strip $x 53.4 $top
    }
    foreach x {15.61 19.99 37.19 41.57} {
        strip $x 52.295 52.7
    }

    # VSP, from the VSP gates up to its Metal3 line
    stack 30.62 52.35

    # MIRROR ROW
    # The VSN mirror, two units in series after a dummy, gates on VBP. The strip between the
    # two units is their middle node.
    device XMIRN sg13_lv_pmos 8.0 48.5 w 1 l 4 nf 3 topc 0 botc 1 conn_gates 1
    foreach x {1.43 5.81 10.19 14.57} {
        strip $x 48.9 49.65
    }
    bar1 0.75 5.94 49.5
    bar1 14.44 23.82 49.5

    # LOADS
    # The follower's loads, one tail unit a side under one gate, between dummies that have both
    # sides on the mirror node and on the output.
    device XLOAD sg13_lv_pmos 10.5 43.5 w 1 l 4 nf 4 topc 0 botc 1 conn_gates 1
    strip 10.5 43.9 44.75
    bar1 0.75 19.39 44.6
    foreach x {1.74 6.12} {
        strip $x 42.795 43.2
    }

    # TRANSMISSION GATES
    # PMOS halves at y = 40 with their gates on top, NMOS halves at y = 35.8 with their gates
    # below, joined column by column. From the left: sense to diode, diode to VBP, VBP to the
    # follower's output.
    device XSENSEP sg13_lv_pmos 9.0 40.0 w 0.3 l 0.13 nf 1 topc 1 botc 0
    device XLINEP sg13_lv_pmos 11.0 40.0 w 0.5 l 0.13 nf 1 topc 1 botc 0
    device XOUTP sg13_lv_pmos 13.5 40.0 w 0.15 l 1 nf 1 topc 1 botc 0
    device XSENSEN sg13_lv_nmos 9.0 35.8 w 0.3 l 0.13 nf 1 topc 0 botc 1
    device XLINEN sg13_lv_nmos 11.0 35.8 w 0.5 l 0.13 nf 1 topc 0 botc 1
    device XOUTN sg13_lv_nmos 13.5 35.8 w 0.15 l 1 nf 1 topc 0 botc 1
    foreach x {8.745 9.255 10.745 11.255} {
        strip $x 35.8 40.0
    }
    foreach x {12.78 14.22} {
        strip $x 35.82 39.98
    }
    bar1 9.125 10.875 37.8
    bar1 11.125 12.91 37.8

    # gates: EN_LADDER on the PMOS of the sense and output gates and the NMOS of the line gate,
    # the kick on the others
    bar1 8.87 15.1 41.0
    strip 9.0 40.2 41.0
    rect metal1 13.02 40.2 13.98 41.0
    bar1 8.87 13.98 34.8
    strip 9.0 34.8 35.5
    rect metal1 13.02 34.8 13.98 35.6

    # MIRROR SWITCH
    device XMIROFF sg13_lv_pmos 6.5 40.0 w 0.3 l 0.13 nf 1 topc 1 botc 0
    strip 6.245 39.15 39.9
    bar1 0.75 6.375 39.3
    strip 6.755 38.9 39.9
    bar1 6.625 7.85 39.05

    # FOLLOWER PAIR
    # pair_a takes the sense node and pair_b is diode-connected on the follower's output.
    device XPAIRA sg13_lv_nmos 8.39 31.0 w 1 l 1 nf 1 topc 0 botc 1
    device XPAIRB sg13_lv_nmos 10.43 31.0 w 1 l 1 nf 1 topc 0 botc 1
    rect metal1 8.95 30.665 9.87 31.525
    strip 9.41 28.8 30.7
    bar1 9.28 11.73 28.95
    strip 11.6 28.4 29.1
    rect metal1 10.8 30.295 11.25 30.455
    strip 11.12 30.295 31.95
    bar1 10.99 14.37 31.8

    # TAIL AND ITS MIRROR
    device XTAIL sg13_lv_nmos 9.41 27.5 w 2 l 4 nf 1 topc 0 botc 1
    device XTAILD sg13_lv_nmos 15.0 27.215 w 1.14 l 4 nf 1 topc 1 botc 0
    device XCOPYSW sg13_lv_nmos 5.785 27.0 w 0.5 l 0.13 nf 1 topc 1 botc 0
    device XTAILSW sg13_lv_nmos 6.965 24.3 w 1 l 0.13 nf 1 topc 1 botc 0
    rect metal1 5.91 26.295 13.23 26.455
    rect metal1 12.68 26.295 13.23 27.99
    strip 6.04 26.295 26.9
    strip 17.19 22.0 27.6
    strip 6.71 22.0 23.9

    # tail source, under the tail's gate to its switch
    via 7.22 27.6
    wire2 7.22 24.3 27.6
    via 7.22 24.3

    # KICK
    # A spine down the left side, from the kick's Metal3 line to the switches of the copy and
    # the tail.
    wire2 3.0 24.8 41.6
    via2 3.0 41.6
    via 3.0 27.45
    rect metal1 2.85 27.3 5.915 27.6
    via 3.0 24.925
    rect metal1 2.85 24.845 7.095 25.005
    # Narrow pads on the gates of the PMOS halves, which sit 0.2 um above the columns.
    via 6.5 40.36 2 {0.3 0.3} 1 {0.26 0.36}
    via 11.0 40.45 2 {0.3 0.3} 1 {0.26 0.36}
    foreach x {6.5 11.0} {
        wire2 $x 40.2 41.6
        via2 $x 41.6
    }
    via 13.3 34.8
    wire2 13.3 34.8 41.6
    via2 13.3 41.6
    bar3 2.8 29.8 41.6

    # EN_LADDER
    # From the right edge on Metal3, up a riser at x = 21.4, then on Metal3 again to the gates.
    bar3 21.25 $width 4.0
    via2 21.4 4.0
    wire2 21.4 4.0 42.3
    via2 21.4 42.3
    via 14.9 41.0
    wire2 14.9 41.0 42.3
    via2 14.9 42.3
    bar3 14.7 28.7 42.3
    via 11.0 35.35 2 {0.3 0.3} 1 {0.26 0.36}
    wire2 11.0 34.0 35.35
    via2 11.0 34.0
    bar3 10.8 21.6 34.0
    via2 21.4 34.0

    # SENSE
    # From the transmission gate down to pair_a and up to the copy's gate.
    via 8.745 38.6
    wire2 8.745 33.0 46.0
    bar2 8.3 8.895 33.0
    wire2 8.3 30.375 33.15
    via 8.3 30.375
    via2 8.745 46.0
    bar3 3.14 8.945 46.0
    via2 3.34 46.0
    wire2 3.34 46.0 52.375
    via 3.34 52.375

    # DIODE
    # One Metal2 line from the transmission gates to the diode's gates, met on Metal3 by the
    # drain of the input switch.
    via 10.0 37.8
    wire2 10.0 37.8 52.375
    via 10.0 52.375
    via2 10.0 46.8
    bar3 9.8 25.2 46.8

    # VBP
    # One Metal2 line from the transmission gates through the mirror's gates to the VBP line.
    via 12.38 37.8
    wire2 12.38 37.8 55.85
    via 12.38 47.875
    via2 12.38 55.85

    # FOLLOWER MIRROR AND OUTPUT
    via 7.7 42.875
    wire2 7.7 31.3 42.875
    via 7.7 39.05
    via 7.7 31.3
    via 14.22 38.6
    wire2 14.22 31.8 43.6
    via 14.22 31.8
    bar2 14.07 19.41 43.6
    via 14.88 43.6
    via 19.26 43.6

    # COPY DRAIN
    via 5.53 53.0
    wire2 5.53 26.9 53.0
    via 5.53 26.9

    # PMOS SWITCHES AND CLAMPS
    device XSWN sg13_lv_pmos 23.945 48.0 w 1 l 0.13 nf 1 topc 0 botc 1
    strip 23.69 48.3 49.65
    rect metal1 23.815 46.3 24.075 47.455
    rect metal1 22.45 46.3 27.13 46.6
    via 22.6 46.45
    via 24.2 48.2
    device XINVP sg13_lv_pmos 40.0 47.65 w 0.3 l 0.13 nf 1 topc 0 botc 1
    device XCLSP sg13_lv_pmos 42.0 47.75 w 0.5 l 0.13 nf 1 topc 0 botc 1
    device XCLBP sg13_lv_pmos 44.0 47.75 w 0.5 l 0.13 nf 1 topc 0 botc 1
    rect metal1 38.35 47.295 44.13 47.455
    via 38.5 47.375
    foreach x {39.745 41.745 43.745} {
        strip $x 47.7 49.7
    }
    rect metal1 39.615 49.3 47.2 49.7
    strip 40.255 47.7 48.25
    via 40.255 48.1
    foreach x {42.255 44.255} {
        strip $x 47.7 48.2
        via $x 48.05
    }

    # NOR
    # The kick is EN_BIAS high and EN_LADDER low. PMOS in series in the switch row, NMOS as one
    # two-finger device with its drain in the middle.
    device XNORPB sg13_lv_pmos 27.0 48.0 w 0.3 l 0.13 nf 1 topc 0 botc 1
    device XNORPL sg13_lv_pmos 28.5 48.0 w 0.3 l 0.13 nf 1 topc 0 botc 1
    device XNORN sg13_lv_nmos 33.0 44.5 w 0.3 l 0.13 nf 2 topc 0 botc 1 conn_gates 0
    strip 26.745 48.1 $top
    foreach x {27.255 28.245} {
        strip $x 48.1 48.75
    }
    bar1 27.125 28.375 48.6
    strip 28.755 48.1 49.05
    via 28.755 48.9
    bar2 28.6 29.75 48.9
    wire2 29.6 41.6 49.05
    via2 29.6 41.6
    strip 27.0 46.45 47.7
    strip 28.5 46.9 47.7
    via 28.5 46.9
    wire2 28.5 42.3 46.9
    via2 28.5 42.3
    via 28.5 43.5

    # NMOS half: VSS on both outer columns through Metal2, the kick up from the middle
    foreach x {32.49 33.51} {
        strip $x 44.5 45.1
        via $x 44.95
    }
    bar2 32.34 35.405 44.95
    strip 33.0 44.5 45.75
    bar1 29.45 33.13 45.6
    via 29.6 45.6
    strip 32.745 43.35 44.2
    bar1 28.35 32.875 43.5
    strip 33.255 42.65 44.2
    bar1 33.125 40.405 42.8
    via 40.255 42.8

    # VDD STRAP AND SHIELDS
    # Metal2 down the right side feeds the switch sources and every VDD shield.
    rect metal2 46.6 49.35 47.2 57.4
    via 46.9 49.5
    via 46.9 57.0
    foreach y {51.35 54.1 56.85} {
        via2 46.9 $y
    }
    foreach x {10.0 20.0 30.0 40.0} {
        stack $x 56.85
    }
    rect metal3 4.5 56.6 [expr {$width - 0.5}] 57.1
    rect metal3 4.5 53.1 [expr {$width - 0.5}] 55.1
    rect metal3 29.8 51.1 [expr {$width - 0.5}] 51.6

    # VBP AND VSP LINES
    rect metal3 5.0 55.6 $width 56.1
    rect metal2 44.105 48.05 44.405 55.85
    via2 44.255 55.85
    rect metal3 30.3 52.1 $width 52.6
    rect metal2 42.105 36.6 42.405 52.35
    via2 42.255 52.35

    # NMOS UNITS
    # One row of 0.57/4 units under a shared VSN gate, dummies at both ends, in a ring of
    # substrate ties of its own that reaches the VSS rail down the right side.
    device XUNITN sg13_lv_nmos 36.5 29.0 w 0.57 l 4 nf 4 topc 0 botc 1 conn_gates 1
    foreach {x1 y1 x2 y2} {26.5 27.4 46.5 27.9  26.5 30.2 46.5 30.7  26.5 27.4 27.0 30.7  46.0 27.4 46.5 30.7} {
        rect ptap $x1 $y1 $x2 $y2
        rect ptapc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect metal1 $x1 $y1 $x2 $y2
    }
    rect metal1 46.0 1.6 46.5 27.4
    foreach x {27.74 32.12} {
        strip $x 28.51 28.95
    }
    strip 36.5 29.2 30.2
    foreach x {40.88 45.26} {
        strip $x 29.2 29.85
    }
    rect metal1 40.75 29.55 45.39 29.85

    # VSN, up to the cascode diode and down to its Metal3 line
    via 29.93 28.59
    rect metal2 29.78 25.05 30.08 33.35
    via 29.93 33.2
    via2 29.93 25.25

    # sink drain, up to the PMOS starve cascode
    via 40.88 29.7
    rect metal2 40.73 29.7 41.03 33.2
    via 40.88 33.2

    # NMOS CASCODES
    device XCASCND sg13_lv_nmos 30.62 33.125 w 2 l 1 nf 1 topc 0 botc 1
    device XCASCP sg13_lv_nmos 41.57 33.125 w 2 l 1 nf 1 topc 0 botc 1
    rect metal1 24.05 31.92 42.26 32.08
    rect metal1 31.18 32.0 31.44 32.29
    via 24.2 32.0
    rect metal2 24.05 32.0 24.35 48.2

    # NMOS SWITCHES AND CLAMP
    # Gates on top, so that the sources reach down to the cascodes and the ring.
    device XCLSN sg13_lv_nmos 28.0 37.125 w 0.5 l 0.13 nf 1 topc 1 botc 0
    device XINVN sg13_lv_nmos 35.0 37.225 w 0.3 l 0.13 nf 1 topc 1 botc 0
    device XSWP sg13_lv_nmos 42.0 36.875 w 1 l 0.13 nf 1 topc 1 botc 0

    # clamp: VSN to the diode's source, VSS down to the ring
    strip 28.255 34.5 37.0
    rect metal1 28.125 34.5 30.06 34.8
    strip 29.93 34.0 34.8
    strip 27.745 36.25 37.0
    via 27.745 36.4
    rect metal2 27.595 30.45 27.895 36.4
    via 27.745 30.45
    rect metal1 27.87 37.5 28.13 39.3

    # inverter: output up to the enable_n line, VSS down to the ring and up to the NOR
    strip 34.745 36.6 37.1
    via 34.745 36.75
    rect metal2 34.595 36.75 34.895 39.15
    via 34.745 39.15
    strip 35.255 36.15 37.1
    via 35.255 36.3
    rect metal2 35.105 30.45 35.405 45.1
    via 35.255 30.45

    # switch: source to the cascode's drain
    strip 41.745 34.5 36.5
    rect metal1 41.615 34.5 42.39 34.8
    strip 42.26 34.0 34.8
    via 42.255 36.6

    # EN_BIAS gates
    rect metal1 34.87 37.42 42.13 37.58
    via 38.5 37.5
    rect metal2 38.35 37.5 38.65 47.375

    # ENABLE_N LINE
    rect metal1 22.45 39.0 40.405 39.3
    via 22.6 39.15
    rect metal2 22.45 39.15 22.75 46.45
    rect metal2 40.105 39.15 40.405 48.1
    via 40.255 39.15

    # INPUT SWITCH
    # Its drain reaches the diode line on Metal3.
    device XSWIN sg13_lv_nmos 25.0 41.775 w 0.3 l 0.13 nf 1 topc 0 botc 1
    rect metal1 23.25 41.42 38.65 41.58
    via 23.4 41.5
    via 38.5 41.5
    strip 24.745 41.8 44.15
    strip 25.255 41.8 42.55
    bar1 24.615 25.15 44.0
    via 25.0 44.0
    wire2 25.0 44.0 46.8
    via2 25.0 46.8
    via 25.255 42.4
    rect metal2 25.105 1.0 25.405 42.4
    rect metal2 23.25 1.0 23.55 41.5

    # VSN LINE AND SHIELDS
    rect metal3 29.7 25.0 $width 25.5
    foreach y {24.25 26.25} {
        rect metal3 29.2 [expr {$y - 0.25}] [expr {$width - 0.5}] [expr {$y + 0.25}]
        stack 46.25 $y
    }

    # PORTS
    pin IBIAS metal2 25.005 0 25.505 1.0 1
    pin EN_BIAS metal2 23.15 0 23.65 1.0 2
    pin EN_LADDER metal3 [expr {$width - 0.5}] 3.75 $width 4.25 3
    pin VBP metal3 [expr {$width - 0.5}] 55.6 $width 56.1 4
    pin VSP metal3 [expr {$width - 0.5}] 52.1 $width 52.6 5
    pin VSN metal3 [expr {$width - 0.5}] 25.0 $width 25.5 6
    pin VDD metal1 0 $top $width $height 7
    pin VSS metal1 0 0 $width 1.6 8
    select clear
}

bias::draw
writeall force
gds write bias_magic.gds
quit -noprompt
