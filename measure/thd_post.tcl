set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here thd.tcl]

# a mean that moves by a quarter percent of the tone over the measured cycles adds about 0.01% to the second
# harmonic, so such a run has not settled
wrdata::post {FILE F0 CYCLES} {
    lassign $argv path f0 cycles
    lassign [wrdata::read $path] times values
    set fundamental [lindex [thd::harmonics $times $values $f0 $cycles 1] 0]
    set drift [thd::drift $times $values $f0 $cycles]
    if {abs($drift) > 0.0025 * $fundamental} {
        error "output mean moves by [format %.3g [expr {$drift * 1e3}]] mV over the measured cycles, not settled"
    }
    list thd_pct [thd::percent $times $values $f0 $cycles 9] drift_mv [expr {$drift * 1e3}]
}
