set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here thd.tcl]

wrdata::post {FILE F0 CYCLES} {
    lassign $argv path f0 cycles
    lassign [wrdata::read $path] times values
    list thd_pct [thd::percent $times $values $f0 $cycles 9]
}
