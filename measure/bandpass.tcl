namespace eval bandpass {}

proc bandpass::corners {freqs mags} {
    set count [llength $freqs]
    if {$count == 0} {
        error "empty sweep"
    }
    if {[llength $mags] != $count} {
        error "[llength $mags] magnitudes for $count frequencies"
    }
    if {$count < 3} {
        error "sweep of $count points"
    }
    set previous 0.0
    foreach f $freqs m $mags {
        if {![string is double -strict $f] || ![string is double -strict $m]} {
            error "not a number: $f $m"
        }
        if {$f <= $previous} {
            error "frequencies not positive and increasing at $f Hz"
        }
        if {!($m > 0)} {
            error "magnitude not positive at $f Hz"
        }
        set previous $f
    }

    # levels in dB against log frequency
    set logs {}
    set levels {}
    foreach f $freqs m $mags {
        lappend logs [expr {log10($f)}]
        lappend levels [expr {20.0 * log10($m)}]
    }
    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $levels $i] > [lindex $levels $peak]} {
            set peak $i
        }
    }
    set gain [lindex $levels $peak]

    # half power, nearest crossing on each side of the peak
    set target [expr {$gain + 10.0 * log10(0.5)}]
    set corners {}
    foreach {side step} {below -1 above 1} {
        set found ""
        for {set i $peak} {$i + $step >= 0 && $i + $step < $count} {incr i $step} {
            set j [expr {$i + $step}]
            set level [lindex $levels $j]
            if {$level <= $target} {
                set fraction [expr {([lindex $levels $i] - $target) / ([lindex $levels $i] - $level)}]
                set log [expr {[lindex $logs $i] + $fraction * ([lindex $logs $j] - [lindex $logs $i])}]
                set found [expr {pow(10.0, $log)}]
                break
            }
        }
        if {$found eq ""} {
            error "no -3 dB point $side the peak inside the sweep"
        }
        lappend corners $found
    }
    return [dict create gain_db $gain fhp_hz [lindex $corners 0] flp_hz [lindex $corners 1]]
}
