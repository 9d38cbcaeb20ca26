set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root benches op deck.tcl]

set work [deck::environment]
set gmin [deck::parameter GMIN 1e-17]
set code [deck::parameter CODE 0]
if {![info exists env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set kelvin [expr {[deck::parameter TEMP 0] + 273.15}]

# the fd fixture with each project subcircuit that the netlist does not hold written in at its include
proc expand {text netlist} {
    global root
    set defined [junction::circuits $netlist]
    set result ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(spice/(\w+)\.spice)\s*$} $line -> path name]} {
            if {![dict exists $defined $name]} {
                append result [expand [text::load [file join $root $path]] $netlist]
            }
        } else {
            append result $line\n
        }
    }
    return $result
}

set netlist [text::load $env(SIGNOFF_NETLIST)]
set fixture [expand [text::load [file join $root benches fd fixture.spice]] $netlist]
set pins {vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss}
set transistors [junction::transistors [junction::circuits "$netlist\n$fixture"] lufba_fd x1 $pins]
set stops [concat $pins 0]

# each input's network and its gross junction current, and the eight resistor devices of the chain that
# closes it, which are the chain's devices with both ends on its own path
set control ""
set chains {xn {x1.xcore.xnet.xprp voutp} xp {x1.xcore.xnet.xprn voutn}}
set resistors {}
dict for {net chain} $chains {
    lassign $chain path end
    lassign [junction::network $transistors x1.xcore.$net $stops] nets junctions
    append control [junction::sum leak_$net $junctions]
    set devices {}
    foreach transistor $transistors {
        lassign $transistor device drain source
        if {[string first "m.$path." $device] == 0 && $drain in [concat $nets $end]
                && $source in [concat $nets $end]} {
            lappend devices [list $device $drain $source]
        }
    }
    if {[llength $devices] != 8} {
        error "chain $path: [llength $devices] resistor devices, 8 expected"
    }
    dict set resistors $net $devices
}

# noise-only currents, each a resistor's thermal noise at a dummy node scaled by a transconductance that has no
# dc effect: 2qI of the gross junction current at each input, since BSIM4 junctions make no shot noise, and
# 4kT*gds across each resistor device, since the kit's BSIM4 gives a device at zero drain-source voltage about
# 1.7% of it; the lumped 4kT*G across each chain is the comparison that misses the chain's capacitance
set resistance 1e6
set sources ""
set constant [expr {4 * 1.380649e-23 * $kelvin * $resistance}]
dict for {net devices} $resistors {
    append sources "Rshot$net shot$net 0 $resistance\n"
    append sources "Gshot$net x1.xcore.$net 0 shot$net 0 0\n"
    append control "let scale = sqrt(2 * 1.602176634e-19 * leak_$net / $constant)\n"
    append control "set gain = \"\$&scale\"\n"
    append control "alter @gshot$net\[gain\] = \$gain\n"
    set index 0
    set resistance_sum ""
    foreach device $devices {
        lassign $device name drain source
        incr index
        append sources "Rchain$net$index chain$net$index 0 $resistance\n"
        append sources "Gchain$net$index $drain $source chain$net$index 0 0\n"
        append control "let gds_$net$index = @$name\[gds\]\n"
        append control "let scale = sqrt(gds_$net$index / $resistance)\n"
        append control "set chain_$net$index = \"\$&scale\"\n"
        append resistance_sum " + 1 / gds_$net$index"
    }
    lassign [dict get $chains $net] path end
    append sources "Rlump$net lump$net 0 $resistance\n"
    append sources "Glump$net x1.xcore.$net $end lump$net 0 0\n"
    append control "let g_$net = 1 / (0$resistance_sum)\n"
    append control "let scale = sqrt(g_$net / $resistance)\n"
    append control "set lump_$net = \"\$&scale\"\n"
    append control "let g_${net}_ps = g_$net * 1e12\n"
    append control "echo \"g_${net}_ps = \$&g_${net}_ps\"\n"
    append control "let ileak_${net}_fa = leak_$net * 1e15\n"
    append control "echo \"ileak_${net}_fa = \$&ileak_${net}_fa\"\n"
}

# control lines that set every device's current to its 4kT*gds, or all to zero, and the lumped currents on or off;
# the scales are variables, since the vectors of the operating point are out of reach once .noise has run
proc chain_gains {resistors on} {
    set lines ""
    dict for {net devices} $resistors {
        for {set index 1} {$index <= [llength $devices]} {incr index} {
            set gain [expr {$on ? "\$chain_$net$index" : 0}]
            append lines "alter @gchain$net$index\[gain\] = $gain\n"
        }
    }
    return $lines
}

proc lump_gains {resistors on} {
    set lines ""
    foreach net [dict keys $resistors] {
        set gain [expr {$on ? "\$lump_$net" : 0}]
        append lines "alter @glump$net\[gain\] = $gain\n"
    }
    return $lines
}

# the input source drives vinp alone, so the noise is referred to the differential input
set analysis "noise v(voutp,voutn) Vsignalp dec 20 1 10k"

# the chains as BSIM4 gives them, then every resistor device's 4kT*gds, then a lumped 4kT*G per chain
append control "
$analysis
setplot noise2
let vn_bsim4_uvrms = inoise_total * 1e6
echo \"vn_bsim4_uvrms = \$&vn_bsim4_uvrms\"
[chain_gains $resistors 1]
$analysis
setplot noise4
let vn_uvrms = inoise_total * 1e6
echo \"vn_uvrms = \$&vn_uvrms\"
setplot noise3
wrdata noise.txt inoise_spectrum
[chain_gains $resistors 0]
[lump_gains $resistors 1]
$analysis
setplot noise6
let vn_lumped_uvrms = inoise_total * 1e6
echo \"vn_lumped_uvrms = \$&vn_lumped_uvrms\"
"

set deck "lufba_fd input-referred differential noise from 1 Hz to 10 kHz, with the junctions' shot noise and the chains' 4kT*gds
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.param code=$code offset=0.3 cmoffset=0.3
$fixture
X1 vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss lufba_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p
Vsignalp elsourcep elbasep dc 0 ac 1
Vsignaln elsourcen elbasen dc 0

* the sense node's operating point, kept out of the noise
Rholdp voutp x1.xcore.sense 1e12 noisy=0
Rholdn voutn x1.xcore.sense 1e12 noisy=0

Vpd pdsource 0 0
Rpd pdsource pd 1k
Vfs fssource 0 0
Rfs fssource fs 1k

$sources
.option gmin=$gmin reltol=1e-5 abstol=1e-16
.control
set num_threads=1
op
$control
.endc
.end
"
set log [deck::run noise $deck]
foreach name {ileak_xn_fa ileak_xp_fa g_xn_ps g_xp_ps vn_bsim4_uvrms vn_uvrms vn_lumped_uvrms} {
    puts "$name = [deck::figure $log $name]"
}
