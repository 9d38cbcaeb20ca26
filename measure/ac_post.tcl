set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here bandpass.tcl]

wrdata::post {FILE} {
    lassign [wrdata::read [lindex $argv 0]] freqs mags
    set result [bandpass::corners $freqs $mags]
    list gain_db [dict get $result gain_db] fhp_hz [dict get $result fhp_hz] flp_hz [dict get $result flp_hz]
}
