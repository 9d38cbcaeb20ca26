foreach name {text junction} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] measure $name.tcl]
}

namespace eval deck {}

# the run folder, once the variables that signoff sets for a command bench are known to be there
proc deck::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "bench: $name is not set"
            exit 1
        }
    }
    return $env(SIGNOFF_DIR)
}

# a row's parameter, or its default where the row sets none
proc deck::parameter {name default} {
    global env
    if {[info exists env(SIGNOFF_$name)] && $env(SIGNOFF_$name) ne ""} {
        set value $env(SIGNOFF_$name)
    } else {
        set value $default
    }
    if {![string is double -strict $value]} {
        error "parameter $name is not a number: $value"
    }
    return $value
}

# the whole amplifier on the benches' fixture, running with its switches open, as the circuits that the
# netlist and the top subcircuit give
proc deck::circuits {} {
    global env root
    set top [text::load [file join $root spice lufba.spice]]
    set top [regsub -all -line {^\.include .*$} $top ""]
    return [junction::circuits "[text::load $env(SIGNOFF_NETLIST)]\n$top"]
}

# the benches' fixture with the top subcircuit written into it, so the netlist that signoff gives holds the rest
proc deck::fixture {} {
    global root
    set top [text::load [file join $root spice lufba.spice]]
    set top [regsub -all -line {^\.include spice/lufba_core\.spice$} $top ""]
    set fixture [text::load [file join $root benches fixture.spice]]
    if {![regsub -line {^\.include spice/lufba\.spice$} $fixture [string map {\\ \\\\ & \\&} $top] fixture]} {
        error "benches/fixture.spice does not include the top subcircuit"
    }
    return $fixture
}

proc deck::top {title code gmin control {netlist ""}} {
    global env
    if {$netlist eq ""} {
        set netlist $env(SIGNOFF_NETLIST)
    }
    set fixture [deck::fixture]
    return "$title
.include \"$env(SIGNOFF_HEADER)\"
.include \"$netlist\"
.param code=$code offset=0.3
$fixture
X1 vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss lufba
Cload vout vss 2p
Vsignal elsource elbase dc 0 ac 1
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vfs fssource 0 0
Rfs fssource fs 1k
.option gmin=$gmin reltol=1e-5 abstol=1e-16
.control
set num_threads=1
$control
.endc
.end
"
}

# control lines that sum each input's gross junction current into leak_NET; the networks end at the
# amplifier's pins, where the bench holds every net
proc deck::junctions {path args} {
    set circuits [deck::circuits]
    set transistors [junction::transistors $circuits lufba x1 {vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss}]
    set stops {vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss 0}
    set lines ""
    foreach net $args {
        lassign [junction::network $transistors $path.$net $stops] nets junctions
        append lines [junction::sum leak_$net $junctions]
    }
    return $lines
}

# the name of a net inside one block of the core, in its schematic or in its extraction
proc deck::net {path block net} {
    set circuits [deck::circuits]
    lassign [dict get $circuits lufba_core] ports body
    foreach fields $body {
        if {[lindex $fields 0] eq $block} {
            return $path.$block.$net
        }
    }
    set flat ${block}_$net
    foreach fields $body {
        if {$flat in $fields} {
            return $path.$flat
        }
    }
    error "no net $net of $block in lufba_core"
}

# runs a deck in the run folder and returns its log; an ngspice error or an aborted run fails
proc deck::run {name text} {
    global env
    set work $env(SIGNOFF_DIR)
    text::save [file join $work $name.sp] $text
    set log [file join $work $name.log]
    if {[catch {exec sh -c "cd '$work' && ngspice -b '$name.sp' > '$name.log' 2>&1"}]} {
        error "$name: ngspice failed, see $log"
    }
    set text [text::load $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp -nocase {simulation\(s\) aborted} $line]
                || [regexp -nocase {no such vector} $line]} {
            error "$name: $line"
        }
    }
    return $text
}

proc deck::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}
