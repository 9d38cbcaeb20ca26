namespace eval netlist {}

# every line of a netlist as lower-case fields, continuation lines joined, comment lines and inline
# comments after a semicolon dropped
proc netlist::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        lappend result [regexp -all -inline {\S+} [string tolower $line]]
    }
    return $result
}
