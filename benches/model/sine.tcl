namespace eval sine {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# name = value pairs of a parameter file
proc sine::parameters {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

# output time constant of the model, from its own equations
proc sine::tau_l {values} {
    foreach name {c1 c2 c_in c_out c_load gm} {
        if {![dict exists $values $name]} {
            error "parameters have no $name"
        }
        set $name [dict get $values $name]
    }
    set beta [expr {$c2 / ($c1 + $c2 + $c_in)}]
    return [expr {($c_load + $c_out + $c2 * ($c1 + $c_in) / ($c1 + $c2 + $c_in)) / ($gm * $beta)}]
}

# largest step of the 1, 2, 5 series that gives at least points steps a period and is at most limit
proc sine::step {frequency points limit} {
    set limit [expr {min($limit, 1.0 / $frequency / $points)}]
    set decade [expr {10.0 ** floor(log10($limit))}]
    foreach factor {5 2 1} {
        if {$factor * $decade <= $limit * (1 + 1e-9)} {
            return [format %.0e [expr {$factor * $decade}]]
        }
    }
}

# runs the model on jobs of {code frequency amplitude cycles recorded record}, grouped by step,
# and returns for each record its last recorded cycles as {times values}
proc sine::run {params jobs points vref offset folder} {
    variable root
    file mkdir $folder

    # the model refuses a step longer than its output time constant
    set tau_l [sine::tau_l [sine::parameters $params]]
    set groups {}
    foreach job $jobs {
        dict lappend groups [sine::step [lindex $job 1] $points $tau_l] $job
    }
    set records {}
    dict for {step group} $groups {
        set image [file join $folder sine_$step.vvp]
        set sources [list [file join $root model lufba_amp.sv] [file join $root benches model lufba_amp_sine.sv]]
        if {[catch {exec iverilog -g2012 -Wall -Plufba_amp_sine.STEP=$step -o $image {*}$sources 2>@1} output]
                || $output ne ""} {
            error "iverilog at step $step: $output"
        }
        set list [file join $folder jobs_$step.txt]
        set channel [open $list w]
        foreach job $group {
            file delete [lindex $job end]
            puts $channel [join $job " "]
        }
        close $channel

        # Icarus does not bind an enclosing parameter to the model's string parameter, so the file goes in by plusarg
        if {[catch {exec vvp -n $image +lufba_params=$params +jobs=$list +vref=$vref +offset=$offset 2>@1} output]} {
            error "vvp at step $step: $output"
        }
        foreach job $group {
            lassign $job code frequency amplitude cycles recorded record
            lassign [wrdata::read $record] times values
            dict set records $record [list $times $values]
        }
    }
    return $records
}

# high-pass and low-pass corners and peak gain of the model at each code, from the amplitude of a 1 mV
# sine, on the ac bench's grid around both corners and the peak, and at four points a decade between;
# density is the grid's points a decade around the high-pass corner
proc sine::corners {params codes vref offset folder {density 20}} {
    set values [sine::parameters $params]
    set pi [expr {acos(-1.0)}]
    set amplitude 1e-3

    # sweep ranges from the model's own equations
    set low_pass [expr {1.0 / (2 * $pi * [sine::tau_l $values])}]
    set c2 [dict get $values c2]
    set jobs {}
    foreach code $codes {
        set high_pass [expr {[dict get $values conductance$code] / (2 * $pi * $c2)}]
        set points {}
        set n [expr {int(ceil($density * log10($high_pass / 3)))}]
        for {} {$n <= int(floor($density * log10($high_pass * 3)))} {incr n} {
            lappend points [expr {20.0 * $n / $density}]
        }
        set peak [expr {sqrt($high_pass * $low_pass)}]
        foreach {centre width} [list $peak 1.5 $low_pass 3] {
            for {set n [expr {int(floor(20 * log10($centre / $width)))}]} {$n <= int(ceil(20 * log10($centre * $width)))} {incr n} {
                lappend points $n
            }
        }
        for {set n [expr {5 * int(ceil(4 * log10($high_pass * 3)))}]} {$n < 20 * log10($low_pass / 3)} {incr n 5} {
            lappend points $n
        }
        # the transient of the high-pass state has gone within 5 tau_h, so low tones need few cycles
        foreach n [lsort -real -unique $points] {
            set frequency [expr {10.0 ** ($n / 20.0)}]
            set cycles [expr {min(6, max(2, 1 + int(ceil(5 * $frequency / (2 * $pi * $high_pass)))))}]
            set recorded [expr {$cycles == 6 ? 3 : 1}]
            lappend jobs [list $code $frequency $amplitude $cycles $recorded [file join $folder code${code}_[format %.2f $n].txt]]
        }
    }

    set records [sine::run $params $jobs 100 $vref $offset $folder]
    set results {}
    foreach code $codes {
        set freqs {}
        set mags {}
        foreach job $jobs {
            lassign $job job_code frequency - - recorded record
            if {$job_code != $code} {
                continue
            }
            lassign [dict get $records $record] times values
            lappend freqs $frequency
            lappend mags [expr {[lindex [thd::harmonics $times $values $frequency $recorded 1] 0] / $amplitude}]
        }
        dict set results $code [dict merge [bandpass::corners $freqs $mags] [dict create freqs $freqs mags $mags]]
    }
    return $results
}

# total harmonic distortion of the model at one frequency and code for each amplitude, harmonics 2 to 9
# over the last 4 of the cycles; the fine step keeps the output pole from ringing where the output clips
proc sine::thd {params code frequency amplitudes cycles vref offset folder} {
    set jobs {}
    set index 0
    foreach amplitude $amplitudes {
        lappend jobs [list $code $frequency $amplitude $cycles 4 [file join $folder thd_$index.txt]]
        incr index
    }
    set records [sine::run $params $jobs 10000 $vref $offset $folder]
    set results {}
    foreach job $jobs {
        lassign $job - - amplitude - recorded record
        lassign [dict get $records $record] times values
        lappend results [thd::percent $times $values $frequency $recorded 9]
    }
    return $results
}
