set here [file dirname [file normalize [info script]]]
source [file join $here slice.tcl]

namespace eval outstage {
    proc rect {args} {
        ::slice::rect {*}$args
    }

    proc via {args} {
        ::slice::via {*}$args
    }

    # Offset from a generated cell's origin to its channel centre. A device with its gate
    # contact on one side only is centred on its whole outline, not on the channel.
    variable shift {
        nmos_top_short 0.135 nmos_top_long 0.095 nmos_both_short 0.0
        pmos_bottom_short -0.095 pmos_bottom_long -0.095
    }

    # Place a transistor by the centre of its channel.
    proc mos {name type x y form args} {
        variable shift
        ::slice::device $name $type $x [expr {$y + [dict get $shift $form]}] {*}$args
    }

    # Metal1 strips as wide as the generated contact pads.
    proc hstrip {x1 x2 y {half 0.08}} {
        rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc vstrip {x y1 y2 {half 0.13}} {
        rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    proc pin {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        box [::slice::um $x1] [::slice::um $y1] [::slice::um $x2] [::slice::um $y2]
        label $name c $layer
        port make $index
    }

    # FLOORPLAN
    # NMOS devices sit in a row above the VSS rail and PMOS devices in a row below the VDD rail,
    # with the five Metal3 lines between them. Gates are reached from the lines by Metal2 risers,
    # and ENB runs along its own short Metal3 track under the lines. The PDLEVEL column
    # (x = 28.5 to 31.5) holds the stub alone on Metal2, so the stub joins the clamp through a
    # Metal3 jumper.
    proc draw {} {
        set width 40.0
        set height 13.2
        set top [expr {$height - 1.6}]
        set rowN 3.5
        set rowP 10.6
        set viaN 4.35
        set viaP 9.55
        set nmosMinimum {w 0.15 l 0.13 nf 1}
        set pmosMinimum {w 0.3 l 0.13 nf 1}

        cellname create outstage
        load outstage
        box 0 0 0 0

        # RAILS, WELL AND TIES
        # The substrate ties start 1.75 um up, clear of the tie row under the bank's top edge.
        rect metal1 0 0 $width 1.6
        rect metal1 0.6 1.6 [expr {$width - 0.6}] 2.4
        rect ptap 0.6 1.75 [expr {$width - 0.6}] 2.25
        rect ptapc 0.7 1.85 [expr {$width - 0.7}] 2.15
        rect nwell 0 9.2 $width $height
        rect metal1 0 $top $width $height
        rect ntap 0.6 [expr {$top + 0.4}] [expr {$width - 0.6}] [expr {$top + 1.2}]
        rect ntapc 0.7 [expr {$top + 0.5}] [expr {$width - 0.7}] [expr {$top + 1.1}]

        # LINES AND SHIELDS
        # From the bottom: EN, VSS shield, VSN, VSP, VDD shield. EN keeps the shield between
        # itself and the starve lines, because with I_B missing those lines float and an EN_COMP
        # edge coupled onto VSN turned every starve NMOS on. EN stops short of both edges, since
        # every stage has its own enable, and its lane comes down onto it at x = 37.
        rect metal3 5.7 5.0 37.3 5.5
        foreach y {6.05 6.85 7.65 8.45} {
            rect metal3 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
        }
        foreach x {1.5 38.5} {
            via $x 2.0
            rect metal2 [expr {$x - 0.15}] 2.0 [expr {$x + 0.15}] 6.05
            via $x 6.05 3 {0.3 0.3} 2
            via $x 8.45 3 {0.3 0.3} 2
            rect metal2 [expr {$x - 0.15}] 8.45 [expr {$x + 0.15}] [expr {$top + 0.8}]
            via $x [expr {$top + 0.8}]
        }

        # ENABLE INVERTER
        mos XMENN sg13_lv_nmos 6.0 $rowN nmos_top_short {*}$nmosMinimum topc 1 botc 0
        mos XMENP sg13_lv_pmos 6.0 $rowP pmos_bottom_short {*}$pmosMinimum topc 0 botc 1
        vstrip 5.715 2.4 $rowN
        vstrip 5.745 $rowP $top
        hstrip 6.155 7.15 $rowN
        hstrip 6.125 7.15 $rowP
        via 7.0 $rowN
        via 7.0 $rowP
        rect metal2 6.85 $rowN 7.15 $rowP
        via 7.0 $viaN 3 {0.3 0.3} 2
        vstrip 6.0 [expr {$rowN + 0.29}] $viaN
        vstrip 6.0 $viaP [expr {$rowP - 0.29}]
        via 6.0 $viaN
        via 6.0 $viaP
        rect metal2 5.85 $viaN 6.15 $viaP
        via 6.0 5.25 3 {0.3 0.3} 2

        # ENB TRACK
        rect metal3 6.85 [expr {$viaN - 0.15}] 33.65 [expr {$viaN + 0.15}]

        # STARVED INVERTER, NMOS SIDE
        mos XMNS sg13_lv_nmos 11.0 $rowN nmos_top_long w 0.5 l 4 nf 1 topc 1 botc 0
        mos XMNE sg13_lv_nmos 15.2 $rowN nmos_top_short {*}$nmosMinimum topc 1 botc 0
        mos XMNI sg13_lv_nmos 18.0 $rowN nmos_both_short {*}$nmosMinimum topc 1 botc 1
        vstrip 8.81 2.4 [expr {$rowN + 0.18}]
        hstrip 13.06 15.045 $rowN
        hstrip 15.355 17.845 $rowN
        vstrip 11.0 [expr {$rowN + 0.39}] $viaN 0.15
        via 11.0 $viaN
        rect metal2 10.85 $viaN 11.15 6.85
        via 11.0 6.85 3 {0.3 0.3} 2
        vstrip 15.2 [expr {$rowN + 0.29}] $viaN
        via 15.2 $viaN
        rect metal2 15.05 $viaN 15.35 5.25
        via 15.2 5.25 3 {0.3 0.3} 2

        # STARVED INVERTER, PMOS SIDE
        mos XMPS sg13_lv_pmos 11.0 $rowP pmos_bottom_long w 1 l 4 nf 1 topc 0 botc 1
        mos XMPE sg13_lv_pmos 16.2 $rowP pmos_bottom_short {*}$pmosMinimum topc 0 botc 1
        mos XMPI sg13_lv_pmos 18.0 $rowP pmos_bottom_short {*}$pmosMinimum topc 0 botc 1
        vstrip 8.81 [expr {$rowP - 0.43}] $top
        hstrip 13.06 16.075 $rowP
        hstrip 16.325 17.875 $rowP
        vstrip 11.0 $viaP [expr {$rowP - 0.64}] 0.15
        via 11.0 $viaP
        rect metal2 10.85 7.65 11.15 $viaP
        via 11.0 7.65 3 {0.3 0.3} 2
        vstrip 16.2 $viaP [expr {$rowP - 0.29}]
        via 16.2 $viaP
        rect metal2 16.05 $viaN 16.35 $viaP
        via 16.2 $viaN 3 {0.3 0.3} 2

        # IN
        # IN enters at the bottom gate contact of XMNI and leaves at its top one for XMPI.
        rect metal2 19.75 0 20.25 3.0
        via 20.0 2.8
        rect metal1 17.87 2.65 20.15 2.95
        vstrip 18.0 2.65 [expr {$rowN - 0.29}]
        vstrip 18.0 [expr {$rowN + 0.29}] $viaN
        via 18.0 $viaN
        rect metal2 17.85 $viaN 18.15 $viaP
        via 18.0 $viaP
        vstrip 18.0 $viaP [expr {$rowP - 0.29}]

        # OUT
        rect metal2 19.75 3.3 20.25 $height
        via 20.0 $rowN
        via 20.0 $rowP
        hstrip 18.155 33.345 $rowN
        hstrip 18.125 33.375 $rowP

        # POWER-DOWN CLAMP
        mos XMTN sg13_lv_nmos 33.5 $rowN nmos_top_short {*}$nmosMinimum topc 1 botc 0
        mos XMTP sg13_lv_pmos 33.5 $rowP pmos_bottom_short {*}$pmosMinimum topc 0 botc 1
        vstrip 33.5 [expr {$rowN + 0.29}] $viaN
        via 33.5 $viaN 3 {0.3 0.5}
        vstrip 33.5 $viaP [expr {$rowP - 0.29}]
        via 33.5 $viaP
        rect metal2 33.35 5.25 33.65 $viaP
        via 33.5 5.25 3 {0.3 0.3} 2

        # PDLEVEL
        rect metal2 29.75 2.0 30.25 [expr {$height - 2.0}]
        hstrip 33.655 34.55 $rowN
        hstrip 33.625 34.55 $rowP
        via 34.4 $rowN
        via 34.4 $rowP
        rect metal2 34.25 $rowN 34.55 $rowP
        rect metal3 29.85 9.0 34.55 9.3
        via 30.0 9.15 3 {0.3 0.3} 2
        via 34.4 9.15 3 {0.3 0.3} 2

        # PORTS
        pin IN metal2 19.75 0 20.25 0.5 1
        pin EN metal3 5.7 5.0 37.3 5.5 2
        pin VSP metal3 0 7.4 $width 7.9 3
        pin VSN metal3 0 6.6 $width 7.1 4
        pin PDLEVEL metal2 29.75 2.0 30.25 [expr {$height - 2.0}] 5
        pin OUT metal2 19.75 [expr {$height - 0.5}] 20.25 $height 6
        pin VDD metal1 0 $top $width $height 7
        pin VSS metal1 0 0 $width 1.6 8
        select clear
    }
}

outstage::draw
writeall force
gds write outstage_magic.gds
quit -noprompt
