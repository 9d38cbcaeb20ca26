set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here settle.tcl]
source [file join $here startup.tcl]

if {$argc != 4} {
    puts stderr "usage: startup_post.tcl FILE T_ENABLE T_FINAL MINIMUM"
    exit 2
}
lassign $argv path t_enable t_final minimum
if {[catch {
    lassign [wrdata::columns $path] times columns
    set result [startup::time $times $columns $t_enable $t_final 0.1 $minimum]
} message]} {
    puts stderr "startup_post: $message"
    exit 1
}
puts [format "time_us = %.6g" [expr {1e6 * $result}]]
