set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here settle.tcl]

wrdata::post {FILE T_ENABLE T_FINAL BAND} {
    lassign $argv path t_enable t_final band
    lassign [wrdata::read $path] times values
    list settle_ms [expr {1e3 * [settle::time $times $values $t_enable $t_final $band]}]
}
