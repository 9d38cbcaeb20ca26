proc ota_via {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota_units {pattern units} {
    set count {}
    set devices {}
    foreach letter $pattern {
        lassign [dict get $units $letter] prefix kind drain gate source
        dict incr count $letter
        lappend devices [list $prefix[dict get $count $letter] $kind $drain $gate $source]
    }
    return $devices
}

proc draw_ota {} {
    load lufba_ota
    edit
    set pins {}
    set centres {}

    # kind: model, w, l, fingers, gate side
    set kinds {}
    dict set kinds pl {pfet_01v8 2 8 1 up}
    dict set kinds ph {pfet_01v8 2 1 1 up}
    dict set kinds ps {pfet_01v8 0.42 0.15 1 up}
    dict set kinds iu {pfet_01v8_lvt 10 0.5 2 down} ;# four units of two 10 um fingers make one input device
    dict set kinds id {pfet_01v8_lvt 10 0.5 1 up}   ;# end dummy, every terminal on tail
    dict set kinds nl {nfet_01v8 1 20 1 up}
    dict set kinds nh {nfet_01v8 1 4 1 up}
    dict set kinds nd {nfet_01v8 0.5 20 1 up}
    dict set kinds nc {nfet_01v8_lvt 4 2 1 up}
    dict set kinds ns {nfet_01v8 0.42 0.15 1 up}

    # rows from top to bottom, each a list of groups {ring_net devices}
    set tail_low {T {xtail_low pl tail_mid ib_tail vdd} R {xtailref_low pl tailref_mid ib_tail vdd}}
    set tail_high {T {xtail_high ph tail ib_tail tail_mid} R {xtailref_high ph ib_tail ib_tail tailref_mid}}
    set pair {D {xdummy id tail tail tail} A {xinp iu fold_mirror inp tail} B {xinn iu fold_out inn tail}}
    set sink_high {
        M {xsinkm_high nh fold_mirror ib_casc sinkm_mid} O {xsinko_high nh fold_out ib_casc sinko_mid}
        R {xsinkref_high nh ib_casc ib_casc sinkref_mid} D {xsinkdummy_high nh vss vss vss}
    }
    set sink_low {
        M {xsinkm_low nl sinkm_mid ib_casc vss} O {xsinko_low nl sinko_mid ib_casc vss}
        R {xsinkref_low nl sinkref_mid ib_casc vss}
    }
    # seven units a side have no point-symmetric row, so both patterns give the two sides one centroid:
    # seventeen slots about a centre dummy in the l = 4 row, four by four in the l = 20 rows
    set sink_lows [ota_units {M O M O O M O M M R O R O M O M} $sink_low]
    set tail_lows [ota_units {T T T R T T T T R T T T} $tail_low]
    set rows [list \
        [list [list vdd [lrange $tail_lows 0 5]]] \
        [list [list vdd [lrange $tail_lows 6 11]]] \
        [list [list vdd [concat {
            {xcbias_low pl cbias_mid ib_tail vdd} {xmirm_low pl mirm_mid mirror vdd}
            {xmiro_low pl miro_mid mirror vdd} {xmirm_high ph mirror mirror mirm_mid}
            {xmiro_high ph out mirror miro_mid} {xcbias_high ph vcn ib_tail cbias_mid}
        } [ota_units {T T T T T R R T T T T T} $tail_high]]] \
            {vdd {{xinvp ps pdb pd vdd} {xofftail ps ib_tail pdb vdd} {xoffmirror ps mirror pdb vdd}}}] \
        [list [list tail [ota_units {D A B B A A B B A D} $pair]] \
            {vss {{xcascm nc mirror vcn fold_mirror} {xcasco nc out vcn fold_out}}} \
            {vss {{xcbias_diode nd vcn vcn vss}}} \
            {vss {{xinvn ns pdb pd vss} {xoffsink ns ib_casc pd vss} {xoffcascode ns vcn pd vss}}}] \
        [list [list vss [ota_units {R M O M O O M M D O O M O M O M R} $sink_high]]] \
        [list [list vss [lrange $sink_lows 0 3]]] \
        [list [list vss [lrange $sink_lows 4 7]]] \
        [list [list vss [lrange $sink_lows 8 11]]] \
        [list [list vss [lrange $sink_lows 12 15]]]]

    # tracks above and below each row
    set channels {}
    foreach row $rows {
        set up {}
        set down {}
        foreach group $row {
            lassign $group ring devices
            lappend up $ring
            if {$ring eq "tail"} {lappend up vss}
            foreach device $devices {
                lassign $device name kind drain gate source
                set side [lindex [dict get $kinds $kind] 4]
                if {$gate ne $ring} {
                    if {$side eq "up"} {lappend up $gate} else {lappend down $gate}
                }
                foreach net [list $drain $source] {
                    if {$net ne $ring} {lappend up $net}
                }
            }
        }
        lappend channels [list [lsort -unique $up] [lsort -unique $down]]
    }

    # rows stacked from the vss rail upwards, tracks at a 0.5 um pitch
    set pitch 0.5
    set y 1.7
    set tops {}
    set track_y {}
    for {set r [expr {[llength $rows] - 1}]} {$r >= 0} {incr r -1} {
        set height 0
        foreach group [lindex $rows $r] {
            foreach device [lindex $group 1] {
                lassign [dict get $kinds [lindex $device 1]] model w
                set height [expr {max($height, $w + ([string match p* $model] ? 1.66 : 1.57))}]
            }
        }
        lassign [lindex $channels $r] up down
        foreach net [lreverse $down] {
            dict set track_y $r down $net $y
            set y [expr {$y + $pitch}]
        }
        set top [expr {$y - 0.2 + $height}]
        dict set tops $r $top
        set y [expr {$top + 0.6}]
        foreach net $up {
            dict set track_y $r up $net $y
            set y [expr {$y + $pitch}]
        }
    }
    set vdd_rail [expr {$y + 0.1}]

    # devices, stubs to the tracks, and the tap rings
    set stubs {}
    set right 0
    set nwell_bottom $vdd_rail
    set nwell_right 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set top [dict get $tops $r]
        set x 1.5
        foreach group [lindex $rows $r] {
            lassign $group ring devices
            set left $x
            set low $top
            foreach device $devices {
                lassign $device name kind drain gate source
                lassign [dict get $kinds $kind] model w l nf side
                set p [expr {$l + 0.29}]
                set hw [expr {$nf * $p / 2 + 0.57}]
                set hh [expr {$w / 2.0 + ([string match p* $model] ? 0.83 : 0.785)}]
                set cx [expr {$x + $hw}]
                set cy [expr {$top - $hh}]
                dict set centres $name [list $cx $cy]
                set bottom [expr {$top - 2 * $hh}]
                set low [expr {min($low, $bottom)}]
                box values [format %.3fum $x] [format %.3fum $bottom] [format %.3fum $x] [format %.3fum $bottom]
                magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf
                if {[string match p* $model] && $ring eq "vdd"} {
                    set nwell_bottom [expr {min($nwell_bottom, $bottom)}]
                    set nwell_right [expr {max($nwell_right, $x + 2 * $hw)}]
                }

                # terminals: source strips outside, drain inside
                set sources [expr {$nf == 1 ? [list [expr {-$p / 2}]] : [list [expr {-$p}] $p]}]
                set drain_x [expr {$nf == 1 ? $p / 2 : 0}]
                foreach sx $sources {
                    set edge [expr {$sx < 0 ? -$hw : $hw}]
                    if {$source eq $ring} {
                        paint_box locali [expr {$cx + min($sx, $edge)}] [expr {$cy - 0.15}] \
                            [expr {$cx + max($sx, $edge)}] [expr {$cy + 0.15}]
                    } else {
                        lappend stubs [list $r up $source [expr {$cx + $sx}] $cy]
                    }
                }
                if {$drain eq $ring} {
                    paint_box locali [expr {$cx + $drain_x}] [expr {$cy - 0.15}] [expr {$cx + $hw}] [expr {$cy + 0.15}]
                } elseif {$l < 0.3} {
                    # short devices: the drain via steps out of the gate via's way, and the
                    # unused lower gate contact gets enough metal for the minimum area
                    paint_box metal1 [expr {$cx - 0.16}] [expr {$cy - $w / 2.0 - 0.48}] [expr {$cx + 0.16}] [expr {$cy - $w / 2.0 - 0.16}]
                    paint_box metal1 [expr {$cx + $drain_x}] [expr {$cy - 0.16}] [expr {$cx + 0.5}] [expr {$cy + 0.16}]
                    lappend stubs [list $r up $drain [expr {$cx + 0.5}] $cy]
                } else {
                    lappend stubs [list $r up $drain [expr {$cx + $drain_x}] $cy]
                }
                if {$gate eq $ring} {
                    paint_box locali [expr {$cx - 0.085}] [expr {$cy + $w / 2.0 + 0.32}] [expr {$cx + 0.085}] $top
                } elseif {$side eq "up"} {
                    lappend stubs [list $r up $gate $cx [expr {$cy + $w / 2.0 + 0.32}]]
                } else {
                    set gy [expr {$cy - $w / 2.0 - 0.32}]
                    paint_box metal1 [expr {$cx - $p / 2 - 0.23}] [expr {$gy - 0.115}] \
                        [expr {$cx + $p / 2 + 0.23}] [expr {$gy + 0.115}]
                    lappend stubs [list $r down $gate $cx $gy]
                }
                set x [expr {$x + 2 * $hw}]
            }
            paint_box metal1 [expr {$left - 0.16}] [expr {$top - 0.115}] [expr {$x + 0.16}] [expr {$top + 0.115}]
            paint_box viali [expr {$left + 0.2}] [expr {$top - 0.085}] [expr {$x - 0.2}] [expr {$top + 0.085}]
            lappend stubs [list $r up $ring $left $top]

            # p+ ring around the input pair well, tied to vss
            if {$ring eq "tail"} {
                set x0 [expr {$left - 0.735}]
                set x1 [expr {$x + 0.735}]
                set y0 [expr {$low - 0.735}]
                set y1 [expr {$top + 0.735}]
                foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.17}] $x0 [expr {$y1 - 0.17}] $x1 $y1 \
                        $x0 $y0 [expr {$x0 + 0.17}] $y1 [expr {$x1 - 0.17}] $y0 $x1 $y1] {
                    paint_box psubdiff $a $b $c $d
                    paint_box locali $a $b $c $d
                    set along [expr {$c - $a > $d - $b ? 0.5 : 0}]
                    set across [expr {0.5 - $along}]
                    paint_box psubdiffcont [expr {$a + $along}] [expr {$b + $across}] [expr {$c - $along}] [expr {$d - $across}]
                }
                set tap_y [expr {$top - 1.0}]
                paint_box viali [expr {$x1 - 0.17}] [expr {$tap_y - 0.085}] $x1 [expr {$tap_y + 0.085}]
                lappend stubs [list $r up vss [expr {$x1 - 0.085}] $tap_y]
            }
            set x [expr {$x + 2.0}]
        }
        set right [expr {max($right, $x)}]
    }

    # nets met in two channels or at a port get a trunk on the right
    set seen {}
    foreach stub $stubs {
        lassign $stub r side net
        dict lappend seen $net "$r $side"
    }
    # the supplies flank the power-down lines, and out comes last for its tab to the edge
    set ends {vdd pdb pd vss out}
    set trunks {}
    set tx $right
    foreach net [concat [lmap net [dict keys $seen] {expr {$net in $ends ? [continue] : $net}}] $ends] {
        if {[llength [lsort -unique [dict get $seen $net]]] > 1 || $net in {ib_tail ib_casc pd out}} {
            dict set trunks $net $tx
            set tx [expr {$tx + 0.6}]
        }
    }
    set width [expr {$tx + 0.4}]

    # stubs on metal2, tracks on metal1
    set spans {}
    foreach stub $stubs {
        lassign $stub r side net x y
        set ty [dict get $track_y $r $side $net]
        paint_box metal2 [expr {$x - 0.16}] [expr {min($y, $ty) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $ty) + 0.16}]
        ota_via $x $y
        ota_via $x $ty
        set key [list $r $side $net]
        set span [expr {[dict exists $spans $key] ? [dict get $spans $key] : [list $x $x]}]
        dict set spans $key [list [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}]]
    }
    set reach {}
    dict for {key span} $spans {
        lassign $key r side net
        lassign $span x0 x1
        set ty [dict get $track_y $r $side $net]
        if {[dict exists $trunks $net]} {
            set x1 [dict get $trunks $net]
            ota_via $x1 $ty
            dict lappend reach $net $ty
        }
        if {$net in {inp inn}} {
            set x0 0.35
            ota_via $x0 $ty
            paint_box metal2 0 [expr {$ty - 0.16}] $x0 [expr {$ty + 0.16}]
            label_port $net w metal2 0 [expr {$ty - 0.16}] 0.32 [expr {$ty + 0.16}]
            dict set pins $net [list metal2 0 [expr {$ty - 0.16}] 0.32 [expr {$ty + 0.16}]]
        }
        paint_box metal1 [expr {$x0 - 0.16}] [expr {$ty - 0.16}] [expr {$x1 + 0.16}] [expr {$ty + 0.16}]
    }

    # rails, trunks and ports
    set vdd_top [expr {$vdd_rail + 1.0}]
    paint_box metal1 0 0 $width 1.0
    paint_box metal1 0 $vdd_rail $width $vdd_top
    dict lappend reach vdd [expr {$vdd_rail + 0.5}]
    dict lappend reach vss 0.5
    foreach net {ib_tail ib_casc pd} {dict lappend reach $net 0.16}
    dict for {net x} $trunks {
        set ys [lsort -real [dict get $reach $net]]
        paint_box metal2 [expr {$x - 0.16}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.16}] [expr {[lindex $ys end] + 0.16}]
        if {$net in {vdd vss}} {
            ota_via $x [lindex $ys [expr {$net eq "vdd" ? "end" : 0}]]
        }
        if {$net in {ib_tail ib_casc pd}} {
            label_port $net s metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.32
            dict set pins $net [list metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.32]
        }
        if {$net eq "out"} {
            set oy [lindex $ys 0]
            paint_box metal2 $x [expr {$oy - 0.16}] $width [expr {$oy + 0.16}]
            label_port out e metal2 [expr {$width - 0.32}] [expr {$oy - 0.16}] $width [expr {$oy + 0.16}]
            dict set pins out [list metal2 [expr {$width - 0.32}] [expr {$oy - 0.16}] $width [expr {$oy + 0.16}]]
        }
    }
    label_port vss s metal1 0 0 $width 1.0
    label_port vdd n metal1 0 $vdd_rail $width $vdd_top
    dict set pins vss [list metal1 0 0 $width 1.0]
    dict set pins vdd [list metal1 0 $vdd_rail $width $vdd_top]
    dict set pins size [list $width $vdd_top]
    set index 0
    foreach net {inp inn out ib_tail ib_casc pd vdd vss} {
        port $net index [incr index]
    }

    # one well for the vdd pmos rows
    paint_box nwell 1.235 [expr {$nwell_bottom - 0.265}] [expr {$nwell_right + 0.265}] [expr {[dict get $tops 0] + 0.265}]
    # centroid offsets of the folding sinks, printed with every build
    foreach half {high low} {
        set sums {}
        foreach side {m o} {
            set points [dict values [dict filter $centres key xsink${side}_${half}*]]
            set n [llength $points]
            dict set sums $side [list [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]] / $n}] \
                [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]] / $n}]]
        }
        lassign [dict get $sums m] mx my
        lassign [dict get $sums o] ox oy
        puts [format "ota: sink_%s centroid offset = %.3f um" $half [expr {hypot($mx - $ox, $my - $oy)}]]
    }
    return $pins
}
