set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build seq]
}
file mkdir $work

# compiles and runs one bench, echoes its output, returns its figure or an error
proc bench {name figure sources} {
    global work
    set image [file join $work $name.vvp]

    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} output]} {
        puts $output
        error "$name: iverilog failed"
    }
    if {$output ne ""} {
        puts $output
    }

    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        error "$name: vvp failed"
    }
    puts $output

    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        error "$name: no $figure line"
    }
    return $value
}

set status 0
foreach {name figure sources} {
    lufba_seq_reset_tb unknowns {rtl/lufba_seq.sv benches/seq/lufba_seq_reset_tb.sv}
    lufba_seq_tb failures {rtl/lufba_seq.sv model/lufba_amp.sv benches/seq/lufba_seq_tb.sv}
} {
    if {[catch {bench $name $figure $sources} message]} {
        puts stderr $message
        set status 1
    }
}
exit $status
