proc draw_caps {} {
    set pitch_x 22.0
    set pitch_y 20.0
    set columns 11
    set rows 4

    # offsets from the generated unit's origin: m3 plate +-8.73 x +-8.0, mim -8.53 to 7.07,
    # top plate m4 to 6.875, bottom-plate via3 strip at 8.23 to 8.71
    set trunk_right {9.4 10.4}
    set trunk_left {-11.1 -10.1}
    set trunk_below {-9.0 -8.4}
    set trunk_above {8.4 9.0}
    set straps {
        down metal4 {-3.23 -8.7 1.77 -7.0}
        up metal4 {-3.23 7.0 1.77 8.7}
        east metal3 {8.5 -2.0 9.9 2.0}
        west metal3 {-10.6 -2.0 -8.5 2.0}
        dummy metal4 {6.5 -2.0 8.71 2.0}
    }

    load lufba_caps -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 15.6 l 15.6
    set unit [instance list celldef unit]
    select cell unit
    delete

    set plate_taps {}

    # columns alternate xn xp xp xn and xp xn xn xp from the bottom, so both groups are
    # symmetric about both axes; c2 takes the centre column and c2' its two diagonal neighbours
    for {set c -1} {$c <= $columns} {incr c} {
        for {set r -1} {$r <= $rows} {incr r} {
            set x [expr {$c * $pitch_x}]
            set y [expr {$r * $pitch_y}]
            getcell $unit child 0 0 parent ${x}um ${y}um
            set dummy [expr {$c < 0 || $c >= $columns || $r < 0 || $r >= $rows}]
            set outer [expr {$r == 0 || $r == $rows - 1}]
            set xn [expr {($c % 2 == 0) == $outer}]
            set site [expr {$c + 1}]_[expr {$r + 1}]
            if {$dummy} {
                identify dummy_$site
            } elseif {$c == $columns / 2 && !$outer} {
                identify c2_$site
            } elseif {($c == $columns / 2 - 1 && $r == 1) || ($c == $columns / 2 + 1 && $r == 2)} {
                identify c2p_$site
            } elseif {$xn} {
                identify c1_$site
            } else {
                identify c1p_$site
            }

            # xn units reach down and right, xp units up and left; dummies short their
            # plates and reach the ring
            set down [expr {$dummy ? $r < 0 : $xn}]
            set up [expr {$dummy ? $r >= $rows : !$xn}]
            set east [expr {$dummy ? $c >= $columns : $xn}]
            set west [expr {$dummy ? $c < 0 : !$xn}]
            foreach {side layer area} $straps {
                if {[set $side]} {
                    lassign $area x1 y1 x2 y2
                    paint_box $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
                }
            }

            # the straps of the top and bottom dummies reach the ring, so the plate above lands on them
            if {$dummy && ($r < 0 || $r >= $rows)} {
                set strap [lsearch -exact $straps [expr {$r < 0 ? "down" : "up"}]]
                lassign [lindex $straps [expr {$strap + 2}]] x1 y1 x2 y2
                lappend plate_taps [expr {$x + ($x1 + $x2) / 2}] [expr {$y + ($y1 + $y2) / 2}]
            }
        }
    }

    set left [expr {-$pitch_x + [lindex $trunk_left 0]}]
    set right [expr {$columns * $pitch_x + [lindex $trunk_right 1]}]
    set bottom [expr {-$pitch_y + [lindex $trunk_below 0]}]
    set top [expr {$rows * $pitch_y + [lindex $trunk_above 1]}]
    set side_x [expr {[lindex $trunk_left 1] - [lindex $trunk_left 0]}]
    set side_y [expr {[lindex $trunk_below 1] - [lindex $trunk_below 0]}]
    set last_x [expr {($columns - 1) * $pitch_x}]
    set last_y [expr {($rows - 1) * $pitch_y}]

    # vss ring, m3 where the top-plate trunks cross and m4 where the bottom-plate trunks cross
    paint_box metal3 $left $bottom [expr {$left + $side_x}] $top
    paint_box metal3 [expr {$right - $side_x}] $bottom $right $top
    paint_box metal4 $left $bottom $right [expr {$bottom + $side_y}]
    paint_box metal4 $left [expr {$top - $side_y}] $right $top
    foreach x [list $left [expr {$right - $side_x}]] {
        foreach y [list $bottom [expr {$top - $side_y}]] {
            paint_box via3 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $side_x - 0.1}] [expr {$y + $side_y - 0.1}]
        }
    }

    # bottom-plate trunks: vin and vout down to the lower edge, vref up to the upper edge
    set vin_y [expr {$bottom - 3.4}]
    set vref_y [expr {$top + 2.4}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch_x}]
        paint_box metal3 [expr {$x + [lindex $trunk_left 0]}] -2 [expr {$x + [lindex $trunk_left 1]}] [expr {$vref_y + 1}]
        if {$c == $columns / 2} {
            continue
        }
        paint_box metal3 [expr {$x + [lindex $trunk_right 0]}] $vin_y [expr {$x + [lindex $trunk_right 1]}] [expr {$last_y + 2}]
    }
    paint_box metal3 [lindex $trunk_right 0] $vin_y [expr {$last_x + [lindex $trunk_right 1]}] [expr {$vin_y + 1}]
    paint_box metal3 [lindex $trunk_left 0] $vref_y [expr {$last_x + [lindex $trunk_left 1]}] [expr {$vref_y + 1}]

    # vout hops onto m4 over the vin bus
    set vout_x [expr {$columns / 2 * $pitch_x + [lindex $trunk_right 0]}]
    paint_box metal3 $vout_x [expr {$bottom - 1.6}] [expr {$vout_x + 1}] [expr {$rows / 2 * $pitch_y + 2}]
    paint_box via3 $vout_x [expr {$bottom - 1.6}] [expr {$vout_x + 1}] [expr {$bottom - 0.6}]
    paint_box metal4 $vout_x $vin_y [expr {$vout_x + 1}] [expr {$bottom - 0.6}]

    # top-plate trunks, xn gathered on the left and brought back along the lowest row
    set xn_x [expr {$left - 1.9}]
    set xp_x [expr {$right + 0.6}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        set xn_end [expr {$r == 0 ? $xp_x + 1 : $last_x + 1.77}]
        paint_box metal4 $xn_x [expr {$y + [lindex $trunk_below 0]}] $xn_end [expr {$y + [lindex $trunk_below 1]}]
        paint_box metal4 -3.23 [expr {$y + [lindex $trunk_above 0]}] [expr {$xp_x + 1}] [expr {$y + [lindex $trunk_above 1]}]
    }
    paint_box metal4 $xn_x [lindex $trunk_below 0] [expr {$xn_x + 1}] [expr {$last_y + [lindex $trunk_below 1]}]
    paint_box metal4 $xp_x [lindex $trunk_above 0] [expr {$xp_x + 1}] [expr {$last_y + [lindex $trunk_above 1]}]

    # ports
    set mid_y [expr {$last_y / 2}]
    paint_box metal3 $xn_x [expr {$mid_y - 0.5}] $left [expr {$mid_y + 0.5}]
    label_port xn c metal4 $xp_x [lindex $trunk_below 0] [expr {$xp_x + 1}] [lindex $trunk_below 1]
    label_port xp c metal4 $xp_x [lindex $trunk_above 0] [expr {$xp_x + 1}] [lindex $trunk_above 1]
    label_port vin c metal3 [lindex $trunk_right 0] $vin_y [lindex $trunk_right 1] [expr {$vin_y + 1}]
    label_port vout c metal4 $vout_x $vin_y [expr {$vout_x + 1}] [expr {$vin_y + 1}]
    label_port vref c metal3 [lindex $trunk_left 0] $vref_y [lindex $trunk_left 1] [expr {$vref_y + 1}]
    label_port vss c metal3 $xn_x [expr {$mid_y - 0.5}] [expr {$xn_x + 1}] [expr {$mid_y + 0.5}]

    # pins for the core: the xp and vref pins span their whole trunk and bus, the vin pin its bus
    return [dict create \
        size [list $xn_x $vin_y [expr {$xp_x + 1}] [expr {$vref_y + 1}]] \
        ring [list metal3 $left $bottom $right $top] \
        xn [list metal4 $xp_x [lindex $trunk_below 0] [expr {$xp_x + 1}] [lindex $trunk_below 1]] \
        xp [list metal4 $xp_x [lindex $trunk_above 0] [expr {$xp_x + 1}] [expr {$last_y + [lindex $trunk_above 1]}]] \
        vin [list metal3 [lindex $trunk_right 0] $vin_y [expr {$last_x + [lindex $trunk_right 1]}] [expr {$vin_y + 1}]] \
        vout [list metal4 $vout_x $vin_y [expr {$vout_x + 1}] [expr {$vin_y + 1}]] \
        vout_via [list metal4 $vout_x [expr {$bottom - 1.6}] [expr {$vout_x + 1}] [expr {$bottom - 0.6}]] \
        vref [list metal3 [lindex $trunk_left 0] $vref_y [expr {$last_x + [lindex $trunk_left 1]}] [expr {$vref_y + 1}]] \
        vss [list metal3 $xn_x [expr {$mid_y - 0.5}] [expr {$xn_x + 1}] [expr {$mid_y + 0.5}]] \
        plate_taps $plate_taps]
}
