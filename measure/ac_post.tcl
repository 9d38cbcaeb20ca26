set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here bandpass.tcl]

if {$argc != 1} {
    puts stderr "usage: ac_post.tcl FILE"
    exit 2
}
if {[catch {
    lassign [wrdata::read [lindex $argv 0]] freqs mags
    set result [bandpass::corners $freqs $mags]
} message]} {
    puts stderr "ac_post: $message"
    exit 1
}
foreach name {gain_db fhp_hz flp_hz} {
    puts [format "%s = %.6g" $name [dict get $result $name]]
}
