# writes bandpass.txt, thd.txt, settle_above.txt, settle_below.txt and the startup_*.txt cases here, in ngspice wrdata columns
set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

proc write {path rows} {
    set channel [open $path w]
    foreach row $rows {
        set line ""
        foreach {x y} $row {
            append line [format " %.8e  %.8e " $x $y]
        }
        puts $channel [string trimright $line]
    }
    close $channel
    puts "generated [file tail $path]"
}

# one-zero one-pole band-pass, 20 dB, corners at 0.5 Hz and 20 kHz, magnitude and phase
set rows {}
for {set n -40} {$n <= 120} {incr n} {
    set f [expr {10.0 ** ($n / 20.0)}]
    set high [expr {$f / 0.5}]
    set low [expr {$f / 20e3}]
    set magnitude [expr {10.0 * $high / hypot(1.0, $high) / hypot(1.0, $low)}]
    set phase [expr {$pi / 2 - atan($high) - atan($low)}]
    lappend rows [list $f $magnitude $f $phase]
}
write [file join $here bandpass.txt] $rows

# 10 Hz sine with 1% second and 0.5% third harmonic on uneven steps, a 5% fifth in the first two cycles
set rows {}
set t 0.0
set n 0
while 1 {
    set phase [expr {2 * $pi * 10.0 * $t}]
    set value [expr {0.9 + 0.03 * (sin($phase + 0.3) + 0.01 * sin(2 * $phase + 1.1) + 0.005 * sin(3 * $phase - 0.7))}]
    if {$t < 0.2} {
        set value [expr {$value + 0.0015 * sin(5 * $phase)}]
    }
    lappend rows [list $t $value]
    if {$t >= 0.6} {
        break
    }
    set t [expr {min(0.6, $t + 0.1 / 128 * (1.0 + 0.4 * sin($n)))}]
    incr n
}
write [file join $here thd.txt] $rows

# exponential settles after enable at 1 ms, with a step after 200 ms that the final level must ignore
foreach {name amplitude tau} {settle_above 0.3 0.5e-3 settle_below -0.15 0.8e-3} {
    set rows {}
    set t 0.0
    while {$t <= 0.25 + 1e-12} {
        set value [expr {$t <= 1e-3 ? 0.9 + $amplitude : 0.9 + $amplitude * exp(-($t - 1e-3) / $tau)}]
        if {$t > 0.21} {
            set value [expr {$value + 0.5}]
        }
        lappend rows [list $t $value]
        set t [expr {$t + ($t < 5e-3 ? 20e-6 : 2e-3)}]
    }
    write [file join $here $name.txt] $rows
}

# bias branches rising after enable at 100 us: 250 nA with 20 us and 20 nA with 50 us, in both orders,
# and one branch that never starts
foreach {name branches} {
    startup_ab {{250e-9 20e-6} {20e-9 50e-6}}
    startup_ba {{20e-9 50e-6} {250e-9 20e-6}}
    startup_dead {{250e-9 20e-6} {1e-12 0}}
} {
    set rows {}
    for {set n 0} {$n <= 1000} {incr n} {
        set t [expr {$n * 1e-6}]
        set row {}
        foreach branch $branches {
            lassign $branch final tau
            if {$t <= 100e-6 || $tau == 0} {
                set value [expr {$tau == 0 ? $final : 0.0}]
            } else {
                set value [expr {$final * (1.0 - exp(-($t - 100e-6) / $tau))}]
            }
            lappend row $t $value
        }
        lappend rows $row
    }
    write [file join $here $name.txt] $rows
}
