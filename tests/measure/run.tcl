set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
foreach name {wrdata bandpass thd settle startup model} {
    source [file join $root measure $name.tcl]
}
source [file join $root benches model sine.tcl]

set failures 0
proc check {name script} {
    global failures
    if {[catch {uplevel #0 $script} result] || $result ne "1"} {
        puts "FAIL $name"
        incr failures
    } else {
        puts "PASS $name"
    }
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}
proc load {name} {
    global cases
    wrdata::read [file join $cases $name]
}

# runs an entry script, returns {status stdout stderr}
proc post {script args} {
    global root
    set output [file tempfile output_path]
    set errors [file tempfile errors_path]
    close $output
    close $errors
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root measure $script] {*}$args >$output_path 2>$errors_path}]} {
        set status 1
    }
    set result [list $status]
    foreach path [list $output_path $errors_path] {
        set channel [open $path]
        lappend result [read $channel]
        close $channel
        file delete $path
    }
    return $result
}
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name"
    }
    return $value
}
proc refused {script args} {
    lassign [post $script {*}$args] status output errors
    expr {$status != 0 && $output eq "" && [string trim $errors] ne ""}
}

# band-pass corners
check bandpass_known {
    lassign [load bandpass.txt] freqs mags
    set result [bandpass::corners $freqs $mags]
    expr {[near [dict get $result gain_db] 20.0 0.01]
        && [near [dict get $result fhp_hz] 0.5 0.005]
        && [near [dict get $result flp_hz] 20e3 200]}
}
check bandpass_peak_first {
    set result [bandpass::corners {1 10 100 1000 10000} {0.1 1.0 0.5 0.9 0.1}]
    expr {[near [dict get $result gain_db] 0.0 1e-9]
        && [near [dict get $result fhp_hz] 7.0711 0.001]
        && [near [dict get $result flp_hz] 31.623 0.001]}
}
check bandpass_peak_last {
    set result [bandpass::corners {1 10 100 1000 10000} {0.1 0.9 0.5 1.0 0.1}]
    expr {[near [dict get $result fhp_hz] 316.23 0.01]
        && [near [dict get $result flp_hz] 1414.2 0.1]}
}
check bandpass_corner_outside {
    lassign [load bandpass.txt] freqs mags
    expr {[fails {bandpass::corners [lrange $freqs 0 99] [lrange $mags 0 99]}]
        && [fails {bandpass::corners [lrange $freqs 40 end] [lrange $mags 40 end]}]}
}
check bandpass_bad_input {
    expr {[fails {bandpass::corners {} {}}]
        && [fails {bandpass::corners {1 10 100} {0.1 1}}]
        && [fails {bandpass::corners {1 10 100 1000} {0.1 1 x 0.1}}]
        && [fails {bandpass::corners {1 100 10 1000} {0.1 1 1 0.1}}]}
}

# harmonic distortion
check thd_known {
    lassign [load thd.txt] times values
    near [thd::percent $times $values 10.0 4 9] 1.118 0.01
}
check thd_harmonic_amplitudes {
    lassign [load thd.txt] times values
    lassign [thd::harmonics $times $values 10.0 4 3] first second third
    expr {[near $first 0.03 0.0003] && [near $second 0.0003 0.00001] && [near $third 0.00015 0.00001]}
}
check thd_drift {
    lassign [load thd.txt] times values
    set ramped {}
    foreach t $times v $values {
        lappend ramped [expr {$v + 0.01 * $t}]
    }
    expr {[near [thd::drift $times $values 10.0 4] 0.0 1e-6] && [near [thd::drift $times $ramped 10.0 4] 0.003 1e-5]}
}
check thd_post_unsettled {
    lassign [load thd.txt] times values
    set channel [file tempfile path]
    foreach t $times v $values {
        puts $channel "$t [expr {$v + 0.01 * $t}]"
    }
    close $channel
    set result [refused thd_post.tcl $path 10 4]
    file delete $path
    set result
}
check tone_post_file {
    lassign [post tone_post.tcl [file join $cases thd.txt] 10 4 0.003] status output
    expr {$status == 0 && [near [figure $output gain_db] 20.0 0.01]}
}
check tone_post_refuses {
    expr {[refused tone_post.tcl [file join $cases missing.txt] 10 4 0.003]
        && [refused tone_post.tcl [file join $cases garbled.txt] 10 4 0.003]
        && [refused tone_post.tcl [file join $cases empty.txt] 10 4 0.003]
        && [refused tone_post.tcl [file join $cases thd.txt] 10 4 0]
        && [refused tone_post.tcl [file join $cases thd.txt] 10 7 0.003]
        && [refused tone_post.tcl [file join $cases thd.txt] 10 4]}
}
check startup_slowest_branch {
    lassign [wrdata::columns [file join $cases startup_ab.txt]] times ab
    lassign [wrdata::columns [file join $cases startup_ba.txt]] times ba
    set expected [expr {50e-6 * log(10.0)}]
    expr {[near [startup::time $times $ab 100e-6 1e-3 0.1 1e-9] $expected 0.5e-6]
        && [near [startup::time $times $ba 100e-6 1e-3 0.1 1e-9] $expected 0.5e-6]}
}
check startup_post_file {
    lassign [post startup_post.tcl [file join $cases startup_ab.txt] 100e-6 1e-3 1e-9] status output
    expr {$status == 0 && [near [figure $output time_us] 115.13 0.5]}
}
check startup_refuses {
    expr {[refused startup_post.tcl [file join $cases startup_dead.txt] 100e-6 1e-3 1e-9]
        && [refused startup_post.tcl [file join $cases missing.txt] 100e-6 1e-3 1e-9]
        && [refused startup_post.tcl [file join $cases garbled.txt] 100e-6 1e-3 1e-9]
        && [refused startup_post.tcl [file join $cases startup_ab.txt] 100e-6 2e-3 1e-9]
        && [refused startup_post.tcl [file join $cases startup_ab.txt] 100e-6 1e-3 0]}
}
check thd_bad_input {
    lassign [load thd.txt] times values
    expr {[fails {thd::percent $times $values 10.0 7 9}]
        && [fails {thd::percent $times $values 0 4 9}]
        && [fails {thd::percent $times $values 10.0 4 1}]
        && [fails {thd::percent $times [lrange $values 1 end] 10.0 4 9}]
        && [fails {thd::percent [lreverse $times] $values 10.0 4 9}]
        && [fails {thd::percent {0 0.1 x} {1 2 3} 10.0 1 9}]}
}

# settling after enable
check settle_from_above {
    lassign [load settle_above.txt] times values
    near [settle::time $times $values 1e-3 0.2 0.02] [expr {0.5e-3 * log(15.0)}] 1.4e-5
}
check settle_from_below {
    lassign [load settle_below.txt] times values
    near [settle::time $times $values 1e-3 0.2 0.02] [expr {0.8e-3 * log(7.5)}] 1.6e-5
}
check settle_last_exit {
    expr {[near [settle::time {0 1 2 3 4 5 10} {1.0 0 0 0.15 0 0 0} 0 10 0.1] 3.3333 1e-4]
        && [near [settle::time {0 1 2 3 4 5 10} {0.15 0 0 -1.0 0 0 0} 0 10 0.1] 3.9 1e-4]
        && [near [settle::time {0 1 2 3 4 5 10} {-0.15 0.05 0 0 0 0 0} 2 10 0.1] 0.0 0]}
}
check settle_bad_input {
    lassign [load settle_above.txt] times values
    expr {[fails {settle::time $times $values 1e-3 0.3 0.02}]
        && [fails {settle::time $times $values 1e-3 0.2 0}]
        && [fails {settle::time $times $values 0.2 0.1 0.02}]
        && [fails {settle::time $times [lrange $values 1 end] 1e-3 0.2 0.02}]
        && [fails {settle::time {0 1 2} {0 x 0} 0 2 0.1}]}
}

# model bench: netlist capacitors, pseudo-resistor law, output range and code steps
check model_numbers {
    expr {[model::number 2p] == 2e-12 && [model::number 1.5MEG] == 1.5e6 && [model::number 3e-15] == 3e-15
        && [model::number 10] == 10.0 && [model::number 2pF] == 2e-12 && [model::number 1m] == 1e-3
        && [model::number -.5u] == -0.5e-6}
}
check model_numbers_refused {
    expr {[fails {model::number x2p}] && [fails {model::number ""}] && [fails {model::number 1q}]
        && [fails {model::number 1..2}]}
}
set core_text {* two subcircuits, the capacitors of the first are not the core's
.subckt other xn vin
C9 xn vin 1p
.ends
.subckt lufba_core vin vref vout amp
X1 xn vin sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X2 vin xn sky130_fd_pr__cap_mim_m3_1 w=10
+ l=5
X3 xn vout sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X5 xn vin sky130_fd_pr__nfet_01v8 l=1 w=1
Cw1 vin xn 4.5e-13
Cw2 xn amp 20f
Cw3 vout xn 27f
Cw4 xn vss 71f
Cw5 vdd xn 6f
Cw6 vdd vss 1p
.ends lufba_core
}
check model_capacitance_known {
    set core [model::subcircuit $core_text lufba_core]
    lassign [model::capacitance $core xn vin sky130_fd_pr__cap_mim_m3_1] c1_sizes c1_wire
    lassign [model::capacitance $core xn {vout amp} sky130_fd_pr__cap_mim_m3_1] c2_sizes c2_wire
    set others [model::others $core xn {vin vout amp}]
    lassign [model::capacitance $core xn $others sky130_fd_pr__cap_mim_m3_1] - rest
    expr {$c1_sizes eq {{15.6 15.6} {10.0 5.0}} && [near $c1_wire 4.5e-13 1e-20]
        && $c2_sizes eq {{15.6 15.6}} && [near $c2_wire 47e-15 1e-20]
        && [lsort $others] eq {vdd vss} && [near $rest 77e-15 1e-20]}
}
check model_capacitance_refused {
    expr {[fails {model::subcircuit $core_text lufba_ota}]
        && [fails {model::subcircuit ".subckt lufba_core a b\nC1 a b 1p\n" lufba_core}]
        && [fails {model::capacitance {{x1 xn vin sky130_fd_pr__cap_mim_m3_1 l=2}} xn vin sky130_fd_pr__cap_mim_m3_1}]
        && [fails {model::capacitance {{x1 xn vin sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2}} xn vin sky130_fd_pr__cap_mim_m3_1}]
        && [fails {model::capacitance {{c1 xn vin c=1p}} xn vin sky130_fd_pr__cap_mim_m3_1}]
        && [fails {model::capacitance {{c1 xn vin 1x}} xn vin sky130_fd_pr__cap_mim_m3_1}]}
}
check model_flatten_hierarchy {
    set text ".subckt top a b\nX1 a n inner\nC1 n b 1p\n.ends\n.subckt inner p q\nXC p q sky130_fd_pr__cap_mim_m3_1 w=2\n+ l=2\nC3 q m 1f\n.ends\n"
    set lines [model::flatten $text top]
    expr {$lines eq {{x1/xc a n sky130_fd_pr__cap_mim_m3_1 w=2 l=2} {x1/c3 n x1/m 1f} {c1 n b 1p}}
        && [fails {model::flatten $text missing}]}
}
check model_knee_known {
    expr {[near [model::knee [expr {cosh(0.3 / 0.25)}] 0.3] 0.25 1e-9]
        && [near [model::knee [expr {1.0 / cosh(0.3 / 0.4) ** 2}] 0.3] -0.4 1e-9]
        && [model::knee 1.0 0.3] == 0.0}
}
check model_knee_refused {
    expr {[fails {model::knee 0 0.3}] && [fails {model::knee -1 0.3}] && [fails {model::knee x 0.3}]
        && [fails {model::knee 1.5 0}]}
}
# log gain falls by a decade each 0.1 V outside 0.6 to 1.2 V, so the 100 crossings are 0.5 and 1.3 V exactly
set range_levels {}
set range_gains {}
for {set i 0} {$i < 36} {incr i} {
    set level [expr {0.025 + 0.05 * $i}]
    set decades [expr {max(0.0, 0.6 - $level, $level - 1.2) / 0.1}]
    lappend range_levels $level
    lappend range_gains [expr {1000.0 * 10.0 ** (-$decades)}]
}
check model_range_known {
    lassign [model::range $range_levels $range_gains 100] low high
    expr {[near $low 0.5 1e-9] && [near $high 1.3 1e-9]}
}
check model_range_refused {
    expr {[fails {model::range $range_levels [lrange $range_gains 1 end] 100}]
        && [fails {model::range $range_levels $range_gains 2000}]
        && [fails {model::range [lrange $range_levels 10 end] [lrange $range_gains 10 end] 100}]
        && [fails {model::range [lrange $range_levels 0 24] [lrange $range_gains 0 24] 100}]
        && [fails {model::range [lreverse $range_levels] $range_gains 100}]
        && [fails {model::range {0.1 0.2 x} {1 1000 1} 100}]}
}
check model_step_min_both_orders {
    expr {[near [model::step_min {1 4 3 9}] 0.75 1e-12] && [near [model::step_min {9 3 4 1}] 0.25 1e-12]
        && [near [model::step_min {1 2 4 8}] 2.0 1e-12]}
}
check model_step_min_refused {
    expr {[fails {model::step_min {}}] && [fails {model::step_min {1}}] && [fails {model::step_min {1 0 2}}]
        && [fails {model::step_min {1 x}}]}
}

# the model's own corners and distortion from its sine runs, on a parameter file with known corners
proc model_parameters {path {drop ""}} {
    set pi [expr {acos(-1.0)}]
    set beta [expr {1.0 / 11.0}]
    set effective [expr {2e-12 + 1e-12 * 10.0 / 11.0}]
    set values [list c1 10e-12 c2 1e-12 c_in 0 c_out 0 c_load 2e-12 \
        gm [expr {$effective * 2 * $pi * 10e3 / $beta}] vout_min 0.6 vout_max 1.3]
    for {set code 0} {$code < 16} {incr code} {
        lappend values conductance$code [expr {2 * $pi * 1e-12 * 5.0 * ($code + 1)}]
    }
    for {set code 0} {$code < 16} {incr code} {
        lappend values knee$code 0
    }
    set channel [open $path w]
    foreach {name value} $values {
        if {$name ne $drop} {
            puts $channel "$name = $value"
        }
    }
    close $channel
}
set model_scratch [file join [file dirname [file tempfile scratch]] model_sine_[pid]]
file mkdir $model_scratch
model_parameters [file join $model_scratch known.params]
model_parameters [file join $model_scratch short.params] conductance3
check model_sine_corners_known {
    set result [dict get [sine::corners [file join $model_scratch known.params] {3} 0.9 0.3 $model_scratch] 3]
    expr {[near [dict get $result fhp_hz] 20.0 0.2] && [near [dict get $result flp_hz] 10e3 150]
        && [near [dict get $result gain_db] 20.0 0.05]}
}
check model_sine_thd_clipped {
    lassign [sine::thd [file join $model_scratch known.params] 3 1e3 {1e-3 0.05} 8 0.9 0.3 $model_scratch] small clipped
    expr {$small < 0.1 && $clipped > 5.0}
}
check model_sine_refused {
    expr {[fails {sine::corners [file join $model_scratch short.params] {3} 0.9 0.3 $model_scratch}]
        && [fails {sine::corners [file join $model_scratch missing.params] {3} 0.9 0.3 $model_scratch}]}
}
file delete -force $model_scratch

# entry scripts
check ac_post_file {
    lassign [post ac_post.tcl [file join $cases bandpass.txt]] status output
    expr {$status == 0 && [near [figure $output gain_db] 20.0 0.01]
        && [near [figure $output fhp_hz] 0.5 0.005] && [near [figure $output flp_hz] 20e3 200]}
}
check thd_post_file {
    lassign [post thd_post.tcl [file join $cases thd.txt] 10 4] status output
    expr {$status == 0 && [near [figure $output thd_pct] 1.118 0.01]}
}
check settle_post_file {
    lassign [post settle_post.tcl [file join $cases settle_below.txt] 1e-3 0.2 0.02] status output
    expr {$status == 0 && [near [figure $output settle_ms] 1.6119 0.016]}
}
check post_missing_file {
    expr {[refused ac_post.tcl [file join $cases missing.txt]]
        && [refused thd_post.tcl [file join $cases missing.txt] 10 4]
        && [refused settle_post.tcl [file join $cases missing.txt] 1e-3 0.2 0.02]}
}
check post_empty_file {
    expr {[refused ac_post.tcl [file join $cases empty.txt]]
        && [refused thd_post.tcl [file join $cases empty.txt] 10 4]
        && [refused settle_post.tcl [file join $cases empty.txt] 1e-3 0.2 0.02]}
}
check post_garbled_file {
    expr {[refused ac_post.tcl [file join $cases garbled.txt]]
        && [refused thd_post.tcl [file join $cases garbled.txt] 10 4]
        && [refused settle_post.tcl [file join $cases garbled.txt] 1e-3 2e-3 0.02]
        && [refused ac_post.tcl [file join $cases complex.txt]]}
}
check post_failed_measurement {
    set source [open [file join $cases bandpass.txt]]
    set lines [lrange [split [read $source] \n] 0 99]
    close $source
    set high_pass [file tempfile high_pass_path]
    puts $high_pass [join $lines \n]
    close $high_pass
    set refused_high_pass [refused ac_post.tcl $high_pass_path]
    file delete $high_pass_path
    expr {$refused_high_pass
        && [refused thd_post.tcl [file join $cases thd.txt] 10 7]
        && [refused settle_post.tcl [file join $cases settle_above.txt] 1e-3 0.3 0.02]
        && [refused thd_post.tcl [file join $cases thd.txt] 10]}
}

# flow reports, written in the flow's formats into a scratch work area
proc flow_tree {slacks {route 0} {antenna 0} {drc 0}} {
    set work [file join [file dirname [file tempfile scratch]] flow_reader_[pid]]
    file delete -force $work
    foreach folder {reports logs results} {
        file mkdir [file join $work $folder sky130hd lufba_seq base]
    }
    set files [dict create]
    set corners ""
    set worst {}
    dict for {section values} $slacks {
        lassign $section corner delay
        append corners "corner $corner $delay\n"
        set group clk
        foreach value $values {
            append corners "Path Group: $group\nCorner: $corner\n   $value   slack (MET)\n\n"
            set group "path delay"
            if {$delay eq "max" && ($worst eq "" || $value < $worst)} {
                set worst $value
            }
        }
    }
    dict set files reports/6_finish_corners.rpt $corners
    dict set files reports/6_finish.rpt "finish report_worst_slack\n-----\nworst slack max [format %.2f $worst]\n"
    dict set files reports/5_route_drc.rpt [string repeat "violation type: Short\n    srcs: net1 net2\n" $route]
    dict set files reports/drt_antennas.log ""
    dict set files reports/6_drc.lyrdb "<report-database/>\n"
    dict set files reports/6_drc_count.rpt "$drc\n"
    dict set files logs/5_2_route.log "\[INFO DRT-0199\]   Number of violations = 3.\n\[INFO DRT-0199\]   Number of violations = $route.\n\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0002\] Found $antenna net violations.\n"
    dict set files logs/6_report.log "Cell type report:                       Count       Area\n  Fill cell                                10      60.00\n  Tap cell                                  4       5.00\n  Sequential cell                           8     200.00\n  Total                                    22     265.00\nTotal power      : 2.65e-07 W\n"
    dict set files results/6_final.def "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 30000 40000 ) ;\n"
    dict for {name text} $files {
        set folder [file join $work [lindex [file split $name] 0] sky130hd lufba_seq base]
        set channel [open [file join $folder [file tail $name]] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $work
}
proc flow_read {work} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root flow lufba_seq.tcl] --read $work 2>@1} output]
    file delete -force $work
    list $status $output
}
proc flow_garbled {file pattern replacement} {
    set work [flow_tree {{slow max} {1.5 30} {slow min} {0.6} {fast max} {30 1.8} {fast min} {0.2}}]
    set path [glob [file join $work * sky130hd lufba_seq base $file]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -- $pattern $text $replacement]
    close $channel
    lassign [flow_read $work] status output
    expr {$status != 0 && ![regexp -line {^setup_slack_ns = } $output]}
}

check flow_worst_at_slow_setup_fast_hold {
    lassign [flow_read [flow_tree {{slow max} {1.41 30515} {slow min} {0.65} {fast max} {30516 1.82} {fast min} {0.9 0.16}} 2 1 3]] status output
    expr {$status == 0 && [figure $output setup_slack_ns] == 1.41 && [figure $output hold_slack_ns] == 0.16
        && [figure $output setup_slack_fast_ns] == 1.82 && [figure $output hold_slack_slow_ns] == 0.65
        && [figure $output violations] == 6 && [figure $output cells] == 8
        && [figure $output area_um2] == 200 && [figure $output die_area_um2] == 1200}
}
check flow_worst_at_fast_setup_slow_hold {
    lassign [flow_read [flow_tree {{slow max} {30515 1.82} {slow min} {0.16 0.9} {fast max} {1.41 30516} {fast min} {0.65}}]] status output
    expr {$status == 0 && [figure $output setup_slack_ns] == 1.41 && [figure $output hold_slack_ns] == 0.16
        && [figure $output setup_slack_slow_ns] == 1.82 && [figure $output violations] == 0}
}
check flow_negative_slack {
    lassign [flow_read [flow_tree {{slow max} {-0.3 30515} {slow min} {0.65} {fast max} {1.8} {fast min} {-0.02}}]] status output
    expr {$status == 0 && [figure $output setup_slack_ns] == -0.3 && [figure $output hold_slack_ns] == -0.02}
}
check flow_bad_reports {
    expr {[flow_garbled 6_drc_count.rpt {^0} {}]
        && [flow_garbled 6_finish_corners.rpt {1\.8} {1.8x}]
        && [flow_garbled 6_finish_corners.rpt {0\.2 } {NaN }]
        && [flow_garbled 6_finish_corners.rpt {corner fast min} {corner slow min}]
        && [flow_garbled 6_finish.rpt {1\.50} {2.50}]
        && [flow_garbled 5_route_drc.rpt {^} {violation type: Short\n}]
        && [flow_garbled 5_2_route.log {Found 0 net} {Found no net}]
        && [flow_garbled 6_report.log {Total  } {Sum  }]
        && [flow_garbled 6_final.def {DIEAREA} {AREA}]
        && [lindex [flow_read [file join [file dirname [file tempfile scratch]] flow_reader_missing_[pid]]] 0] != 0}
}

exit [expr {$failures > 0}]
