source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval junction {}

# subcircuits of a netlist as a dict of name to {ports lines}, continuation lines joined, comments dropped
proc junction::circuits {text} {
    set circuits {}
    set name ""
    foreach fields [netlist::lines $text] {
        if {[lindex $fields 0] eq ".subckt"} {
            if {$name ne ""} {
                error "subcircuit $name has no .ends"
            }
            set name [lindex $fields 1]
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] < 0} {
                    lappend ports $field
                }
            }
            set body {}
        } elseif {[lindex $fields 0] eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            dict set circuits $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $fields
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $circuits
}

# every kit transistor below an instance, as {device drain source}: device is ngspice's full name, nets are
# full paths; a net that is a port of the instance keeps the name it has outside
proc junction::transistors {circuits cell path connections} {
    if {![dict exists $circuits $cell]} {
        error "no subcircuit $cell"
    }
    lassign [dict get $circuits $cell] ports body
    if {[llength $ports] != [llength $connections]} {
        error "$path: $cell has [llength $ports] ports, [llength $connections] given"
    }
    set map [dict create 0 0]
    foreach port $ports net $connections {
        dict set map $port $net
    }
    set result {}
    foreach fields $body {
        set instance [lindex $fields 0]
        if {[string index $instance 0] ne "x"} {
            continue
        }
        set nets {}
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} {
                break
            }
            lappend nets $field
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set full {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend full [dict get $map $net]
            } else {
                lappend full $path.$net
            }
        }
        if {[dict exists $circuits $model]} {
            lappend result {*}[junction::transistors $circuits $model $path.$instance $full]
        } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            if {[llength $full] != 4} {
                error "$path.$instance: $model with [llength $full] terminals"
            }
            lassign $full drain gate source
            lappend result [list m.$path.$instance.m$model $drain $source]
        }
    }
    return $result
}

# the nets joined to a start net through transistor channels, up to the stop nets, and the junctions on them
# as a list of @device[ibd] and @device[ibs] names
proc junction::network {transistors start stops} {
    set nets [list $start]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach transistor $transistors {
            lassign $transistor device drain source
            foreach {here there} [list $drain $source $source $drain] {
                if {$here eq $net && $there ni $nets && $there ni $stops} {
                    lappend nets $there
                    lappend queue $there
                }
            }
        }
    }
    set junctions {}
    foreach transistor $transistors {
        lassign $transistor device drain source
        if {$drain in $nets} {
            lappend junctions "@$device\[ibd\]"
        }
        if {$source in $nets} {
            lappend junctions "@$device\[ibs\]"
        }
    }
    return [list $nets $junctions]
}

# control lines that sum the magnitudes of the junction currents into a vector
proc junction::sum {vector junctions} {
    if {[llength $junctions] == 0} {
        error "no junction on the network of $vector"
    }
    set lines "let $vector = 0\n"
    foreach name $junctions {
        append lines "let $vector = $vector + abs($name)\n"
    }
    return $lines
}
