set here [file dirname [file normalize [info script]]]
source [file join $here .. measure wrdata.tcl]
source [file join $here .. measure bandpass.tcl]

lassign $argv runs records out
if {$out eq ""} {
    puts stderr "usage: tclsh scripts/plots.tcl RUNS RECORDS OUT"
    exit 2
}
file mkdir $out
set data [file join $runs data]
file mkdir $data

proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# one run folder of a bench, by corner and the values of its row
proc run_file {runs run bench where name} {
    set path [file join $runs $run spec $bench $where $name]
    if {![file isfile $path]} {
        error "missing run output: $path"
    }
    return $path
}

# a model record: the header's corner names, then the first COUNT rows of numbers
proc read_record {path count} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set header {}
    set rows {}
    foreach line $lines {
        if {$header eq {} && [regexp {^(code|amplitude)} $line]} {
            regsub -all {\([^)]*\)} $line {} line
            set header [regexp -all -inline {\S+} $line]
            continue
        }
        if {$header ne {} && [llength $rows] < $count} {
            set fields [regexp -all -inline {\S+} $line]
            foreach field $fields {
                if {![string is double -strict $field]} {
                    error "$path: not a number in '$line'"
                }
            }
            lappend rows $fields
        }
    }
    if {[llength $rows] != $count} {
        error "$path: [llength $rows] rows of numbers, expected $count"
    }
    return [list $header {*}$rows]
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@stderr" w]
    puts $channel $script
    close $channel
}

set style {
set terminal pngcairo size 720,440 font "DejaVu Sans,10"
set grid
set key top left
}

# frequency response at codes 0, 8 and 15
foreach code {0 8 15} {
    lassign [wrdata::read [run_file $runs ac_codes_tt ac tt_code_$code.0 ac.txt]] freqs mags
    set rows {}
    foreach f $freqs m $mags {
        lappend rows [list $f [expr {20.0 * log10($m)}]]
    }
    write_table [file join $data response_code$code.txt] $rows
}
gnuplot "$style
set output '[file join $out response.png]'
set title 'Frequency response at tt (signoff sim ac, extracted core)'
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set yrange \[-10:25\]
set key bottom center
plot '[file join $data response_code0.txt]' with lines lw 2 title 'code 0', \\
     '[file join $data response_code8.txt]' with lines lw 2 title 'code 8', \\
     '[file join $data response_code15.txt]' with lines lw 2 title 'code 15'"

# high-pass corner against code, transistors and model
set colours {tt #9400d3 ss_cold #009e73 fs_hot #56b4e9}
set curves {}
foreach corner {tt ss_cold fs_hot} {
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set result [bandpass::corners {*}[wrdata::read [run_file $runs ac_codes_$corner ac ${corner}_code_$code.0 ac.txt]]]
        lappend rows [list $code [dict get $result fhp_hz]]
    }
    write_table [file join $data fhp_$corner.txt] $rows
    lappend curves "'[file join $data fhp_$corner.txt]' with linespoints lw 2 pt 7 lc rgb '[dict get $colours $corner]' title '$corner, transistors' noenhanced"
}
set model_codes [read_record [file join $records model_codes.txt] 16]
set header [lindex $model_codes 0]
foreach corner {tt ss_cold fs_hot} {
    set column [lsearch -exact $header "$corner"]
    if {$column < 0} {
        error "no $corner column in the model's code record"
    }
    set rows {}
    foreach row [lrange $model_codes 1 end] {
        lappend rows [list [lindex $row 0] [lindex $row $column]]
    }
    set path [file join $data fhp_${corner}_model.txt]
    write_table $path $rows
    lappend curves "'$path' with lines dt 2 lw 2 lc rgb '[dict get $colours $corner]' title '$corner, model' noenhanced"
}
gnuplot "$style
set output '[file join $out fhp_code.png]'
set title 'High-pass corner against code (signoff sim ac, extracted core, and make model-codes)'
set logscale y
set xlabel 'code'
set ylabel 'high-pass corner (Hz)'
set xrange \[0:15\]
set xtics 1
plot [join $curves {, }]"

# thd against amplitude at 10 Hz, model and transistors
set thd_rows {}
set channel [open [file join $runs thd_tt spec values.csv] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^thd,tt code=0 vpk=([0-9.eE+-]+),([0-9.eE+-]+),} $line -> vpk value]} {
        lappend thd_rows [list [expr {$vpk * 1000}] $value]
    }
}
close $channel
if {[llength $thd_rows] == 0} {
    error "no thd rows in [file join $runs thd_tt spec values.csv]"
}
write_table [file join $data thd_tt.txt] [lsort -real -index 0 $thd_rows]
set thd_model [file join $data thd_model.txt]
set rows {}
foreach row [lrange [read_record [file join $records model_thd.txt] 10] 1 end] {
    lappend rows [lrange $row 0 1]
}
write_table $thd_model $rows
gnuplot "$style
set output '[file join $out thd.png]'
set title 'THD at 10 Hz, code 0, tt (make model-thd and signoff sim thd)'
set xlabel 'input amplitude (mV peak)'
set ylabel 'THD (%)'
set logscale y
set xrange \[0:105\]
plot '$thd_model' with linespoints lw 2 pt 6 title 'model', \\
     '[file join $data thd_tt.txt]' with points pt 7 ps 1.5 title 'transistors, extracted core'"

# input noise density
lassign [wrdata::read [run_file $runs noise_tt noise tt_code_0 noise.txt]] freqs densities
set rows {}
foreach f $freqs density $densities {
    lappend rows [list $f [expr {$density * 1e9}]]
}
write_table [file join $data noise.txt] $rows
gnuplot "$style
set output '[file join $out noise.png]'
set title 'Input-referred noise density, code 0, tt (signoff sim noise, .noise, extracted core)'
set logscale xy
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'noise (nV/sqrt(Hz))'
unset key
plot '[file join $data noise.txt]' with lines lw 2"

# output after enable with the 300 mV electrode offset
lassign [wrdata::read [run_file $runs settle_tt settle tt_code_0_offset_0.3 settle.txt]] times volts
set rows {}
foreach t $times v $volts {
    if {$t <= 6e-3} {
        lappend rows [list [expr {$t * 1e3}] [expr {$v * 1e3}]]
    }
}
set final {}
foreach t $times v $volts {
    if {$t >= 0.201} {
        set final [expr {$v * 1e3}]
        break
    }
}
if {$final eq {}} {
    error "settle run ends before 201 ms"
}
write_table [file join $data settle.txt] $rows
gnuplot "$style
set output '[file join $out enable.png]'
set title 'Output after enable at 1 ms, 300 mV offset, code 0, tt (signoff sim settle, extracted core)'
set xlabel 'time (ms)'
set ylabel 'vout (mV)'
set key bottom right
plot '[file join $data settle.txt]' with lines lw 2 title 'vout', \\
     [expr {$final + 20}] with lines dt 2 lc rgb 'gray40' title 'level at 201 ms, +/-20 mV', \\
     [expr {$final - 20}] with lines dt 2 lc rgb 'gray40' notitle"
