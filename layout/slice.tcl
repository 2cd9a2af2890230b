namespace eval slice {
    # HELPERS
    proc um {value} {
        return [format "%.3fum" $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # Via stack from metal(bottom) up to metal(top); pads are {width height}.
    proc via {x y {top 2} {m2 {0.3 0.3}} {bottom 1} {m1 {0.3 0.3}}} {
        lassign $m2 w h
        set x1 [expr {$x - $w / 2}]
        set y1 [expr {$y - $h / 2}]
        set x2 [expr {$x + $w / 2}]
        set y2 [expr {$y + $h / 2}]
        rect metal2 $x1 $y1 $x2 $y2
        if {$bottom == 1} {
            lassign $m1 w1 h1
            rect metal1 [expr {$x - $w1 / 2}] [expr {$y - $h1 / 2}] [expr {$x + $w1 / 2}] [expr {$y + $h1 / 2}]
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        if {$top >= 3} {
            rect metal3 $x1 $y1 $x2 $y2
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    # Place a kit device with its cell origin at (x, y).
    proc device {name type x y args} {
        box 0 0 0 0
        magic::gencell sg13g2::$type $name {*}$args guard 0 viasrc 0 viadrn 0 viagate 0
        set def [instance list celldef $name]
        select cell $name
        delete
        getcell $def child 0 0 parent [um $x] [um $y]
        identify $name
        select clear
    }

    # Series stack of five NMOS of nf fingers (width/0.5 each), drain node at the
    # bottom strap and source node at the top strap, one strap per unit pitch of
    # 1 um. Gates are joined by a poly bar under each device that runs out to a
    # poly spine at x = spine. Odd columns go down on the left of the centre line
    # and their mirror images on the right.
    proc stack {prefix x y nf spine mirrored {width 0.15}} {
        set pitch 0.94
        set down [expr {$mirrored && $nf % 2 ? 0 : 1}]
        set edge [expr {$nf * $pitch / 2}]
        set gate [expr {($nf - 1) * $pitch / 2 + 0.25}]
        set left [expr {min($x - $gate, $spine - 0.15)}]
        set right [expr {max($x + $gate, $spine + 0.15)}]
        foreach unit {A B C D E} j {0 1 2 3 4} {
            set yc [expr {$y + $j + 0.5}]
            device $prefix$unit sg13_lv_nmos $x $yc w $width l 0.5 nf $nf topc 0 botc 0
            rect poly $left [expr {$yc - 0.40}] $right [expr {$yc - 0.23}]
            for {set k 0} {$k <= $nf} {incr k} {
                set xc [expr {$x - $edge + $k * $pitch}]
                if {$k % 2 == $down} {
                    rect metal1 [expr {$xc - 0.13}] [expr {$yc - 0.6}] [expr {$xc + 0.13}] [expr {$yc + 0.08}]
                } else {
                    rect metal1 [expr {$xc - 0.13}] [expr {$yc - 0.08}] [expr {$xc + 0.13}] [expr {$yc + 0.6}]
                }
            }
        }
        for {set j 0} {$j <= 5} {incr j} {
            rect metal1 [expr {$x - $edge - 0.13}] [expr {$y + $j - 0.1}] [expr {$x + $edge + 0.13}] [expr {$y + $j + 0.1}]
        }
    }

    proc draw_slice {} {
        set width 40.0
        set height 28.0
        cellname create comparator
        load comparator
        box 0 0 0 0

        # RAILS, WELL AND TIES
        rect nwell 0 0 $width 12.7
        rect metal1 0 0 $width 1.6
        rect ntap 0.4 0.4 [expr {$width - 0.4}] 1.2
        rect ntapc 0.5 0.5 [expr {$width - 0.5}] 1.1
        rect metal1 0 [expr {$height - 1.6}] $width $height
        rect ptap 0.4 26.7 [expr {$width - 0.4}] 27.7
        rect ptapc 0.5 26.8 [expr {$width - 0.5}] 27.6
        rect metal1 0.3 18.4 [expr {$width - 0.3}] 19.4
        rect metal1 0.3 18.4 1.0 $height
        foreach {x1 x2} {0.5 13.6  14.4 25.6  26.4 39.5} {
            rect ptap $x1 18.65 $x2 19.15
            rect ptapc [expr {$x1 + 0.1}] 18.75 [expr {$x2 - 0.1}] 19.05
        }

        # EN STUB AND VBP LINE
        # Each slice has its own enable, so EN is only a stub under the lane that brings it down.
        rect metal3 36.5 0.2 39.1 0.7
        rect metal3 0 0.95 $width 1.45

        # INPUT PAIR
        # Units from left: dummy, M1, M2, M2, M1, dummy (ABBA about x = 20).
        foreach name {XD1 XM1A XM2A XM2B XM1B XD2} k {0 1 2 3 4 5} {
            device $name sg13_lv_pmos [expr {12.0 + 3.2 * $k}] 5.3 w 5 l 2 nf 1 topc 0 botc 1
        }
        foreach x {12.0 28.0} {
            rect metal1 [expr {$x - 1.34}] 1.6 [expr {$x + 1.34}] 3.2
        }

        # pair gates
        rect metal1 15.0 2.0 25.0 2.3
        rect metal1 15.0 2.3 15.4 2.6
        rect metal1 24.6 2.3 25.0 2.6
        rect metal1 17.42 2.595 23.15 2.755
        rect metal2 16.75 0 17.25 2.3
        via 17.0 2.15
        rect metal2 22.75 0 23.25 2.825
        via 23.0 2.675 2 {0.3 0.3} 1 {0.29 0.21}

        # pair drains and tail
        foreach x {13.99 19.59 20.41 25.99} {
            rect metal1 [expr {$x - 0.13}] 7.8 [expr {$x + 0.13}] 8.6
        }
        rect metal1 13.86 8.3 26.12 8.6
        foreach x {16.39 23.59} {
            via $x 7.6 3 {0.3 0.5}
        }
        rect metal3 16.39 7.45 23.59 7.75
        foreach x {17.19 22.81} {
            via $x 7.6 2 {0.3 0.5}
        }
        rect metal2 17.19 7.45 22.81 7.75

        # TAIL
        # Three units between two end dummies, as the bias block draws the diode unit that the
        # tail copies. An odd count leaves TAIL on one end of the units, so the left dummy has
        # both sides on TAIL and the right one both on VDDS, each under the row's own gate.
        device XMT sg13_lv_pmos 20.0 9.7 w 1 l 4 nf 5 topc 0 botc 1 conn_gates 1
        foreach x {9.05 13.43 22.19} {
            via $x 9.6
            via $x 8.45
            rect metal2 [expr {$x - 0.15}] 8.45 [expr {$x + 0.15}] 9.6
        }
        rect metal1 8.9 8.3 13.86 8.6
        foreach x {17.81 26.57 30.95} {
            rect metal1 [expr {$x - 0.13}] 10.0 [expr {$x + 0.13}] 10.75
        }
        rect metal1 17.68 10.45 33.44 10.75
        via 12.0 9.075
        via 12.0 1.2 3 {0.3 0.3} 2
        rect metal2 11.85 1.2 12.15 9.075

        # HEADER AND ENABLE INVERTER
        device XMH sg13_lv_pmos 31.2 5.0 w 4 l 0.13 nf 1 topc 1 botc 0
        rect metal1 30.815 1.6 31.075 3.0
        via 31.455 6.5
        via 31.455 10.6
        rect metal2 31.305 6.5 31.605 10.6
        rect metal1 31.07 7.2 31.33 7.75
        rect metal1 31.07 7.45 35.8 7.75
        device XMENP sg13_lv_pmos 34.2 3.0 w 0.3 l 0.13 nf 1 topc 1 botc 0
        rect metal1 33.815 1.6 34.075 3.0
        rect metal1 34.325 2.825 35.8 2.985
        rect metal1 35.5 2.825 35.8 14.215
        rect metal1 34.07 3.35 34.33 3.7
        via 34.2 3.55
        rect metal2 34.05 3.4 38.95 3.7
        via 38.8 0.45 3 {0.3 0.3} 2
        rect metal2 38.65 0.45 38.95 13.85

        # OUTPUT MIRROR
        device XM9 sg13_lv_pmos 31.6 11.3 w 0.5 l 1 nf 1 topc 1 botc 0
        device XM10 sg13_lv_pmos 34.0 11.3 w 0.5 l 1 nf 1 topc 1 botc 0
        foreach x {32.29 33.31} {
            rect metal1 [expr {$x - 0.13}] 10.6 [expr {$x + 0.13}] 11.2
        }
        rect metal1 30.78 11.2 31.3 11.755
        rect metal1 31.12 11.595 34.48 11.755
        rect metal1 30.78 11.755 31.08 12.5
        rect metal1 14.52 12.2 31.08 12.5
        via 34.69 11.205 2 {0.3 0.5}
        rect metal2 34.54 11.205 34.84 26.3

        # SECOND STAGE
        stack XM7 15.59 13.5 1 14.0 0
        stack XM8 24.41 13.5 1 26.0 1
        rect metal1 14.52 12.2 16.66 13.6
        rect metal1 23.34 12.8 25.48 13.6
        via 24.41 13.0
        rect metal2 24.26 12.85 34.84 13.15
        device XMPD sg13_lv_nmos 32.5 14.0 w 0.15 l 0.13 nf 1 topc 0 botc 1
        rect metal1 32.655 14.1 32.915 18.4
        rect metal1 32.085 14.1 32.345 14.6
        via 32.215 14.45
        rect metal2 32.065 14.3 34.84 14.6
        rect metal1 32.37 13.685 35.8 13.845
        device XMENN sg13_lv_nmos 37.3 14.0 w 0.15 l 0.13 nf 1 topc 0 botc 1
        rect metal1 37.455 14.1 37.715 18.4
        rect metal1 35.5 14.055 37.145 14.215
        rect metal1 37.17 13.685 38.95 13.845
        via 38.8 13.7

        # LOADS
        # M3/M4 diode stacks inside, M5/M6 cross-coupled stacks outside, mirrored
        # about x = 20; the left spine is A and the right spine is B. Units are
        # 0.2 um fingers, three a diode and four a cross-coupled device.
        stack XM5 11.48 20.6 4 14.0 0 0.2
        stack XM3 16.06 20.6 3 14.0 0 0.2
        stack XM4 23.94 20.6 3 26.0 1 0.2
        stack XM6 28.52 20.6 4 26.0 1 0.2
        foreach {x1 x2} {9.47 13.49  14.52 17.60  22.40 25.48  26.51 30.53} {
            rect metal1 $x1 19.7 $x2 20.6
            rect metal1 $x1 25.6 $x2 [expr {$height - 1.6}]
        }
        rect poly 13.85 13.6 14.15 24.87
        rect poly 25.85 13.6 26.15 24.87
        rect metal1 13.85 19.95 14.6 20.3
        rect metal1 25.4 19.95 26.15 20.3
        rect pc 13.92 20.04 14.08 20.2
        rect pc 25.92 20.04 26.08 20.2

        # A AND B
        rect metal3 18.65 7.45 18.95 20.6
        rect metal3 15.91 20.3 28.67 20.6
        via 16.06 20.45 3 {0.5 0.3}
        via 28.52 20.45 3 {0.5 0.3}
        rect metal2 21.05 7.45 21.35 20.05
        rect metal2 11.33 19.75 24.09 20.05
        via 11.48 19.9
        via 23.94 19.9

        # OUTB
        rect metal2 19.75 26.0 34.84 26.3
        rect metal2 19.75 26.0 20.25 $height

        # PORTS
        foreach {name layer x y} [list VIN metal2 17.0 0.3 VREF metal2 23.0 0.3 \
                EN metal3 37.0 0.45 VBP metal3 20.0 1.2 OUTB metal2 20.0 27.6 \
                VDD metal1 5.0 0.3 VSS metal1 5.0 26.5] index {1 2 3 4 5 6 7} {
            box [um $x] [um $y] [um $x] [um $y]
            label $name c $layer
            port make $index
        }
        select clear
    }
}

proc draw_slice {} {
    slice::draw_slice
}
