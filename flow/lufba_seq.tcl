#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        fail "$name is not installed"
    }
    return [lindex $path 0]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_report {path} {
    if {![file readable $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {text} {
    regexp -- {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text
}

# last number that follows a pattern
proc last_number {text pattern path} {
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {
        fail "no '$pattern' in $path"
    }
    set value [lindex $matches end]
    if {![is_number $value]} {
        fail "'$value' after '$pattern' in $path is not a number"
    }
    return $value
}

proc last_count {text pattern path} {
    set value [last_number $text $pattern $path]
    if {![regexp {^[0-9]+$} $value]} {
        fail "'$value' after '$pattern' in $path is not a count"
    }
    return $value
}

proc run_flow {root work} {
    set flow_home [setting FLOW_HOME /opt/orfs/flow]
    set libs [setting PDK_ROOT /opt/pdk]/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set sdc [file join $root flow lufba_seq.sdc]
    if {![file readable $flow_home/Makefile]} {
        fail "no flow under $flow_home"
    }
    foreach lib {ss_100C_1v60 ff_n40C_1v95} {
        if {![file readable $libs/sky130_fd_sc_hd__$lib.lib]} {
            fail "no $lib library under $libs"
        }
    }

    file delete -force $work
    file mkdir $work

    # hooks
    write_file $work/padding.tcl {
# conb_1 beside some cells breaks npc.2, so it keeps a site free each side
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}
    write_file $work/post_cts.tcl [string map [list @work $work] {
# the tree is built, so ports count from the propagated clock before repair
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
source @work/padding.tcl
detailed_placement
}]
    write_file $work/corners.tcl {
set file $::env(REPORTS_DIR)/6_finish_corners.rpt
file delete $file
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $file a]
        puts $channel "corner $corner $delay"
        close $channel
        report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
            -format full_clock_expanded -digits 4 >> $file
    }
}
}

    # the kit's slowest and fastest libraries near 1.62 to 1.98 V and 0 to 70 C.
    # The stock grid needs 28.8 um of core each way for its met4 and met5 straps,
    # which 30% gives this block and 45% no longer does (PDN-0185).
    write_file $work/config.mk [join [list \
        "export DESIGN_NAME = lufba_seq" \
        "export PLATFORM = sky130hd" \
        "export WORK_HOME = $work" \
        "export VERILOG_FILES = $root/rtl/lufba_seq.sv" \
        "export SYNTH_HDL_FRONTEND = slang" \
        "export SDC_FILE = $sdc" \
        "export SEQUENCER_SDC = $sdc" \
        "export OPENROAD_EXE = [tool openroad]" \
        "export YOSYS_EXE = [tool yosys]" \
        "export KLAYOUT_CMD = [tool klayout]" \
        "export NUM_CORES = 2" \
        "export CORNERS = slow fast" \
        "export SLOW_LIB_FILES = $libs/sky130_fd_sc_hd__ss_100C_1v60.lib" \
        "export FAST_LIB_FILES = $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
        "export HOLD_SLACK_MARGIN = 0.1" \
        "export SKIP_CTS_REPAIR_TIMING = 1" \
        "export POST_CTS_TCL = $work/post_cts.tcl" \
        "export PRE_DETAIL_PLACE_TCL = $work/padding.tcl" \
        "export PRE_REPAIR_TIMING_POST_PLACE_TCL = $work/padding.tcl" \
        "export PRE_CTS_TCL = $work/padding.tcl" \
        "export PRE_GLOBAL_ROUTE_TCL = $work/padding.tcl" \
        "export POST_FINAL_REPORT_TCL = $work/corners.tcl" \
        "export CORE_UTILIZATION = 30" \
        "export CORE_ASPECT_RATIO = 1" \
        "export CORE_MARGIN = 2" \
        "export PLACE_DENSITY = 0.6" \
        ""] \n]

    # flow
    set log [file join $work flow.log]
    cd $work
    if {[catch {exec [tool make] --file=$flow_home/Makefile DESIGN_CONFIG=$work/config.mk \
            FLOW_HOME=$flow_home finish drc >& $log}]} {
        catch {exec tail -n 20 $log >@ stderr}
        fail "the flow stopped, see $log"
    }
}

proc read_flow {work} {
    set reports [file join $work reports sky130hd lufba_seq base]
    set logs [file join $work logs sky130hd lufba_seq base]
    set results [file join $work results sky130hd lufba_seq base]

    # worst slack at each corner
    set path $reports/6_finish_corners.rpt
    set text [read_report $path]
    set heads [regexp -all -line -indices -inline -- {^corner \S+ (?:max|min)$} $text]
    if {[llength $heads] != 4} {
        fail "[llength $heads] corner sections in $path, 4 expected"
    }
    lappend heads [list [string length $text] 0]
    foreach head [lrange $heads 0 end-1] next [lrange $heads 1 end] {
        lassign [string range $text {*}$head] - corner delay
        set section [string range $text [lindex $head 0] [expr {[lindex $next 0] - 1}]]
        if {![regexp -line -- "^Corner: $corner\$" $section] || ![regexp -line -- {^Path Group: clk$} $section]} {
            fail "no clk path at the $corner corner in $path"
        }
        set worst {}
        foreach {- value} [regexp -all -inline -line -- {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)$} $section] {
            if {![is_number $value]} {
                fail "slack '$value' at the $corner corner in $path is not a number"
            }
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        if {$worst eq ""} {
            fail "no $delay slack at the $corner corner in $path"
        }
        set slack($delay,$corner) $worst
    }
    foreach key {max,slow max,fast min,slow min,fast} {
        if {![info exists slack($key)]} {
            fail "no $key slack in $path"
        }
    }
    set setup [expr {min($slack(max,slow), $slack(max,fast))}]
    set hold [expr {min($slack(min,slow), $slack(min,fast))}]

    # the flow's own worst slack, to two places
    set path $reports/6_finish.rpt
    set flow_setup [last_number [read_report $path] {^worst slack max (\S+)$} $path]
    if {abs($flow_setup - $setup) > 0.006} {
        fail "worst setup slack $flow_setup in $path against $setup over the corners"
    }

    # detailed route, antennas and the kit's rules on the final layout
    set path $reports/5_route_drc.rpt
    set route [regexp -all -line -- {^\s*violation type:} [read_report $path]]
    set route_log [read_report $logs/5_2_route.log]
    set route_count [last_count $route_log {Number of violations = (\S+)\.} $logs/5_2_route.log]
    if {$route != $route_count} {
        fail "$route violations in $path, $route_count in its log"
    }
    read_report $reports/drt_antennas.log
    set antenna [last_count $route_log {Found (\S+) net violations\.} $logs/5_2_route.log]
    read_report $reports/6_drc.lyrdb
    set path $reports/6_drc_count.rpt
    set drc [last_count [read_report $path] {^(\S+)$} $path]

    # cells and area without fill and taps
    set path $logs/6_report.log
    set text [read_report $path]
    lassign [regexp -inline -line -- {^\s*Total\s+(\d+)\s+(\S+)$} $text] - cells area
    if {![is_number $cells] || ![is_number $area]} {
        fail "no cell total in $path"
    }
    foreach kind {Fill Tap} {
        if {[regexp -line -- "^\\s*$kind cell\\s+(\\d+)\\s+(\\S+)\$" $text - count part]} {
            set cells [expr {$cells - $count}]
            set area [expr {$area - $part}]
        }
    }
    set path $results/6_final.def
    set text [read_report $path]
    if {![regexp -line -- {^UNITS DISTANCE MICRONS (\d+) ;$} $text - units]
            || ![regexp -line -- {^DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \) ;$} $text - x0 y0 x1 y1]} {
        fail "no die area in $path"
    }
    set die [expr {double($x1 - $x0) * ($y1 - $y0) / $units / $units}]

    # figures
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts "violations = [expr {$route + $antenna + $drc}]"
    foreach corner {slow fast} {
        puts [format "setup_slack_%s_ns = %.4f" $corner $slack(max,$corner)]
        puts [format "hold_slack_%s_ns = %.4f" $corner $slack(min,$corner)]
    }
    puts "route_violations = $route"
    puts "antenna_violations = $antenna"
    puts "drc_violations = $drc"
    puts "cells = $cells"
    puts [format "area_um2 = %.2f" $area]
    puts [format "die_area_um2 = %.1f" $die]
}

# a work area given after --read is read and not run again
if {[lindex $argv 0] eq "--read" && [llength $argv] == 2} {
    read_flow [file normalize [lindex $argv 1]]
} elseif {[llength $argv] == 0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [file join $root build flow]
    set start [clock seconds]
    run_flow $root $work
    read_flow $work
    puts [format "run_minutes = %.1f" [expr {([clock seconds] - $start) / 60.0}]]
} else {
    fail "usage: lufba_seq.tcl \[--read WORK\]"
}
