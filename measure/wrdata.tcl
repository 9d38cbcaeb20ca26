namespace eval wrdata {}

# returns {xs ys} from the first x y pair of an ngspice wrdata file
proc wrdata::read {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set xs {}
    set ys {}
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
        lappend ys [lindex $fields 1]
    }
    if {[llength $xs] == 0} {
        error "$path: no data"
    }
    return [list $xs $ys]
}
