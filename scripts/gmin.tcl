# the configuration with the lower gmin is a copy of signoff/lufba.toml in build/gmin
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

proc figure {config bench selector name} {
    # a missed row makes the exit status non-zero, so the figure line decides
    catch {exec signoff sim $config $bench --corner tt --samples 0 2>@1} output
    foreach line [split $output \n] {
        if {[regexp "^$bench tt $selector:" $line]
            && [regexp "\\m$name=(\[-+0-9.eE\]+)" $line -> value]} {
            return $value
        }
    }
    error "gmin: no $name in the $bench run of $config:\n$output"
}

set failed 0
foreach {bench selector name} {ac {code=0(\.0)?} fhp_hz settle {code=0(\.0)? offset=0\.3} settle_ms} {
    set nominal [figure signoff/lufba.toml $bench $selector $name]
    set lowered [figure build/gmin/lufba_gmin.toml $bench $selector $name]
    if {$nominal == 0 && $lowered == 0} {
        set change 0.0
    } elseif {$nominal == 0} {
        set change Inf
    } else {
        set change [expr {100.0 * ($lowered - $nominal) / $nominal}]
    }
    puts [format "%s.%s at tt, code 0%s: gmin 1e-15 S gives %.5g, 1e-16 S gives %.5g, a change of %s%%" \
        $bench $name [expr {$bench eq "settle" ? ", offset 0.3 V" : ""}] $nominal $lowered [format %.2f $change]]
    if {!(abs($change) < 2.0)} {
        set failed 1
    }
}
exit $failed
