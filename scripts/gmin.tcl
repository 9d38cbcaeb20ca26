# runs the ac and settle benches at tt with gmin 1e-15 and 1e-16 and prints how far the code 0 corner and the
# settle time move; the configuration for the lower gmin is written to build/gmin from signoff/lufba.toml
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set channel [open signoff/lufba.toml]
set config [read $channel]
close $channel
if {![regsub {options = "gmin=1e-15"} $config {options = "gmin=1e-16"} lowered]} {
    puts stderr "gmin: no gmin=1e-15 in signoff/lufba.toml"
    exit 1
}
file mkdir build/gmin
set channel [open build/gmin/lufba_gmin.toml w]
puts -nonewline $channel $lowered
close $channel

proc figures {config bench} {
    set output [exec signoff sim $config $bench --corner tt 2>@1]
    set result {}
    foreach {all name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $output] {
        dict set result $name $value
    }
    return $result
}

set failed 0
foreach {bench figure} {ac fhp_hz settle settle_ms} {
    set nominal [dict get [figures signoff/lufba.toml $bench] $figure]
    set lowered [dict get [figures build/gmin/lufba_gmin.toml $bench] $figure]
    set change [expr {100.0 * ($lowered - $nominal) / $nominal}]
    puts [format "%s.%s: gmin 1e-15 %.5g, gmin 1e-16 %.5g, change %.2f%%" $bench $figure $nominal $lowered $change]
    if {abs($change) >= 2.0} {
        set failed 1
    }
}
exit $failed
