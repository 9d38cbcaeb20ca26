foreach block {shapes ota caps fsw pr} {
    source layout/$block.tcl
}
set ota [draw_ota]
set caps [draw_caps]
set fsw [draw_fsw]
set pr [draw_pr]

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
    set cuts {1 {via1 0.13 0.16} 2 {via2 0.14 0.2} 3 {via3 0.16 0.25} 4 {via4 0.6 0.71}}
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

# a block's pins where it is placed: unrotated, mirrored about its origin (h) or turned by 270
proc core_pins {pins orient ox oy} {
    set placed {}
    dict for {net pin} $pins {
        if {$net in {size plate_taps}} continue
        lassign $pin layer x0 y0 x1 y1
        set corners {}
        foreach {x y} [list $x0 $y0 $x1 $y1] {
            switch -- $orient {
                none {lappend corners [expr {$ox + $x}] [expr {$oy + $y}]}
                h {lappend corners [expr {$ox - $x}] [expr {$oy + $y}]}
                270 {lappend corners [expr {$ox - $y}] [expr {$oy + $x}]}
            }
        }
        lassign $corners a b c d
        dict set placed $net [list $layer [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
    }
    return $placed
}

# one edge or the centre of a placed pin: x0 y0 x1 y1 x y
proc pin {pins net what} {
    lassign [dict get $pins $net] layer x0 y0 x1 y1
    switch -- $what {
        x {return [expr {($x0 + $x1) / 2.0}]}
        y {return [expr {($y0 + $y1) / 2.0}]}
        default {return [set $what]}
    }
}

proc square {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

load lufba_core -silent

# placement: the array at the origin, the OTA and the switches to its right, PR' and PR below, PR under the OTA's pins
# the OTA keeps 10 um from the array for the input spines, and the switches sit on top of the OTA
getcell lufba_caps child 0 0 parent 0 0
identify xcaps
set C [core_pins $caps none 0 0]
set ota_x [expr {[lindex [dict get $caps size] 2] + 10.0}]
set ota_y [expr {[pin $C ring y0] - 0.3}]
getcell lufba_ota child 0 0 parent ${ota_x}um ${ota_y}um
identify xota
set O [core_pins $ota none $ota_x $ota_y]
lassign [dict get $fsw size] fsw_left fsw_bottom fsw_right fsw_top
set fsw_x [expr {$ota_x - 2.0 + $fsw_top}]
set fsw_y [expr {[pin $O vdd y1] + 1.91 - $fsw_left}]
getcell lufba_fsw 270 child 0 0 parent ${fsw_x}um ${fsw_y}um
identify xsw
set F [core_pins $fsw 270 $fsw_x $fsw_y]

lassign [dict get $pr size] pr_width pr_height
set pr_top [expr {$ota_y - 7.95}]
set pr_bottom [expr {$pr_top - $pr_height}]
set bias_x [lmap net {ib_tail ib_casc pd} {pin $O $net x}]
set xpr_right [expr {[tcl::mathfunc::min {*}$bias_x] - 3.98}]
set xpr_left [expr {$xpr_right - $pr_width}]
set xprref_right [expr {$xpr_left - 6.0}]
set xprref_left [expr {$xprref_right - $pr_width}]

# both pseudo-resistors are mirrored alike, so each input end a faces its drop from the channel
set port_y [expr {$pr_bottom - 2.44}]
set pd_bus_y [expr {$pr_bottom - 1.7}]
foreach {name right} [list xprref $xprref_right xpr $xpr_right] {
    getcell lufba_pr h child 0 0 parent ${right}um ${pr_bottom}um
    identify $name
    set placed [core_pins $pr h $right $pr_bottom]
    foreach net {icode ifix pd} {
        set x [pin $placed $net x]
        core_wire metal2 0.32 [list $x [expr {$pr_bottom + 0.1}] $x $port_y]
    }
    core_stack [pin $placed pd x] $pd_bus_y 2 3
    set $name $placed
}
set chain [pin $xpr a y]

# placements, printed with every build so that a size change shows where the blocks went
foreach {name x y} [list xota $ota_x $ota_y xsw $fsw_x $fsw_y xprref $xprref_right $pr_bottom xpr $xpr_right $pr_bottom] {
    puts [format "core: %s origin = %.3f %.3f um" $name $x $y]
}

# input spines between the array and the OTA, and their runs down to the chains' a ends
set caps_right [pin $C xp x1]
set spine_p [expr {$caps_right + 1.3}]
set spine_n [expr {$caps_right + 3.5}]
set spine_y [expr {$ota_y - 6.6}]
set guard_y [expr {$ota_y - 5.4}]
set vout_y [expr {$ota_y - 4.3}]
set jog_x [expr {$ota_x - 1.34}]
set xp_down [expr {$xprref_right + 0.7}]
set xn_down [expr {$xpr_right + 0.8}]
set inp_y [pin $O inp y]
set inn_y [pin $O inn y]
set ota_left [expr {$ota_x + 0.2}]

# xp
set xp_y [expr {[pin $C xp y0] + 0.3}]
core_wire metal4 0.6 [list $caps_right $xp_y $spine_p $xp_y $spine_p $spine_y $xp_down $spine_y $xp_down $chain]
core_stack $xp_down $chain 2 4
core_wire metal2 0.32 [list [expr {[pin $xprref a x1] - 0.3}] $chain $xp_down $chain]
set xp_jog [expr {$inp_y - 1.45}]
core_stack $spine_p $xp_jog 3 4
core_wire metal3 0.46 [list $spine_p $xp_jog $jog_x $xp_jog]
core_stack $jog_x $xp_jog 2 3
core_wire metal2 0.32 [list $jog_x $xp_jog $jog_x $inp_y $ota_left $inp_y]
set inp_sw [pin $F inp y]
core_wire metal4 0.6 [list $caps_right $inp_sw [expr {[pin $F inp x0] - 0.6}] $inp_sw]
core_stack [expr {[pin $F inp x0] - 0.6}] $inp_sw 2 4
core_wire metal2 0.32 [list [expr {[pin $F inp x0] - 0.6}] $inp_sw [pin $F inp x] $inp_sw]

# xn
# xn passes under the xp spine on metal3, since the array has xp above xn and the ota has inp below inn
set xn_y [pin $C xn y]
set xn_from [expr {$caps_right - 0.3}]
set inn_sw [pin $F inn y]
core_stack $xn_from $xn_y 3 4
core_wire metal3 0.44 [list $xn_from $xn_y $spine_n $xn_y]
core_stack $spine_n $xn_y 3 4
core_wire metal4 0.6 [list $spine_n $inn_sw $spine_n $spine_y $xn_down $spine_y $xn_down $chain]
core_stack $xn_down $chain 2 4
core_wire metal2 0.32 [list $xn_down $chain [expr {[pin $xpr a x1] - 0.2}] $chain]
set xn_jog [expr {$inn_y + 1.45}]
core_wire metal4 0.6 [list $spine_n $xn_jog $jog_x $xn_jog]
core_stack $jog_x $xn_jog 2 4
core_wire metal2 0.32 [list $jog_x $xn_jog $jog_x $inn_y $ota_left $inn_y]
core_wire metal4 0.6 [list $spine_n $inn_sw [expr {[pin $F inn x0] - 0.6}] $inn_sw]
core_stack [expr {[pin $F inn x0] - 0.6}] $inn_sw 2 4
core_wire metal2 0.32 [list [expr {[pin $F inn x0] - 0.6}] $inn_sw [pin $F inn x] $inn_sw]

# vout; the OTA output stays apart as the port amp, joined to vout at the next level
set ota_right [pin $O vss x1]
set vout_x [expr {$ota_right + 2.32}]
set vout_top [expr {[pin $F out y] + 2.4}]
set caps_vout [pin $C vout x]
core_wire metal3 0.6 [list $vout_x $vout_top $vout_x $vout_y $caps_vout $vout_y]
core_wire metal4 1.0 [list $caps_vout [pin $C vout y] $caps_vout $vout_y]

# grow both metals around the array's vout via3, which has no margin of its own
paint_box metal4 [expr {$caps_vout - 0.55}] [pin $C vout y0] [expr {$caps_vout + 0.55}] [expr {[pin $C vout_via y1] + 0.05}]
paint_box metal3 [expr {$caps_vout - 0.55}] [expr {[pin $C vout_via y0] - 0.05}] [expr {$caps_vout + 0.55}] [expr {[pin $C vout_via y1] + 0.05}]
core_stack $caps_vout $vout_y 3 4
set vout_down [expr {$xpr_left - 1.0}]
core_wire metal3 0.6 [list $vout_down $vout_y $vout_down $chain]
core_stack $vout_down $chain 2 3
core_wire metal2 0.32 [list $vout_down $chain [expr {[pin $xpr b x0] + 0.2}] $chain]
set amp_y [pin $O out y]
paint_box metal3 $vout_x [expr {$amp_y - 0.3}] [expr {$ota_right + 9.02}] [expr {$amp_y + 0.3}]
core_stack $vout_x $vout_top 3 4
core_wire metal4 0.6 [list $vout_x $vout_top [pin $F out x] $vout_top]
core_stack [pin $F out x] $vout_top 3 4
core_wire metal3 0.4 [list [pin $F out x] $vout_top [pin $F out x] [pin $F out y]]

# vref
set vref_y [pin $C vref y]
set ports_top [pin $C vref y1]
set ref_x [pin $F ref x]
core_wire metal3 1.0 [list [expr {[pin $C vref x1] - 0.9}] $vref_y $ref_x $vref_y]
core_wire metal3 0.4 [list $ref_x [expr {$vref_y + 0.3}] $ref_x [pin $F ref y]]
set vref_column [expr {[pin $C ring x0] - 6.0}]
set vref_down [expr {$xprref_left - 0.7}]
core_wire metal3 1.0 [list [expr {[pin $C vref x0] + 0.6}] $vref_y $vref_column $vref_y]
core_stack $vref_column $vref_y 3 4
core_wire metal4 0.6 [list $vref_column $vref_y $vref_column $chain $vref_down $chain]
core_stack $vref_down $chain 2 4
core_wire metal2 0.32 [list $vref_down $chain [expr {[pin $xprref b x0] + 0.2}] $chain]

# vin
set vin_left [expr {[pin $C ring x0] - 6.9}]
paint_box metal3 $vin_left [pin $C vin y0] [expr {[pin $C vin x0] + 0.5}] [pin $C vin y1]

# switch controls; fs reaches no device, since s1 and s2 are pmos alone
set control_x [pin $F fsb x]
core_wire metal2 0.4 [list $control_x [pin $F pdb y] [expr {$control_x + 3.4}] [pin $F pdb y] [expr {$control_x + 3.4}] [expr {$ports_top - 0.2}]]
core_wire metal2 0.4 [list $control_x [pin $F fsb y] [expr {$control_x + 6.4}] [pin $F fsb y] [expr {$control_x + 6.4}] [expr {$ports_top - 0.2}]]
set pd_column [expr {$ota_right + 8.72}]
set pd_sw [pin $F pd y]
core_wire metal2 0.4 [list $control_x $pd_sw [expr {$control_x + 0.8}] $pd_sw]
core_stack [expr {$control_x + 0.8}] $pd_sw 2 4
core_wire metal4 0.6 [list [expr {$control_x + 0.8}] $pd_sw $pd_column $pd_sw $pd_column $pd_bus_y]
core_stack $pd_column $pd_bus_y 3 4
core_wire metal3 0.4 [list [pin $xprref pd x] $pd_bus_y $pd_column $pd_bus_y]

# ota bias and power-down pins
foreach x $bias_x {
    core_wire metal2 0.32 [list $x [expr {$ota_y + 0.1}] $x $port_y]
}
core_stack [pin $O pd x] $pd_bus_y 2 3

# vss guards
set ring_right [expr {[pin $C ring x1] - 0.5}]
set guard_sw [expr {[pin $O vdd y1] + 0.61}]
set guard_up [expr {$control_x + 2.0}]
core_wire metal2 0.4 [list $ring_right $guard_sw $guard_up $guard_sw]
core_stack $ring_right $guard_sw 2 3
core_stack $guard_up $guard_sw 2 3
core_wire metal3 0.6 [list $guard_up $guard_sw $guard_up [expr {$ports_top - 0.3}]]
core_wire metal1 0.23 [list [pin $F vss x] [pin $F vss y] [pin $F vss x] $guard_sw]
core_stack [pin $F vss x] $guard_sw 1 2
paint_box metal4 [expr {$xprref_right - 5.0}] [expr {$guard_y - 0.3}] [expr {$spine_p - 0.9}] [expr {$guard_y + 0.3}]
paint_box metal4 [expr {$spine_n + 0.9}] [expr {$guard_y - 0.3}] [expr {$xpr_right + 3.0}] [expr {$guard_y + 0.3}]
set guard_gap [expr {$xprref_right + 3.0}]
core_wire metal2 0.4 [list $guard_gap $guard_y $guard_gap [expr {$pr_bottom + 0.4}]]
core_stack $guard_gap $guard_y 2 4
core_stack $guard_gap [expr {$pr_bottom + 0.4}] 1 2
set guard_right [expr {$xpr_right + 2.7}]
core_wire metal4 0.6 [list $guard_right $guard_y $guard_right [expr {$pr_bottom + 0.4}]]
core_stack $guard_right [expr {$pr_bottom + 0.4}] 1 4

# array vss ring
# tap strips under the ring's right side and along its left strap, since the ring has no tap of its own
set ring_bottom [pin $C ring y0]
set ring_top [pin $C ring y1]
core_tap $ring_right [expr {$ring_bottom + 2.0}] [expr {$ring_top - 2.0}]
paint_box via2 [expr {$ring_right - 0.14}] [expr {$ring_bottom + 2.3}] [expr {$ring_right + 0.14}] [expr {$ring_top - 2.3}]
set strap [expr {[pin $C ring x0] - 3.4}]
core_wire metal3 1.0 [list [pin $C vss x] [pin $C vss y] $strap [pin $C vss y]]
core_stack $strap [pin $C vss y] 2 3
paint_box metal2 [expr {$strap - 0.5}] $pr_bottom [expr {$strap + 0.5}] [pin $C vss y1]
core_tap $strap [expr {$pr_bottom + 2.0}] [expr {[pin $C vss y0] - 0.5}]
paint_box metal1 [expr {$strap - 0.5}] $pr_bottom $xprref_left [expr {$pr_bottom + 0.8}]
core_stack $strap [expr {$pr_bottom + 0.4}] 1 2

# met5 plate on vss over the array, the input spines and both pseudo-resistors, tied through the dummies' straps to the ring
set plate_left [expr {[lindex [dict get $caps size] 0] - 1.0}]
set plate_split [expr {$spine_y - 1.5}]
paint_box metal5 $plate_left $plate_split $ota_left [expr {$ring_top + 1.0}]
paint_box metal5 [expr {$xprref_left - 1.0}] [expr {$pr_bottom - 1.0}] [expr {$xn_down + 1.5}] $plate_split
foreach {x y} [dict get $caps plate_taps] {
    core_stack $x $y 4 5
}

# supplies
set vdd_x [expr {$ota_right + 4.52}]
set vss_x [expr {$ota_right + 6.52}]
set top_rail [expr {$pr_top - 0.4}]
set bottom_rail [expr {$pr_bottom + 0.4}]
core_wire metal1 0.23 [list [pin $F vdd x] [pin $F vdd y] [pin $F vdd x] [pin $O vdd y]]
paint_box metal1 $xprref_right [expr {$pr_top - 0.8}] $xpr_left $pr_top
paint_box metal1 $xprref_right $pr_bottom $xpr_left [expr {$pr_bottom + 0.8}]
paint_box metal1 $xpr_right [expr {$pr_top - 0.8}] [expr {$vdd_x + 0.5}] $pr_top
paint_box metal1 $xpr_right $pr_bottom [expr {$vss_x + 0.5}] [expr {$pr_bottom + 0.8}]
paint_box metal1 $ota_right [pin $O vdd y0] [expr {$vdd_x + 0.5}] [pin $O vdd y1]
paint_box metal1 $ota_right [pin $O vss y0] [expr {$vss_x + 0.5}] [pin $O vss y1]
paint_box metal2 [expr {$vdd_x - 0.5}] [expr {$pr_top - 0.8}] [expr {$vdd_x + 0.5}] [pin $O vdd y1]
paint_box metal2 [expr {$vss_x - 0.5}] $pr_bottom [expr {$vss_x + 0.5}] [pin $O vss y1]
foreach {x y} [list $vdd_x [pin $O vdd y] $vdd_x $top_rail $vss_x [pin $O vss y] $vss_x $bottom_rail] {
    core_stack $x $y 1 2
}

# ports
set index 0
set vref_port [expr {([pin $C vref x1] + $ref_x) / 2}]
foreach {name layer x0 y0 x1 y1} [list \
    vin metal3 $vin_left [pin $C vin y0] [expr {$vin_left + 0.4}] [pin $C vin y1] \
    vref metal3 [expr {$vref_port - 0.5}] [expr {$vref_y - 0.5}] [expr {$vref_port + 0.5}] [expr {$vref_y + 0.5}] \
    vout metal3 [expr {$ota_right + 8.62}] [expr {$amp_y - 0.3}] [expr {$ota_right + 9.02}] [expr {$amp_y + 0.3}] \
    amp metal2 {*}[lrange [dict get $O out] 1 end] \
    ib_tail metal2 {*}[square [pin $O ib_tail x] $port_y 0.16] \
    ib_casc metal2 {*}[square [pin $O ib_casc x] $port_y 0.16] \
    icode_fb metal2 {*}[square [pin $xpr icode x] $port_y 0.16] \
    icode_ref metal2 {*}[square [pin $xprref icode x] $port_y 0.16] \
    ifix_fb metal2 {*}[square [pin $xpr ifix x] $port_y 0.16] \
    ifix_ref metal2 {*}[square [pin $xprref ifix x] $port_y 0.16] \
    fs metal2 [expr {$control_x + 4.7}] [expr {$ports_top - 0.4}] [expr {$control_x + 5.1}] $ports_top \
    fsb metal2 [expr {$control_x + 6.2}] [expr {$ports_top - 0.4}] [expr {$control_x + 6.6}] $ports_top \
    pd metal2 {*}[square [pin $O pd x] $port_y 0.16] \
    pdb metal2 [expr {$control_x + 3.2}] [expr {$ports_top - 0.4}] [expr {$control_x + 3.6}] $ports_top \
    vdd metal2 {*}[square $vdd_x [expr {($pr_top + [pin $O vdd y1]) / 2}] 0.5] \
    vss metal2 {*}[square $vss_x [expr {($pr_bottom + [pin $O vss y1]) / 2}] 0.5]] {
    core_port $name $layer $x0 $y0 $x1 $y1
    port $name index [incr index]
}

file mkdir build/layout
gds write build/layout/lufba_core.gds
quit -noprompt
