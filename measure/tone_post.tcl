set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here thd.tcl]

wrdata::post {FILE F0 CYCLES INPUT_AMPLITUDE} {
    lassign $argv path f0 cycles input
    if {![string is double -strict $input] || !($input > 0)} {
        error "bad input amplitude: $input"
    }
    lassign [wrdata::read $path] times values
    set output [lindex [thd::harmonics $times $values $f0 $cycles 1] 0]
    if {!($output > 0)} {
        error "no tone at $f0 Hz"
    }
    list gain_db [expr {20.0 * log10($output / $input)}]
}
