namespace eval thd {}

# the last whole cycles, resampled uniformly at points a cycle
proc thd::window {times values f0 cycles points} {
    wrdata::check $times $values
    set count [llength $times]
    if {![string is double -strict $f0] || !($f0 > 0)} {
        error "bad fundamental: $f0"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "bad cycle count: $cycles"
    }
    set period [expr {1.0 / $f0}]
    set stop [lindex $times end]
    set start [expr {$stop - $cycles * $period}]
    if {$start < [lindex $times 0] - 1e-9 * $period} {
        error "record shorter than $cycles cycles of $f0 Hz"
    }
    set step [expr {$period / $points}]
    set samples {}
    set j 0
    for {set n 0} {$n < $cycles * $points} {incr n} {
        set t [expr {$start + $n * $step}]
        while {$j < $count - 2 && [lindex $times $j+1] <= $t} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times $j+1]
        set v0 [lindex $values $j]
        set v1 [lindex $values $j+1]
        if {$t1 > $t0} {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            lappend samples $v1
        }
    }
    return $samples
}

proc thd::harmonics {times values f0 cycles harmonics} {
    if {![string is integer -strict $harmonics] || $harmonics < 1} {
        error "bad harmonic count: $harmonics"
    }
    set points [expr {max(256, 8 * $harmonics)}]
    set samples [thd::window $times $values $f0 $cycles $points]

    # one dft bin per harmonic, as peak amplitudes
    set pi [expr {acos(-1.0)}]
    set total [llength $samples]
    set amplitudes {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach sample $samples {
            set phase [expr {2.0 * $pi * $k * $n / $points}]
            set real [expr {$real + $sample * cos($phase)}]
            set imaginary [expr {$imaginary - $sample * sin($phase)}]
            incr n
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $total}]
    }
    return $amplitudes
}

proc thd::percent {times values f0 cycles harmonics} {
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "bad harmonic count: $harmonics"
    }
    set amplitudes [thd::harmonics $times $values $f0 $cycles $harmonics]
    set fundamental [lindex $amplitudes 0]
    if {!($fundamental > 0)} {
        error "no fundamental at $f0 Hz"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

# change of the mean from the first to the last of the measured cycles, which shows whether the output has settled
proc thd::drift {times values f0 cycles} {
    set points 256
    set samples [thd::window $times $values $f0 $cycles $points]
    set first 0.0
    set last 0.0
    foreach early [lrange $samples 0 $points-1] late [lrange $samples end-[expr {$points - 1}] end] {
        set first [expr {$first + $early}]
        set last [expr {$last + $late}]
    }
    return [expr {($last - $first) / $points}]
}
