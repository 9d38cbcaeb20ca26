set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here settle.tcl]

if {$argc != 4} {
    puts stderr "usage: settle_post.tcl FILE T_ENABLE T_FINAL BAND"
    exit 2
}
lassign $argv path t_enable t_final band
if {[catch {
    lassign [wrdata::read $path] times values
    set result [settle::time $times $values $t_enable $t_final $band]
} message]} {
    puts stderr "settle_post: $message"
    exit 1
}
puts [format "settle_ms = %.6g" [expr {1e3 * $result}]]
