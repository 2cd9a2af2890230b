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
}

# FLOORPLAN
# The rppd bars stand on the left, the NMOS devices to their right, and the PMOS devices
# along the top under the VDD rail, where VBP and VSP leave on Metal3 between VDD shields.
# VSN leaves lower down between VSS shields. Every gate strip of a row sits at one height,
# so that a single Metal1 line joins the gates that share a net.
proc bias::draw {} {
    set width 48.0
    set height 58.0
    set top [expr {$height - 1.6}]
    cellname create bias
    load bias
    box 0 0 0 0

    # RAILS, WELL AND TIES
    rect metal1 0 0 $width 1.6
    rect ptap 0.55 0.55 [expr {$width - 0.55}] 1.15
    rect ptapc 0.65 0.65 [expr {$width - 0.65}] 1.05
    rect metal1 0 $top $width $height
    rect nwell 0.5 45.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
    rect ntap 0.8 56.6 [expr {$width - 0.8}] 57.2
    rect ntapc 0.9 56.7 [expr {$width - 0.9}] 57.1

    # LEVEL-SHIFT BARS
    # Bar k is centred on x = 1.5 + 1.5 k. Bars 1 to 12 carry I_B from VBP at the top of bar 1
    # to the cascode gate at the top of bar 12, and bars 0 and 13 are dummies on VSS.
    set bar_bottom 3.0
    set bar_top [expr {$bar_bottom + 39.51}]
    box [slice::um 1.25] [slice::um $bar_bottom] [slice::um 1.25] [slice::um $bar_bottom]
    magic::gencell sg13g2::rppd bar0 w 0.5 l 38.65 bar 0 guard 0 vias 0
    set bar_cell [instance list celldef bar0]
    for {set k 1} {$k < 14} {incr k} {
        set x [expr {1.25 + 1.5 * $k}]
        box [slice::um $x] [slice::um $bar_bottom] [slice::um $x] [slice::um $bar_bottom]
        getcell $bar_cell
        identify bar$k
    }
    for {set k 1} {$k < 12} {incr k 2} {
        set x [expr {1.5 + 1.5 * $k}]
        rect metal1 [expr {$x - 0.3}] [expr {$bar_bottom - 0.2}] [expr {$x + 1.8}] [expr {$bar_bottom + 0.35}]
    }
    for {set k 2} {$k < 12} {incr k 2} {
        set x [expr {1.5 + 1.5 * $k}]
        rect metal1 [expr {$x - 0.3}] [expr {$bar_top - 0.35}] [expr {$x + 1.8}] [expr {$bar_top + 0.2}]
    }
    foreach x {3.0 19.5} {
        rect metal1 [expr {$x - 0.3}] [expr {$bar_top - 0.35}] [expr {$x + 0.3}] [expr {$bar_top + 0.2}]
    }

    # dummies, both heads run down to the rail over the dummy's own body
    foreach x {1.5 21.0} {
        rect metal1 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$bar_top - 0.045}]
    }

    # PMOS UNITS
    # Drawn as the slices draw their tails. The end fingers are dummies with both sides on one
    # net, under the row's own gate.
    device XDIODE sg13_lv_pmos 14.0 53.0 w 1 l 4 nf 5 topc 0 botc 1 conn_gates 1
    device XDIODEP sg13_lv_pmos 35.0 53.0 w 1 l 4 nf 3 topc 0 botc 1 conn_gates 1
    foreach x {3.05 7.43 16.19 28.43 32.81} {
        strip $x 53.4 $top
    }
    foreach x {20.57 24.95} {
        strip $x 53.4 54.3
    }
    rect metal1 20.44 54.0 25.08 54.3
    foreach x {37.19 41.57} {
        strip $x 52.295 52.7
    }

    # CASCODES
    device XCASC sg13_lv_pmos 11.81 48.5 w 2 l 1 nf 2 topc 0 botc 1 conn_gates 1
    device XCASCN sg13_lv_pmos 21.26 48.5 w 2 l 1 nf 1 topc 0 botc 1
    foreach x {10.43 13.19} {
        strip $x 49.4 52.375
    }
    foreach x {11.81 20.57} {
        via $x 49.3
        via $x 53.1
        rect metal2 [expr {$x - 0.15}] 49.3 [expr {$x + 0.15}] 53.1
    }

    # cascode gate, from the top of bar 12
    rect metal1 10.43 47.295 21.95 47.455
    rect metal1 19.35 $bar_top 19.65 47.455

    # VBP, from the top of bar 1
    rect metal1 2.9 $bar_top 3.2 52.455

    # PMOS SWITCHES AND CLAMPS
    device XSWN sg13_lv_pmos 23.945 48.0 w 1 l 0.13 nf 1 topc 0 botc 1
    rect metal1 21.82 48.0 23.82 48.3
    rect metal1 23.815 46.3 24.075 47.455
    rect metal1 22.45 46.3 24.075 46.6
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
    via 5.24 52.375
    rect metal2 5.09 52.375 5.39 55.85
    via2 5.24 55.85
    rect metal2 44.105 48.05 44.405 55.85
    via2 44.255 55.85
    rect metal3 30.3 52.1 $width 52.6
    stack 30.62 52.35
    rect metal2 42.105 36.6 42.405 52.35
    via2 42.255 52.35

    # NMOS UNITS
    # One row of 0.5/4 units under a shared VSN gate, dummies at both ends, in a ring of
    # substrate ties of its own that reaches the VSS rail down the right side.
    device XUNITN sg13_lv_nmos 36.5 29.0 w 0.5 l 4 nf 4 topc 0 botc 1 conn_gates 1
    foreach {x1 y1 x2 y2} {26.5 27.4 46.5 27.9  26.5 30.2 46.5 30.7  26.5 27.4 27.0 30.7  46.0 27.4 46.5 30.7} {
        rect ptap $x1 $y1 $x2 $y2
        rect ptapc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect metal1 $x1 $y1 $x2 $y2
    }
    rect metal1 46.0 1.6 46.5 27.4
    foreach x {27.74 32.12} {
        strip $x 28.545 28.95
    }
    strip 36.5 29.2 30.2
    foreach x {40.88 45.26} {
        strip $x 29.2 29.85
    }
    rect metal1 40.75 29.55 45.39 29.85

    # VSN, up to the cascode diode and down to its Metal3 line
    via 29.93 28.625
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

    # inverter: output up to the enable_n line, VSS down to the ring
    strip 34.745 36.6 37.1
    via 34.745 36.75
    rect metal2 34.595 36.75 34.895 39.15
    via 34.745 39.15
    strip 35.255 36.15 37.1
    via 35.255 36.3
    rect metal2 35.105 30.45 35.405 36.3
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
    device XSWIN sg13_lv_nmos 25.0 42.125 w 1 l 0.13 nf 1 topc 0 botc 1
    rect metal1 23.25 41.42 38.65 41.58
    via 23.4 41.5
    via 38.5 41.5
    rect metal1 19.35 43.2 24.875 43.5
    strip 24.745 42.5 43.5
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
    pin VBP metal3 [expr {$width - 0.5}] 55.6 $width 56.1 3
    pin VSP metal3 [expr {$width - 0.5}] 52.1 $width 52.6 4
    pin VSN metal3 [expr {$width - 0.5}] 25.0 $width 25.5 5
    pin VDD metal1 0 $top $width $height 6
    pin VSS metal1 0 0 $width 1.6 7
    select clear
}

bias::draw
writeall force
gds write bias_magic.gds
quit -noprompt
