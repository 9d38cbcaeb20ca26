namespace eval settle {}

# linear interpolation in a record known to span t
proc settle::at {times values t} {
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set t1 [lindex $times $i+1]
        if {$t1 >= $t} {
            set t0 [lindex $times $i]
            set v0 [lindex $values $i]
            set v1 [lindex $values $i+1]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

proc settle::time {times values t_enable t_final band} {
    wrdata::check $times $values
    foreach {name number} [list t_enable $t_enable t_final $t_final band $band] {
        if {![string is double -strict $number]} {
            error "$name not a number: $number"
        }
    }
    if {!($band > 0)} {
        error "band not positive: $band"
    }
    if {$t_final > [lindex $times end] || $t_final < [lindex $times 0]} {
        error "t_final $t_final s outside the record"
    }
    if {$t_enable < [lindex $times 0] || $t_enable >= $t_final} {
        error "t_enable $t_enable s not inside the record before t_final"
    }

    # deviation from the final level between enable and t_final
    set final [settle::at $times $values $t_final]
    set points [list $t_enable [expr {[settle::at $times $values $t_enable] - $final}]]
    foreach t $times v $values {
        if {$t > $t_enable && $t < $t_final} {
            lappend points $t [expr {$v - $final}]
        }
    }
    lappend points $t_final 0.0

    # last exit from the band, walking back from t_final
    for {set i [expr {[llength $points] - 4}]} {$i >= 0} {incr i -2} {
        lassign [lrange $points $i $i+3] t0 d0 t1 d1
        if {abs($d0) > $band} {
            set edge [expr {$d0 > 0 ? $band : -$band}]
            set crossing [expr {$t0 + ($t1 - $t0) * ($d0 - $edge) / ($d0 - $d1)}]
            return [expr {$crossing - $t_enable}]
        }
    }
    return 0.0
}
