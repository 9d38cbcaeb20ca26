set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build seq]
}
file mkdir $work

# compiles one bench, returns its image
proc compile {name sources args} {
    global work
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -Wall {*}$args -o $image {*}$sources 2>@1} output]} {
        puts $output
        error "$name: iverilog failed"
    }
    if {$output ne ""} {
        puts $output
    }
    return $image
}

# compiles and runs one bench, echoes its output, returns its figure or an error
proc bench {name figure sources args} {
    set image [compile $name $sources]
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        puts $output
        error "$name: vvp failed"
    }
    puts $output
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        error "$name: no $figure line"
    }
    return $value
}

# the model must run at a step of 2 us and stop at 3 us, longer than its built-in tau_l of 2.6 us
proc step_refused {} {
    set sources {model/lufba_amp.sv benches/seq/lufba_amp_step_tb.sv}
    set image [compile lufba_amp_step_ok $sources -Plufba_amp_step_tb.STEP=2e-6]
    if {[catch {exec vvp -n $image 2>@1} output] || ![regexp -line {^vout = } $output]} {
        puts $output
        puts "lufba_amp_step_tb: a 2 us step was not accepted"
        return 0
    }
    set image [compile lufba_amp_step_long $sources -Plufba_amp_step_tb.STEP=3e-6]

    # the refusal is a fatal line, which sign-off takes for a failed run, so it is echoed only on a miss
    set failed [catch {exec vvp -n $image 2>@1} output]
    if {!$failed || ![string match "*longer than the output time constant*" $output] || [regexp -line {^vout = } $output]} {
        puts $output
        puts "lufba_amp_step_tb: a 3 us step was not refused"
        return 0
    }
    puts "lufba_amp_step_tb: a 2 us step runs, a 3 us step is refused"
    return 1
}

set status 0
set flags {}
if {[step_refused]} {
    lappend flags +step_refused
}
foreach {name figure sources} {
    lufba_seq_reset_tb unknowns {rtl/lufba_seq.sv benches/seq/lufba_seq_reset_tb.sv}
    lufba_seq_tb failures {rtl/lufba_seq.sv model/lufba_amp.sv benches/seq/lufba_seq_tb.sv}
} {
    if {[catch {bench $name $figure $sources {*}$flags} message]} {
        puts stderr $message
        set status 1
    }
}
exit $status
