source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval model {}

# a spice number with an optional scale suffix (2p, 1.5meg, 3e-15)
proc model::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {$suffix ne "" && ![regexp {^(v|a|f|h|s|ohm)$} $suffix]} {
        error "unknown scale in $text"
    }
    return [expr {double($mantissa)}]
}

# the lines of one subcircuit, continuation lines joined and comments dropped
proc model::subcircuit {text name} {
    set inside 0
    set body {}
    set found 0
    foreach fields [netlist::lines $text] {
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq [string tolower $name]} {
            set inside 1
            set found 1
        } elseif {$inside && [lindex $fields 0] eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $fields
        }
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    return $body
}

# the lines of one subcircuit with the project's own subcircuits under it expanded, inner nets named
# instance/net; a kit device stays one line
proc model::flatten {text name {prefix ""} {ports {}}} {
    set body [model::subcircuit $text $name]
    set names {}
    foreach fields [netlist::lines $text] {
        if {[lindex $fields 0] eq ".subckt"} {
            dict set names [lindex $fields 1] [lrange $fields 2 end]
        }
    }
    set formal [dict get $names [string tolower $name]]
    set map {}
    foreach net $formal actual $ports {
        if {$actual ne ""} {
            dict set map $net $actual
        }
    }
    set lines {}
    foreach fields $body {
        set kind [string index [lindex $fields 0] 0]
        set last [expr {[llength $fields] - 1}]
        if {$kind eq "x"} {
            while {$last > 0 && [string match *=* [lindex $fields $last]]} {
                incr last -1
            }
            set nets [lrange $fields 1 [expr {$last - 1}]]
            set cell [lindex $fields $last]
        } elseif {$kind eq "m"} {
            set nets [lrange $fields 1 4]
            set last 5
        } else {
            set nets [lrange $fields 1 2]
            set last 3
        }
        set renamed {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend renamed [dict get $map $net]
            } elseif {$net eq "0" || $prefix eq ""} {
                lappend renamed $net
            } else {
                lappend renamed $prefix$net
            }
        }
        if {$kind eq "x" && [dict exists $names $cell]} {
            lappend lines {*}[model::flatten $text $cell $prefix[lindex $fields 0]/ $renamed]
        } else {
            lappend lines [list $prefix[lindex $fields 0] {*}$renamed {*}[lrange $fields $last end]]
        }
    }
    return $lines
}

# between two sets of nets: the w and l of each mim capacitor and the sum of the plain capacitors
proc model::capacitance {lines first second mim} {
    set first [string tolower $first]
    set second [string tolower $second]
    set sizes {}
    set wire 0.0
    foreach fields $lines {
        set kind [string index [lindex $fields 0] 0]
        lassign $fields name a b
        set joins [expr {([lsearch -exact $first $a] >= 0 && [lsearch -exact $second $b] >= 0)
            || ([lsearch -exact $first $b] >= 0 && [lsearch -exact $second $a] >= 0)}]
        if {!$joins} {
            continue
        }
        if {$kind eq "c"} {
            set value [lindex $fields 3]
            if {$value eq "" || [string match *=* $value]} {
                error "capacitor $name has no plain value"
            }
            set wire [expr {$wire + [model::number $value]}]
        } elseif {$kind eq "x" && [lindex $fields 3] eq [string tolower $mim]} {
            set w ""
            set l ""
            foreach field [lrange $fields 4 end] {
                regexp {^w=(.+)$} $field -> w
                regexp {^l=(.+)$} $field -> l
                if {[regexp {^(m|mult|mf)=} $field]} {
                    error "capacitor $name has a multiplier"
                }
            }
            if {$w eq "" || $l eq ""} {
                error "capacitor $name has no w and l"
            }
            lappend sizes [list [model::number $w] [model::number $l]]
        }
    }
    return [list $sizes $wire]
}

# every net that a plain capacitor joins to net, except those listed
proc model::others {lines net excluded} {
    set net [string tolower $net]
    set excluded [string tolower $excluded]
    set nets {}
    foreach fields $lines {
        if {[string index [lindex $fields 0] 0] ne "c"} {
            continue
        }
        lassign $fields name a b
        foreach {near far} [list $a $b $b $a] {
            if {$near eq $net && $far ne $net && [lsearch -exact $excluded $far] < 0 && [lsearch -exact $nets $far] < 0} {
                lappend nets $far
            }
        }
    }
    return $nets
}

# knee of the pseudo-resistor law from its slope at +-span over its slope at zero:
# g cosh(v / knee) for a positive knee, g / cosh(v / knee)^2 for a negative one, linear at zero
proc model::knee {ratio span} {
    if {![string is double -strict $ratio] || !($ratio > 0)} {
        error "bad slope ratio: $ratio"
    }
    if {![string is double -strict $span] || !($span > 0)} {
        error "bad span: $span"
    }
    if {$ratio > 1.0} {
        set x [expr {log($ratio + sqrt($ratio * $ratio - 1.0))}]
        return [expr {$span / $x}]
    }
    if {$ratio < 1.0} {
        set c [expr {1.0 / sqrt($ratio)}]
        set x [expr {log($c + sqrt($c * $c - 1.0))}]
        return [expr {-$span / $x}]
    }
    return 0.0
}

# output range where the gain stays at or above threshold, interpolated in log gain against the level
proc model::range {levels gains threshold} {
    set count [llength $levels]
    if {$count < 3 || [llength $gains] != $count} {
        error "[llength $gains] gains for $count levels"
    }
    if {![string is double -strict $threshold] || !($threshold > 0)} {
        error "bad threshold: $threshold"
    }
    set previous -Inf
    foreach level $levels gain $gains {
        if {![string is double -strict $level] || ![string is double -strict $gain]} {
            error "not a number: $level $gain"
        }
        if {$level < $previous} {
            error "levels going back at $level"
        }
        set previous $level
    }
    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $gains $i]) > abs([lindex $gains $peak])} {
            set peak $i
        }
    }
    if {abs([lindex $gains $peak]) < $threshold} {
        error "gain never reaches $threshold"
    }
    set edges {}
    foreach step {-1 1} {
        set found ""
        for {set i $peak} {$i + $step >= 0 && $i + $step < $count} {incr i $step} {
            set j [expr {$i + $step}]
            set inner [expr {abs([lindex $gains $i])}]
            set outer [expr {abs([lindex $gains $j])}]
            if {$outer < $threshold} {
                set fraction [expr {log($inner / $threshold) / log($inner / max($outer, 1e-30))}]
                set found [expr {[lindex $levels $i] + $fraction * ([lindex $levels $j] - [lindex $levels $i])}]
                break
            }
        }
        if {$found eq ""} {
            error "gain stays above $threshold at the end of the sweep"
        }
        lappend edges $found
    }
    return $edges
}

# smallest ratio of each value to the one before it
proc model::step_min {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values, at least 2 needed"
    }
    set smallest ""
    set previous ""
    foreach value $values {
        if {![string is double -strict $value] || !($value > 0)} {
            error "not a positive number: $value"
        }
        if {$previous ne ""} {
            set ratio [expr {double($value) / $previous}]
            if {$smallest eq "" || $ratio < $smallest} {
                set smallest $ratio
            }
        }
        set previous $value
    }
    return $smallest
}
