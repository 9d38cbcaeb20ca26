foreach block {shapes ota caps fsw pr} {
    source layout/$block.tcl
}
draw_ota
draw_caps
draw_fsw
draw_pr

# a path of horizontal and vertical segments through the points
proc core_wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        paint_box $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# vias from metal level low to metal level high, each with square pads
proc core_stack {x y low high} {
    set cuts {1 {via1 0.13 0.16} 2 {via2 0.14 0.2} 3 {via3 0.16 0.25}}
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $cuts $level] cut half pad
        foreach metal [list metal$level metal[expr {$level + 1}]] {
            paint_box $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        paint_box $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# substrate tap strip along y, with its contacts carried up to metal2
proc core_tap {x y0 y1} {
    paint_box psubdiff [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    paint_box psubdiffcont [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    paint_box locali [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    paint_box viali [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    paint_box metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    paint_box via1 [expr {$x - 0.13}] [expr {$y0 + 0.3}] [expr {$x + 0.13}] [expr {$y1 - 0.3}]
    paint_box metal2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

proc core_port {name layer x0 y0 x1 y1} {
    paint_box $layer $x0 $y0 $x1 $y1
    label_port $name c $layer $x0 $y0 $x1 $y1
}

load lufba_core -silent

# placement
getcell lufba_caps child 0 0 parent 0 0
identify xcaps
getcell lufba_ota child 0 0 parent 264um -29.3um
identify xota
getcell lufba_fsw 270 child 0 0 parent 265.4um 45.2um
identify xsw

# both pseudo-resistors are mirrored alike, so each input end a faces its drop from the channel
set pr_bottom -75.0
set chain [expr {$pr_bottom + 17.26}]
foreach {name right} {xprref 165.0 xpr 351.0} {
    getcell lufba_pr h child 0 0 parent ${right}um ${pr_bottom}um
    identify $name
    foreach dx {14.5 6.5 2.6} {
        core_wire metal2 0.32 [list [expr {$right - $dx}] -74.9 [expr {$right - $dx}] -77.44]
    }
    core_stack [expr {$right - 2.6}] -76.7 2 3
}

# xp
core_wire metal4 0.6 [list 254.0 8.7 255.3 8.7 255.3 -35.9 165.7 -35.9 165.7 $chain]
core_stack 165.7 $chain 2 4
core_wire metal2 0.32 [list 164.7 $chain 165.7 $chain]
core_stack 255.3 -1.7 3 4
core_wire metal3 0.46 {255.3 -1.7 262.66 -1.7}
core_stack 262.66 -1.7 2 3
core_wire metal2 0.32 {262.66 -1.7 262.66 -0.25 264.2 -0.25}
core_wire metal4 0.6 {254.0 53.7 261.4 53.7}
core_stack 261.4 53.7 2 4
core_wire metal2 0.32 {261.4 53.7 262.2 53.7}

# xn
# xn passes under the xp spine on metal3, since the array has xp above xn and the ota has inp below inn
core_stack 253.7 -8.7 3 4
core_wire metal3 0.44 {253.7 -8.7 257.5 -8.7}
core_stack 257.5 -8.7 3 4
core_wire metal4 0.6 [list 257.5 46.7 257.5 -35.9 351.8 -35.9 351.8 $chain]
core_stack 351.8 $chain 2 4
core_wire metal2 0.32 [list 351.8 $chain 350.8 $chain]
core_wire metal4 0.6 {257.5 1.7 262.66 1.7}
core_stack 262.66 1.7 2 4
core_wire metal2 0.32 {262.66 1.7 262.66 0.25 264.2 0.25}
core_wire metal4 0.6 {257.5 46.7 261.4 46.7}
core_stack 261.4 46.7 2 4
core_wire metal2 0.32 {261.4 46.7 262.2 46.7}

# vout; the OTA output stays apart as the port amp, joined to vout at the next level
core_wire metal3 0.6 {367.3 66.9 367.3 -33.6 119.9 -33.6}
core_wire metal4 1.0 {119.9 -31.9 119.9 -33.6}

# grow both metals around the array's vout via3, which has no margin of its own
paint_box metal4 119.35 -32.4 120.45 -29.55
paint_box metal3 119.35 -30.65 120.45 -29.55
core_stack 119.9 -33.6 3 4
core_wire metal3 0.6 [list 170.0 -33.6 170.0 $chain]
core_stack 170.0 $chain 2 3
core_wire metal2 0.32 [list 170.0 $chain 171.2 $chain]
paint_box metal3 367.3 14.51 374.0 15.11
core_stack 367.3 66.9 3 4
core_wire metal4 0.6 {367.3 66.9 263.4 66.9}
core_stack 263.4 66.9 3 4
core_wire metal3 0.4 {263.4 66.9 263.4 64.5}

# vref
core_wire metal3 1.0 {209.0 91.9 262.6 91.9}
core_wire metal3 0.4 {262.6 92.2 262.6 64.5}
core_wire metal3 1.0 {-10.5 91.9 -39.1 91.9}
core_stack -39.1 91.9 3 4
core_wire metal4 0.6 [list -39.1 91.9 -39.1 $chain -15.7 $chain]
core_stack -15.7 $chain 2 4
core_wire metal2 0.32 [list -15.7 $chain -14.8 $chain]

# vin
paint_box metal3 -40.0 -32.4 9.9 -31.4

# switch controls
core_wire metal2 0.4 {268.6 59.2 272.0 59.2 272.0 92.2}
core_wire metal2 0.4 {268.6 48.2 273.5 48.2 273.5 92.2}
core_wire metal2 0.4 {268.6 45.2 275.0 45.2 275.0 92.2}
core_wire metal2 0.4 {268.6 62.2 269.4 62.2}
core_stack 269.4 62.2 2 4
core_wire metal4 0.6 {269.4 62.2 373.7 62.2 373.7 -76.7}
core_stack 373.7 -76.7 3 4
core_wire metal3 0.4 {162.4 -76.7 373.7 -76.7}

# ota bias and power-down pins
foreach x {354.98 359.18 362.78} {
    core_wire metal2 0.32 [list $x -29.2 $x -77.44]
}
core_stack 362.78 -76.7 2 3

# vss guards
core_wire metal2 0.4 {251.9 42.2 270.6 42.2}
core_stack 251.9 42.2 2 3
core_stack 270.6 42.2 2 3
core_wire metal3 0.6 {270.6 42.2 270.6 92.1}
core_wire metal1 0.23 {266.395 43.2 266.395 42.2}
core_stack 266.395 42.2 1 2
paint_box metal4 160.0 -35.0 254.4 -34.4
paint_box metal4 258.4 -35.0 354.0 -34.4
core_wire metal2 0.4 {168.0 -34.7 168.0 -74.6}
core_stack 168.0 -34.7 2 4
core_stack 168.0 -74.6 1 2
core_wire metal4 0.6 {353.7 -34.7 353.7 -74.6}
core_stack 353.7 -74.6 1 4

# array vss ring
# tap strips under the ring's right side and along its left strap, since the ring has no tap of its own
core_tap 251.9 -27.0 87.0
paint_box via2 251.76 -26.7 252.04 86.7
core_wire metal3 1.0 {-34.5 30.0 -36.5 30.0}
core_stack -36.5 30.0 2 3
paint_box metal2 -37.0 -75.0 -36.0 30.5
core_tap -36.5 -73.0 29.0
paint_box metal1 -37.0 -75.0 -15.0 -74.2
core_stack -36.5 -74.6 1 2

# supplies
core_wire metal1 0.23 {264.36 43.2 264.36 41.3}
paint_box metal1 165.0 -38.05 171.0 -37.25
paint_box metal1 165.0 -75.0 171.0 -74.2
paint_box metal1 351.0 -38.05 370.0 -37.25
paint_box metal1 351.0 -75.0 372.0 -74.2
paint_box metal1 364.98 40.59 370.0 41.59
paint_box metal1 364.98 -29.3 372.0 -28.3
paint_box metal2 369.0 -38.05 370.0 41.59
paint_box metal2 371.0 -75.0 372.0 -28.3
foreach {x y} {369.5 41.09 369.5 -37.65 371.5 -28.8 371.5 -74.6} {
    core_stack $x $y 1 2
}

# ports
set index 0
foreach {name layer x0 y0 x1 y1} {
    vin metal3 -40.0 -32.4 -39.6 -31.4
    vref metal3 240.0 91.4 241.0 92.4
    vout metal3 373.6 14.51 374.0 15.11
    amp metal2 364.66 14.65 364.98 14.97
    ib_tail metal2 354.82 -77.6 355.14 -77.28
    ib_casc metal2 359.02 -77.6 359.34 -77.28
    icode_fb metal2 336.34 -77.6 336.66 -77.28
    icode_ref metal2 150.34 -77.6 150.66 -77.28
    ifix_fb metal2 344.34 -77.6 344.66 -77.28
    ifix_ref metal2 158.34 -77.6 158.66 -77.28
    fs metal2 273.3 92.0 273.7 92.4
    fsb metal2 274.8 92.0 275.2 92.4
    pd metal2 362.62 -77.6 362.94 -77.28
    pdb metal2 271.8 92.0 272.2 92.4
    vdd metal2 369.0 0.0 370.0 1.0
    vss metal2 371.0 -50.0 372.0 -49.0
} {
    core_port $name $layer $x0 $y0 $x1 $y1
    port $name index [incr index]
}

file mkdir build/layout
gds write build/layout/lufba_core.gds
quit -noprompt
