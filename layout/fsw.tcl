proc draw_fsw {} {
    set pitch 7.0
    set left -2.2
    set right 19.5
    set bottom -3.4
    set top 3.4

    set lane {{x y1 y2} {
        box [expr {$x - 0.2}]um ${y1}um [expr {$x + 0.2}]um ${y2}um
        paint metal2
    }}
    set via {{type half x y} {
        box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
        paint $type
    }}

    set pins [dict create size [list $left $bottom $right $top]]
    load lufba_fsw -silent
    set cells {}
    foreach {key model guard} {plvt pfet_01v8_lvt viagt pmos pfet_01v8 viagt nmos nfet_01v8 viagb} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model $key w 0.42 l 0.5 nf 1 $guard 100
        dict set cells $key [instance list celldef $key]
        select cell $key
        delete
    }

    # buses on m3, gates below the devices and out and ref above
    set buses {
        fsb -2.0 -1.7 10.2
        out 2.0 -1.7 19.5
        ref 2.8 5.3 19.5
    }
    set bus_y {}
    foreach {net y x1 x2} $buses {
        paint_box metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        dict set bus_y $net $y
    }

    # s1 and s2 are the same drawing, so the junctions on inn and inp match; s3 alone keeps its nmos
    set labelled {}
    foreach {k name pmos gate_p gate_n drain source} {
        0 s1 plvt fsb {} inn out
        1 s2 plvt fsb {} inp ref
        2 s3 pmos pdb pd out ref
    } {
        set x [expr {$k * $pitch}]
        getcell [dict get $cells $pmos] child 0 0 parent ${x}um 0um
        identify ${name}p
        set lanes [list [expr {$x - 1.5}]]
        set drain_end [expr {$x + 1.7}]
        if {$gate_n ne ""} {
            getcell [dict get $cells nmos] child 0 0 parent [expr {$x + 3}]um 0um
            identify ${name}n
            paint_box metal1 [expr {$x + 3.28}] -0.21 [expr {$x + 4.7}] 0.21
            lappend lanes [expr {$x + 4.5}]
            set drain_end [expr {$x + 2.72}]
        }

        # sources out to the side lanes, drains to the lane between the devices
        paint_box metal1 [expr {$x - 1.7}] -0.21 [expr {$x - 0.28}] 0.21
        paint_box metal1 [expr {$x + 0.28}] -0.21 $drain_end 0.21
        foreach lane_x [concat $lanes [expr {$x + 1.5}]] {
            apply $via via1 0.13 $lane_x 0
        }
        foreach lane_x $lanes {
            apply $lane $lane_x -0.2 3.0
            apply $via via2 0.14 $lane_x [dict get $bus_y $source]
        }
        if {[dict exists $bus_y $drain]} {
            apply $lane [expr {$x + 1.5}] -0.2 3.0
            apply $via via2 0.14 [expr {$x + 1.5}] [dict get $bus_y $drain]
        } else {
            apply $lane [expr {$x + 1.5}] -0.2 $top
            label_port $drain c metal2 [expr {$x + 1.3}] [expr {$top - 0.4}] [expr {$x + 1.7}] $top
            dict set pins $drain [list metal2 [expr {$x + 1.3}] [expr {$top - 0.4}] [expr {$x + 1.7}] $top]
        }

        # gates from the lower contacts straight down, the pads grown to hold a via1
        set gates [list 0 $gate_p -0.415 -0.695]
        if {$gate_n ne ""} {lappend gates 3 $gate_n -0.37 -0.66}
        foreach {dx net pad_top pad_bottom} $gates {
            set gate_x [expr {$x + $dx}]
            paint_box metal1 [expr {$gate_x - 0.23}] $pad_bottom [expr {$gate_x + 0.23}] $pad_top
            apply $via via1 0.13 $gate_x [expr {($pad_top + $pad_bottom) / 2}]
            apply $lane $gate_x $bottom [expr {$pad_top + 0.015}]
            if {[dict exists $bus_y $net]} {
                apply $via via2 0.14 $gate_x [dict get $bus_y $net]
            }
            if {$net ni $labelled} {
                label_port $net c metal2 [expr {$gate_x - 0.2}] $bottom [expr {$gate_x + 0.2}] [expr {$bottom + 0.4}]
                dict set pins $net [list metal2 [expr {$gate_x - 0.2}] $bottom [expr {$gate_x + 0.2}] [expr {$bottom + 0.4}]]
                lappend labelled $net
            }
        }
    }

    # supply rails over the guard-ring contacts
    paint_box metal1 $left 0.925 $right 1.155
    paint_box metal1 $left -1.11 $right -0.88

    # ports
    label_port vdd c metal1 $left 0.925 [expr {$left + 0.4}] 1.155
    label_port vss c metal1 $left -1.11 [expr {$left + 0.4}] -0.88
    label_port out c metal3 [expr {$right - 0.4}] 1.8 $right 2.2
    label_port ref c metal3 [expr {$right - 0.4}] 2.6 $right 3.0
    dict set pins vdd [list metal1 $left 0.925 [expr {$left + 0.4}] 1.155]
    dict set pins vss [list metal1 $left -1.11 [expr {$left + 0.4}] -0.88]
    dict set pins out [list metal3 [expr {$right - 0.4}] 1.8 $right 2.2]
    dict set pins ref [list metal3 [expr {$right - 0.4}] 2.6 $right 3.0]
    return $pins
}
