proc ladder_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc ladder_via {x y} {
    ladder_rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    ladder_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    ladder_rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc ladder_port {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw_ladder {} {
    set height 46.0
    set bar_bottom 3.0
    set bar_top [expr {$bar_bottom + 39.51}]
    set top_strap [list [expr {$bar_top - 0.33}] [expr {$bar_top + 0.29}]]
    set bottom_strap [list [expr {$bar_bottom - 0.3}] [expr {$bar_bottom + 0.33}]]

    load ladder -silent
    box values -10 -10 330 70
    select area
    delete

    # SUBSTRATE TIES AND VSS RAIL
    ladder_rect metal1 0 0 320 2.0
    ladder_rect psd 0.5 0.5 319.5 1.5
    ladder_rect psc 0.75 0.75 319.25 1.25

    # BARS
    # Bar i is centred on x = 18 + 10 i and tap k on x = 40 k + 23. Every bar is the same
    # generated cell, placed unrotated, so the row keeps one orientation.
    box values 17.5 $bar_bottom 17.5 $bar_bottom
    magic::gencell sg13g2::rppd bar0 w 1 l 38.65 bar 0 guard 0 vias 0
    set bar_cell [instance list celldef bar0]
    for {set i 1} {$i < 30} {incr i} {
        box values [expr {17.5 + 10 * $i}] $bar_bottom [expr {17.5 + 10 * $i}] $bar_bottom
        getcell $bar_cell
        identify bar$i
    }

    # SERPENTINE
    # Within segment k the bars 4k+1 to 4k+4 meet bottom, top, bottom.
    for {set k 0} {$k < 7} {incr k} {
        foreach {first_bar strap} {1 bottom 2 top 3 bottom} {
            set left [expr {18 + 10 * (4 * $k + $first_bar) - 0.48}]
            set y [set ${strap}_strap]
            ladder_rect metal1 $left [lindex $y 0] [expr {$left + 10.96}] [lindex $y 1]
        }
    }

    # TAPS
    for {set k 0} {$k <= 7} {incr k} {
        set x [expr {40 * $k + 23}]
        set left [expr {$k == 0 ? $x - 0.25 : $x - 5.48}]
        set right [expr {$k == 7 ? $x + 0.25 : $x + 5.48}]
        ladder_rect metal1 $left [lindex $top_strap 0] $right [lindex $top_strap 1]
        ladder_via $x $bar_top
        ladder_rect metal2 [expr {$x - 0.25}] [expr {$bar_top - 0.25}] [expr {$x + 0.25}] $height
    }

    # DUMMY BARS
    # Both heads run straight down to the rail over the dummy's own body.
    foreach x {18 308} {
        ladder_rect metal1 [expr {$x - 0.48}] 0 [expr {$x + 0.48}] [expr {$bar_top - 0.045}]
    }

    # DISCONNECT SWITCH
    box values 7.595 5.0 7.595 5.0
    magic::gencell sg13g2::sg13_lv_nmos switch w 4 l 0.13 nf 1 guard 0 topc 0 viasrc 0 viadrn 0 viagate 0

    # source to VREFL
    ladder_rect metal1 3.75 6.87 7.875 7.87
    ladder_via 4.0 7.37
    ladder_rect metal2 3.75 0 4.25 7.37

    # drain to T0
    ladder_rect metal1 8.125 6.87 12.25 7.87
    ladder_via 12.0 7.37
    ladder_rect metal2 11.75 6.87 23.25 7.37
    ladder_rect metal2 22.75 6.87 23.25 $bar_top

    # gate to EN_LADDER
    ladder_rect metal1 7.87 3.65 8.13 5.23
    ladder_via 8.0 3.65
    ladder_rect metal2 7.75 0 8.25 3.65

    # PORTS
    ladder_port VREFH metal2 302.75 [expr {$height - 0.5}] 303.25 $height
    ladder_port VREFL metal2 3.75 0 4.25 0.5
    ladder_port EN_LADDER metal2 7.75 0 8.25 0.5
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {40 * $k + 23}]
        ladder_port T$k metal2 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
    }
    ladder_port VSS metal1 0 0 320 2.0

    select clear
    box values 0 0 320 $height
}
