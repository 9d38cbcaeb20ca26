namespace eval wrdata {}

# returns {xs ys} from the first x y pair of an ngspice wrdata file
proc wrdata::read {path} {
    lassign [wrdata::columns $path] xs columns
    return [list $xs [lindex $columns 0]]
}

# returns {xs {ys ...}} with one list of values for each x y pair of the file
proc wrdata::columns {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set xs {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: not a number: $field"
            }
        }

        # complex vectors and wr_singlescale give odd widths, which cannot be paired
        set count [llength $fields]
        if {$width == 0} {
            if {$count % 2 != 0} {
                error "$path line $number: $count columns, expected x y pairs"
            }
            set width $count
        } elseif {$count != $width} {
            error "$path line $number: $count columns, expected $width"
        }
        for {set i 2} {$i < $count} {incr i 2} {
            if {[lindex $fields $i] != [lindex $fields 0]} {
                error "$path line $number: column [expr {$i + 1}] does not repeat the sweep"
            }
        }
        lappend xs [lindex $fields 0]
        for {set i 1} {$i < $count} {incr i 2} {
            lappend column([expr {$i / 2}]) [lindex $fields $i]
        }
    }
    if {[llength $xs] == 0} {
        error "$path: no data"
    }
    set columns {}
    for {set i 0} {$i < $width / 2} {incr i} {
        lappend columns $column($i)
    }
    return [list $xs $columns]
}

# a record for a measurement: equal lengths, numbers, and a sweep that never goes back
proc wrdata::check {times values} {
    set count [llength $times]
    if {[llength $values] != $count} {
        error "[llength $values] values for $count times"
    }
    if {$count < 2} {
        error "record of $count points"
    }
    set previous -Inf
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "not a number: $t $v"
        }
        if {$t < $previous} {
            error "time goes back at $t s"
        }
        set previous $t
    }
}

# entry of a bench's post script: checks the argument count against usage, runs body at global level,
# and prints the name value pairs that body returns; prints nothing to stdout on an error
proc wrdata::post {usage body} {
    set script [file tail [info script]]
    if {$::argc != [llength $usage]} {
        puts stderr "usage: $script $usage"
        exit 2
    }
    if {[catch {uplevel #0 $body} figures]} {
        puts stderr "[file rootname $script]: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
