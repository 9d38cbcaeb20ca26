set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here settle.tcl]
source [file join $here startup.tcl]

wrdata::post {FILE T_ENABLE T_FINAL MINIMUM} {
    lassign $argv path t_enable t_final minimum
    lassign [wrdata::columns $path] times columns
    list time_us [expr {1e6 * [startup::time $times $columns $t_enable $t_final 0.1 $minimum]}]
}
