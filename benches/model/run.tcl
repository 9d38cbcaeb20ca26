set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach name {text wrdata bandpass thd model} {
    source [file join $root measure $name.tcl]
}
source [file join $root benches model sine.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set mim sky130_fd_pr__cap_mim_m3_1
set pi [expr {acos(-1.0)}]

# writes a deck with the header and netlist after its title line, runs it, returns its log
proc spice {name text} {
    global work env
    set lines [split $text \n]
    set deck [lindex $lines 0]\n
    append deck ".include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
    append deck [join [lrange $lines 1 end] \n]
    text::save [file join $work $name.sp] $deck
    set log [file join $work $name.log]

    # notes on stderr would break the echoed lines, so each stream has its own file
    if {[catch {exec sh -c "cd '$work' && ngspice -b '$name.sp' > '$name.log' 2> '$name.err'"} message]} {
        error "$name: ngspice failed, see $log and $name.err"
    }
    set text [text::load $log]
    foreach line [split $text\n[text::load [file join $work $name.err]] \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp -nocase {simulation\(s\) aborted} $line]} {
            error "$name: $line"
        }
    }
    return $text
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

set figures {}
proc report {name value} {
    global figures
    lappend figures $name $value
}

# model less circuit in dB over the band, the mean and the largest either way, at the model's frequencies
# there; the circuit's grid holds each of them
proc passband {model_freqs model_mags freqs mags low high} {
    set differences {}
    foreach f $model_freqs m $model_mags {
        if {$f < $low || $f > $high} {
            continue
        }
        set found ""
        foreach g $freqs n $mags {
            if {abs($g / $f - 1) < 1e-6} {
                set found $n
                break
            }
        }
        if {$found eq ""} {
            error "no circuit point at $f Hz"
        }
        lappend differences [expr {20 * log10($m / abs($found))}]
    }
    if {[llength $differences] < 6} {
        error "[llength $differences] points in the passband, at least 6 needed"
    }
    set sum 0.0
    set largest 0.0
    foreach difference $differences {
        set sum [expr {$sum + $difference}]
        set largest [expr {max($largest, abs($difference))}]
    }
    return [list [expr {$sum / [llength $differences]}] $largest]
}

proc run {} {
    global root work vdd mim pi env

    # capacitors of the extracted core, one simulated unit for each mim size
    set core [model::flatten [text::load $env(SIGNOFF_NETLIST)] lufba_core]
    lassign [model::capacitance $core xn vin $mim] c1_sizes c1_wire
    lassign [model::capacitance $core xn {vout amp} $mim] c2_sizes c2_wire
    set others [model::others $core xn {vin vout amp}]
    lassign [model::capacitance $core xn $others $mim] xn_sizes xn_wire
    if {[llength $c1_sizes] == 0 || [llength $c2_sizes] == 0 || [llength $xn_sizes] != 0} {
        error "[llength $c1_sizes] mim units in C1, [llength $c2_sizes] in C2, [llength $xn_sizes] from xn elsewhere"
    }
    set sizes [lsort -unique [concat $c1_sizes $c2_sizes]]
    set deck "sky130_fd_pr__cap_mim_m3_1 capacitance of each unit size at 1 kHz\n"
    set control ".control\nset num_threads=1\nac lin 1 1k 1k\n"
    set index 0
    foreach size $sizes {
        lassign $size w l
        append deck "Vunit$index top$index 0 dc 0 ac 1\nXunit$index top$index 0 $mim w=$w l=$l\n"
        append control "let unit$index = abs(imag(i(Vunit$index))) / (2 * pi * 1k)\necho \"unit$index = \$&unit$index\"\n"
        incr index
    }
    set log [spice caps "$deck$control.endc\n.end\n"]
    set unit {}
    set index 0
    foreach size $sizes {
        dict set unit $size [figure $log unit$index]
        incr index
    }
    set c1 $c1_wire
    foreach size $c1_sizes {
        set c1 [expr {$c1 + [dict get $unit $size]}]
    }
    set c2 $c2_wire
    foreach size $c2_sizes {
        set c2 [expr {$c2 + [dict get $unit $size]}]
    }

    # pseudo-resistor against code, fed by the dac
    set log [spice pr [text::load [file join $root benches model pr.sp]]]
    set conductances {}
    set ratios {}
    for {set code 0} {$code < 16} {incr code} {
        set conductance [figure $log conductance$code]
        lappend conductances $conductance
        lappend ratios [expr {([figure $log high$code] + [figure $log low$code]) / 2.0 / $conductance}]
    }

    # ota with its load, and its output range
    set log [spice ota [text::load [file join $root benches model ota.sp]]]
    set gm [figure $log gm]
    set gain [figure $log gain]
    set ugf [figure $log ugf_hz]
    set c_ota [figure $log c_in]
    set log [spice range [text::load [file join $root benches model range.sp]]]
    set levels {}
    set gains {}
    foreach {- level value} [regexp -all -line -inline {^range (\S+) (\S+)$} $log] {
        lappend levels $level
        lappend gains $value
    }

    # the output clips where the ota's gain falls below 40 dB, a loop gain near 9 at the feedback factor of about 1/11
    lassign [model::range $levels $gains 100] vout_min vout_max

    # the whole amplifier as the ac bench runs it, at code 8
    set ac [text::load [file join $root benches ac.sp]]
    set fixture [text::load [file join $root benches fixture.spice]]
    set top [text::load [file join $root spice lufba.spice]]
    set top [regsub -all -line {^\.include spice/lufba_core\.spice$} $top ""]
    set fixture [regsub -line {^\.include spice/lufba\.spice$} $fixture [string map {\\ \\\\ & \\&} $top]]
    if {![regsub -line {^\.include benches/fixture\.spice$} $ac [string map {\\ \\\\ & \\&} $fixture] ac]} {
        error "benches/ac.sp does not include the fixture"
    }
    if {![regsub -line {^(\.param .*\m)code=\S+} $ac {\1code=8} ac]} {
        error "benches/ac.sp sets no code"
    }
    if {![regexp -line {^Cload\s+\S+\s+\S+\s+(\S+)} $ac -> load]} {
        error "benches/ac.sp has no load"
    }
    set c_load [model::number $load]
    spice ac $ac
    lassign [wrdata::read [file join $work ac.txt]] freqs mags
    set circuit [bandpass::corners $freqs $mags]

    # parameter file
    set c_in [expr {$xn_wire + $c_ota}]
    set c_out [expr {$gm / (2 * $pi * $ugf) - $c_load}]
    set parameters [list c1 $c1 c2 $c2 c_in $c_in c_out $c_out c_load $c_load gm $gm vout_min $vout_min vout_max $vout_max]
    for {set code 0} {$code < 16} {incr code} {
        lappend parameters conductance$code [lindex $conductances $code]
    }

    # large-signal law of each code from its own slope ratio at +-300 mV
    for {set code 0} {$code < 16} {incr code} {
        lappend parameters knee$code [model::knee [lindex $ratios $code] 0.3]
    }
    set text ""
    foreach {name value} $parameters {
        append text [format "%s = %.9g\n" $name $value]
    }
    set params [file join $work lufba_amp.params]
    text::save $params $text

    # the model's own corners and gain from sine amplitudes at code 8, as the transistors ran
    set results [sine::corners $params 8 [expr {$vdd / 2.0}] 0.3 [file join $work sine]]

    # figures
    set model [dict get $results 8]
    set fhp_model [dict get $model fhp_hz]
    set fhp_circuit [dict get $circuit fhp_hz]
    set flp_model [dict get $model flp_hz]
    set flp_circuit [dict get $circuit flp_hz]
    lassign [passband [dict get $model freqs] [dict get $model mags] $freqs $mags \
        [expr {3 * $fhp_circuit}] [expr {$flp_circuit / 3}]] gain_error gain_deviation
    report hp_error_pct [expr {abs($fhp_model - $fhp_circuit) / $fhp_circuit * 100.0}]
    report lp_error_pct [expr {abs($flp_model - $flp_circuit) / $flp_circuit * 100.0}]
    report gain_error_db $gain_error
    report gain_deviation_db $gain_deviation
    report gain_peak_error_db [expr {[dict get $model gain_db] - [dict get $circuit gain_db]}]
    report fhp_model_hz $fhp_model
    report fhp_circuit_hz $fhp_circuit
    report flp_model_hz $flp_model
    report flp_circuit_hz $flp_circuit
    report gain_model_db [dict get $model gain_db]
    report gain_circuit_db [dict get $circuit gain_db]

    # the code table that the model takes: the high-pass corner goes as the conductance
    report conductance_step_min [model::step_min $conductances]
    report conductance_ratio_code15_code0 [expr {[lindex $conductances end] / [lindex $conductances 0]}]
    report c1_pf [expr {$c1 * 1e12}]
    report c2_pf [expr {$c2 * 1e12}]
    report c_in_pf [expr {$c_in * 1e12}]
    report c_out_pf [expr {$c_out * 1e12}]
    report gm_us [expr {$gm * 1e6}]
    report ota_gain_db [expr {20.0 * log10($gain)}]
    report ota_pole_hz [expr {$ugf / $gain}]
    report r_out_gohm [expr {$gain / $gm * 1e-9}]
    report conductance_code0_ps [expr {[lindex $conductances 0] * 1e12}]
    report conductance_code8_ps [expr {[lindex $conductances 8] * 1e12}]
    report conductance_code15_ps [expr {[lindex $conductances 15] * 1e12}]
    foreach code {0 8 15} {
        report slope_ratio_code$code [lindex $ratios $code]
    }
    report vout_min_v $vout_min
    report vout_max_v $vout_max
}

if {[catch run message]} {
    puts stderr "model: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
