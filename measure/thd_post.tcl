set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here thd.tcl]

if {$argc != 3} {
    puts stderr "usage: thd_post.tcl FILE F0 CYCLES"
    exit 2
}
lassign $argv path f0 cycles
if {[catch {
    lassign [wrdata::read $path] times values
    set result [thd::percent $times $values $f0 $cycles 9]
} message]} {
    puts stderr "thd_post: $message"
    exit 1
}
puts [format "thd_pct = %.6g" $result]
