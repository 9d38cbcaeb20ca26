proc pr_via {x y {cut via1}} {
    lassign [dict get {via1 {0.13 0.16 metal1 metal2} via2 {0.14 0.2 metal2 metal3}} $cut] half pad lower upper
    foreach layer [list $lower $upper] {
        paint_box $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    paint_box $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a vertical metal2 column with a via at each point, reaching on to the ends
proc pr_column {x points {ends {}}} {
    foreach y $points {pr_via $x $y}
    set span [lsort -real [concat $points $ends]]
    paint_box metal2 [expr {$x - 0.16}] [expr {[lindex $span 0] - 0.16}] [expr {$x + 0.16}] [expr {[lindex $span end] + 0.16}]
}

# metal1 from a strip at xs to a column at xt
proc pr_jog {xs y xt} {
    paint_box metal1 [expr {min($xs, $xt - 0.16)}] [expr {$y - 0.16}] [expr {max($xs, $xt + 0.16)}] [expr {$y + 0.16}]
}

# no guard ring: every unit sits in the block's shared well or substrate, tapped along the rails
proc pr_unit {model args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model pr_unit {*}$args guard 0
    set cell [instance list celldef pr_unit]
    select cell pr_unit
    delete
    return $cell
}

# a well tap up to the top tap, so that every p-diffusion is within the latch-up distance
# the resistor row leaves a gap, because its gate crosses the tile edge
proc pr_well_tap {x well_bottom top {gap {}}} {
    set spans [list [expr {$well_bottom + 0.3}] [expr {$top - 0.4}]]
    if {[llength $gap] == 2} {
        set spans [linsert $spans 1 {*}$gap]
    }
    foreach {y0 y1} $spans {
        foreach layer {nsubdiff locali} {paint_box $layer $x $y0 [expr {$x + 0.17}] $y1}
        paint_box nsubdiffcont $x [expr {$y0 + 0.3}] [expr {$x + 0.17}] [expr {$y1 - 0.3}]
    }
}

# rails with their taps, the shared well and the pd bus
proc pr_frame {x0 x1 well_bottom top pd_y gap} {
    paint_box metal1 $x0 0 $x1 0.8
    paint_box metal1 $x0 [expr {$top - 0.8}] $x1 $top
    foreach {diff cont y} [list psubdiff psubdiffcont 0.4 nsubdiff nsubdiffcont [expr {$top - 0.4}]] {
        paint_box $diff [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
        paint_box locali [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
        paint_box $cont [expr {$x0 + 0.6}] [expr {$y - 0.085}] [expr {$x1 - 0.6}] [expr {$y + 0.085}]
        paint_box viali [expr {$x0 + 0.6}] [expr {$y - 0.085}] [expr {$x1 - 0.6}] [expr {$y + 0.085}]
    }
    paint_box nwell $x0 $well_bottom $x1 $top
    pr_well_tap [expr {$x0 + 0.3}] $well_bottom $top $gap
    paint_box metal3 $x0 [expr {$pd_y - 0.2}] $x1 [expr {$pd_y + 0.2}]
}

proc draw_pr {} {
    # the resistor devices sit at the pitch of one kit device, so that the tile edges fall on the shared diffusions
    set pitch 20.29
    set width $pitch
    set xc [expr {$pitch / 2}]
    set xrst_y 1.6
    set sink [list 5.05 3.15]
    set pair {12.05 10.35 8.65 6.95}
    set strip_y 13.95
    set chain_y [expr {$strip_y - 0.18}]
    set rows {42.8 40.9 39.0 37.1}
    set top 48.5
    set pd_y [expr {$xrst_y - 0.4}]
    lassign [lmap y $rows {expr {$y - 0.18}}] s1 s2 s3 s4
    lassign [lmap y $sink {expr {$y - 0.155}}] k1 k2

    # the lower diodes stand upright, eight side by side, as each is longer than the tile is wide
    set diode_y 25.6
    set diodes [lmap i {0 1 2 3 4 5 6 7} {expr {$xc - 7.9 + 2.2 * $i}}]
    set g_y [expr {$diode_y + 10.08}]
    set m_y [expr {$diode_y - 10.54}]

    load lufba_pr_segment -silent
    set pf8 [pr_unit pfet_01v8 w 1 l 8 nf 2 botc 0]
    set pf8one [pr_unit pfet_01v8 w 1 l 8 nf 1 botc 0]
    set pl20 [pr_unit pfet_01v8_lvt w 0.42 l 20 nf 1 botc 0]
    set pl4 [pr_unit pfet_01v8_lvt w 0.5 l 4 nf 4 botc 0]
    set nl8 [pr_unit nfet_01v8 w 1 l 8 nf 2 botc 0]
    set ns [pr_unit nfet_01v8 w 0.42 l 0.5 nf 1 topc 0]
    set ps [pr_unit pfet_01v8 w 0.42 l 0.5 nf 1 topc 0]

    # segment devices; the resistor device's end contacts lie on the tile edges, shared with the neighbours
    pr_frame 0 $width 5.8 $top $pd_y [list [expr {$strip_y - 1.0}] [expr {$strip_y + 0.9}]]
    foreach y $rows {getcell $pf8 child 0 0 parent ${xc}um ${y}um}
    getcell $pl20 child 0 0 parent ${xc}um ${strip_y}um
    foreach x $diodes {getcell $pl20 90 child 0 0 parent ${x}um ${diode_y}um}
    foreach y $pair {getcell $pl4 child 0 0 parent ${xc}um ${y}um}
    foreach y $sink {getcell $nl8 child 0 0 parent ${xc}um ${y}um}
    getcell $ns child 0 0 parent [expr {$xc + 5.0}]um ${xrst_y}um

    # gate lines: the tail and sink lines run through every segment as the bias buses
    foreach y $rows {paint_box metal1 0 [expr {$y + 0.525}] $width [expr {$y + 0.755}]}
    foreach y $sink {paint_box metal1 0 [expr {$y + 0.505}] $width [expr {$y + 0.735}]}

    # lower diodes: upper ends and gates on the g line, lower ends down to the m line
    set first [lindex $diodes 0]
    set last [lindex $diodes end]
    paint_box metal1 [expr {$first - 0.39}] [expr {$diode_y + 9.9}] [expr {max($last + 0.465, $xc + 6.16)}] [expr {$diode_y + 10.26}]
    paint_box metal1 [expr {$first - 0.39}] [expr {$m_y - 0.16}] [expr {max($last + 0.03, $xc + 3.16)}] [expr {$m_y + 0.16}]
    foreach x $diodes {
        paint_box metal1 [expr {$x - 0.39}] [expr {$m_y - 0.16}] [expr {$x + 0.03}] [expr {$diode_y - 10.03}]
    }

    # pair rows: sources down to the y line, upper diodes tied at their gates
    foreach y $pair last {0 0 0 1} {
        paint_box metal1 [expr {$xc - 9.56}] [expr {$y - 0.9}] [expr {$xc + 8.695}] [expr {$y - 0.58}]
        set bridges [expr {$last ? {-4.29 4.29} : {4.29}}]
        foreach dx [concat {-8.58 0 8.58} [expr {$last ? -4.29 : {}}]] {
            paint_box metal1 [expr {$xc + $dx - 0.115}] [expr {$y - 0.58}] [expr {$xc + $dx + 0.115}] [expr {$y - 0.43}]
        }
        foreach dx $bridges {
            paint_box metal1 [expr {$xc + $dx - 0.3}] [expr {$y + 0.275}] [expr {$xc + $dx + 0.3}] [expr {$y + 0.505}]
            paint_box metal1 [expr {$xc + $dx - 0.115}] [expr {$y + 0.07}] [expr {$xc + $dx + 0.115}] [expr {$y + 0.275}]
        }
    }

    # chain crossing over the resistor gate: left node from the left edge, right node to the right edge
    paint_box metal1 0 [expr {$chain_y - 0.16}] [expr {$xc - 6.24}] [expr {$chain_y + 0.16}]
    paint_box metal1 [expr {$xc - 2.66}] [expr {$chain_y - 0.16}] $width [expr {$chain_y + 0.16}]

    # strips out to the columns
    set jogs [list -8.29 $s1 -10.0 -8.29 $s2 -9.4 -8.29 $s3 -9.4 -8.29 $s4 -10.0 \
        8.29 $k1 6.0 5.395 [expr {$xrst_y + 0.155}] 6.0 4.605 [expr {$xrst_y + 0.155}] 4.0]
    foreach y [lrange $pair 0 2] {lappend jogs -4.29 [expr {$y - 0.18}] -5.3}
    foreach {dx y column} $jogs {pr_jog [expr {$xc + $dx}] $y [expr {$xc + $column}]}
    paint_box metal1 [expr {$xc + 3.84}] 0.8 [expr {$xc + 4.16}] [expr {$xrst_y + 0.155}]
    paint_box metal1 [expr {$xc + 8.175}] 0.8 [expr {$xc + 8.405}] [expr {[lindex $sink 1] - 0.655}]

    # columns
    set pads [lmap y $pair {expr {$y + 0.39}}]
    pr_column [expr {$xc - 10.0}] [list [expr {$top - 0.4}] $s1 $s4]
    pr_column [expr {$xc - 9.4}] [concat $s2 $s3 [lmap y $pair {expr {$y - 0.74}}]]
    pr_column [expr {$xc - 6.4}] [concat $chain_y [lrange $pads 0 2]]
    pr_column [expr {$xc - 5.3}] [concat [lmap y [lrange $pair 0 2] {expr {$y - 0.18}}] 0.4]
    pr_column [expr {$xc - 2.5}] [concat $chain_y [lrange $pads 0 2]]
    pr_column [expr {$xc + 3.0}] [concat $m_y $pads]
    pr_column [expr {$xc + 6.0}] [list $g_y [expr {$strip_y + 0.35}] $k1 [expr {$xrst_y + 0.155}]]
    foreach {dx a b} [list 8.29 $s1 $s2 8.29 $s3 $s4 -8.29 $k1 $k2] {
        pr_column [expr {$xc + $dx}] [list $a $b]
    }

    # reset gate to the pd bus
    pr_via [expr {$xc + 5.0}] $pd_y
    pr_via [expr {$xc + 5.0}] $pd_y via2

    # head: reference diodes above the chain, the code copy below it, power-down devices at the bottom
    load lufba_pr -silent
    set xh 10.5
    set head_well 8.9
    set right [expr {$width * 9}]
    pr_frame 0 $width $head_well $top $pd_y {}
    paint_box metal1 0 0 $right 0.8
    paint_box metal1 0 [expr {$top - 0.8}] $right $top
    pr_well_tap [expr {$right - 0.47}] 5.8 $top [list [expr {$strip_y - 1.0}] [expr {$strip_y + 0.9}]]
    paint_box nwell $right [expr {$strip_y - 1.0}] [expr {$right + 0.9}] [expr {$strip_y + 0.9}]
    for {set s 1} {$s <= 8} {incr s} {
        getcell lufba_pr_segment child 0 0 parent [expr {$s * $width}]um 0um
        identify xs$s
    }

    # rows of the fixed and code diodes; the four that face the tail rows carry the bias buses
    set fixed_rows [list 46.6 44.7 42.8 40.9]
    set code_rows {39.0 37.1 35.2 33.3 31.4 29.5 27.6 25.7 23.8 21.9 20.0 18.1 16.2}
    set copy_y 12.4
    set head_rows [concat $fixed_rows $code_rows]
    foreach y $head_rows {
        getcell [expr {$y == [lindex $code_rows end] ? $pf8one : $pf8}] child 0 0 \
            parent [expr {$y == [lindex $code_rows end] ? $xh - 4.145 : $xh}]um ${y}um
        pr_jog [expr {$xh - 8.29}] [expr {$y - 0.18}] [expr {$xh - 10.0}]
        if {$y != [lindex $code_rows end]} {
            pr_jog [expr {$xh + 8.29}] [expr {$y - 0.18}] [expr {$xh + 9.0}]
        }
        set bus [expr {$y in $rows}]
        paint_box metal1 [expr {$bus ? 0 : $xh - 8.125}] [expr {$y + 0.525}] [expr {$bus ? $width : $xh + 8.125}] [expr {$y + 0.755}]
        paint_box metal1 [expr {$xh - 0.115}] [expr {$y + 0.32}] [expr {$xh + 0.115}] [expr {$y + 0.525}]
    }
    getcell $pf8 child 0 0 parent ${xh}um ${copy_y}um
    paint_box metal1 [expr {$xh - 8.125}] [expr {$copy_y + 0.525}] [expr {$xh + 8.125}] [expr {$copy_y + 0.755}]

    # sink reference on the first sink line, the second joins at the vncode column
    set snk_y [lindex $sink 0]
    getcell $nl8 child 0 0 parent ${xh}um ${snk_y}um
    paint_box metal1 0 [expr {$snk_y + 0.505}] $width [expr {$snk_y + 0.735}]
    paint_box metal1 [expr {$xh - 0.16}] [expr {[lindex $sink 1] + 0.505}] $width [expr {[lindex $sink 1] + 0.735}]
    paint_box metal1 [expr {$xh - 0.115}] [expr {$snk_y + 0.345}] [expr {$xh + 0.115}] [expr {$snk_y + 0.505}]
    pr_jog [expr {$xh - 8.29}] $k1 [expr {$xh - 9.4}]
    pr_jog [expr {$xh + 8.29}] $k1 [expr {$xh + 9.0}]

    # power-down devices: pmos on a vdd line, nmos below the head's well
    set pmos_y 9.6
    set pdn_y 7.9
    set snko_y 6.6
    set vdd_y 10.35
    getcell $ps child 0 0 parent [expr {$xh - 7.0}]um ${pmos_y}um
    getcell $ps child 0 0 parent [expr {$xh - 3.605}]um ${pmos_y}um
    getcell $ps child 0 0 parent [expr {$xh + 3.605}]um ${pmos_y}um
    getcell $ns child 0 0 parent [expr {$xh - 7.0}]um ${pdn_y}um
    getcell $ns child 0 0 parent [expr {$xh - 0.395}]um ${snko_y}um
    paint_box metal1 [expr {$xh - 8.405}] [expr {$vdd_y - 0.16}] [expr {$xh + 9.16}] [expr {$vdd_y + 0.16}]
    foreach dx {-7.395 -3.21 3.21} {
        paint_box metal1 [expr {$xh + $dx - 0.115}] [expr {$pmos_y + 0.39}] [expr {$xh + $dx + 0.115}] [expr {$vdd_y - 0.16}]
    }

    # the code copy's sources straight down to the vdd line
    foreach dx {-8.29 8.29} {
        paint_box metal1 [expr {$xh + $dx - 0.115}] [expr {$vdd_y + 0.16}] [expr {$xh + $dx + 0.115}] [expr {$copy_y - 0.68}]
    }
    paint_box metal1 [expr {$xh - 6.765}] [expr {$pmos_y - 1.02}] [expr {$xh + 3.835}] [expr {$pmos_y - 0.7}]
    foreach dx {-3.605 3.605} {
        paint_box metal1 [expr {$xh + $dx - 0.23}] [expr {$pmos_y - 0.7}] [expr {$xh + $dx + 0.23}] [expr {$pmos_y - 0.465}]
    }
    paint_box metal1 [expr {$xh - 8.06}] [expr {$pmos_y - 0.465}] [expr {$xh - 6.77}] [expr {$pmos_y - 0.235}]
    paint_box metal1 [expr {$xh - 8.06}] [expr {$pdn_y - 0.445}] [expr {$xh - 6.77}] [expr {$pdn_y - 0.215}]
    paint_box metal1 [expr {$xh - 8.06}] [expr {$snko_y - 0.445}] [expr {$xh - 0.165}] [expr {$snko_y - 0.215}]
    pr_jog [expr {$xh - 7.395}] [expr {$pdn_y + 0.155}] [expr {$xh - 9.4}]
    pr_jog [expr {$xh - 0.79}] [expr {$snko_y + 0.155}] [expr {$xh - 9.4}]

    # head columns; ifix, icode and pd run down to their ports on the bottom edge
    set lines [lmap y $head_rows {expr {$y + 0.64}}]
    set edge 0.16
    set above [lmap y $head_rows {expr {$y - 0.18}}]
    pr_column [expr {$xh - 10.0}] [concat [expr {$top - 0.4}] $above]
    pr_column [expr {$xh + 9.0}] [concat [expr {$top - 0.4}] [lrange $above 0 end-1] $vdd_y]
    pr_column [expr {$xh - 4.0}] [concat [lrange $lines 0 3] [expr {$pmos_y + 0.18}]] $edge
    pr_column [expr {$xh + 4.0}] [concat [lrange $lines 4 end] [expr {$copy_y + 0.64}] [expr {$pmos_y + 0.18}]] $edge
    pr_column $xh [list [expr {$copy_y - 0.18}] [expr {$snko_y + 0.155}] [expr {$snk_y + 0.62}] [expr {[lindex $sink 1] + 0.62}]]
    pr_column [expr {$xh - 7.9}] [list [expr {$pmos_y - 0.42}] [expr {$pdn_y - 0.4}] [expr {$snko_y - 0.4}]] $edge
    pr_via [expr {$xh - 7.9}] $pd_y via2
    pr_column [expr {$xh - 6.605}] [list [expr {$pmos_y + 0.18}] [expr {$pmos_y - 0.86}] [expr {$pdn_y + 0.155}]]
    pr_column [expr {$xh - 9.4}] [list [expr {$pdn_y + 0.155}] [expr {$snko_y + 0.155}] $k1 0.4]
    pr_column [expr {$xh + 9.0}] [list $k1 0.4]

    # ports
    paint_box metal1 0 [expr {$chain_y - 0.16}] $width [expr {$chain_y + 0.16}]
    pr_via 0.4 $chain_y
    pr_via [expr {$right - 0.4}] $chain_y
    paint_box metal2 0 [expr {$chain_y - 0.16}] 0.56 [expr {$chain_y + 0.16}]
    paint_box metal2 [expr {$right - 0.56}] [expr {$chain_y - 0.16}] $right [expr {$chain_y + 0.16}]
    set ports [list \
        a w metal2 [list 0 [expr {$chain_y - 0.16}] 0.32 [expr {$chain_y + 0.16}]] \
        b e metal2 [list [expr {$right - 0.32}] [expr {$chain_y - 0.16}] $right [expr {$chain_y + 0.16}]] \
        icode s metal2 [list [expr {$xh + 3.84}] 0 [expr {$xh + 4.16}] 0.32] \
        ifix s metal2 [list [expr {$xh - 4.16}] 0 [expr {$xh - 3.84}] 0.32] \
        pd s metal2 [list [expr {$xh - 8.06}] 0 [expr {$xh - 7.74}] 0.32] \
        vdd n metal1 [list 0 [expr {$top - 0.8}] $right $top] \
        vss s metal1 [list 0 0 $right 0.8]]
    set index 0
    set pins [dict create size [list $right $top]]
    foreach {net side layer rect} $ports {
        box values {*}[lmap v $rect {format %.3fum $v}]
        label $net $side $layer
        port make
        port $net index [incr index]
        dict set pins $net [list $layer {*}$rect]
    }
    return $pins
}
