set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches op deck.tcl]

set work [deck::environment]
set gmin [deck::parameter GMIN 1e-17]
set code [deck::parameter CODE 0]

# ngspice's BSIM4 junctions make no shot noise, so each input gets a noise-only current source of 2qI for the
# gross junction current on its network, lumped at the input as a bound: a resistor's thermal noise at a dummy
# node, scaled by a transconductance that has no dc effect
set resistance 1e6
if {![info exists env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set kelvin [expr {[deck::parameter TEMP 0] + 273.15}]
set netlist [text::load $env(SIGNOFF_NETLIST)]
lassign [dict get [junction::circuits $netlist] lufba_core] ports
set ground [lindex $ports end]
set sources ""
foreach net {xn xp} {
    append sources "Rshot$net shot$net $ground $resistance\n"
    append sources "Gshot$net $net $ground shot$net $ground {gshot_$net}\n"
}
if {![regexp -nocase -indices -line {^\.subckt\s+lufba_core\s} $netlist start]
        || ![regexp -nocase -indices -line -start [lindex $start 1] {^\.ends\M} $netlist stop]} {
    error "no lufba_core subcircuit in $env(SIGNOFF_NETLIST)"
}
set first [lindex $stop 0]
set netlist "[string range $netlist 0 [expr {$first - 1}]]$sources[string range $netlist $first end]"
set shot [file join $work noise_netlist.spice]
text::save $shot ".param gshot_xn=0 gshot_xp=0\n$netlist"

# gross junction current of each input from the operating point, then .noise without and with its shot noise
set control [deck::junctions x1.xcore xn xp]
append control "
let gshot_xn = sqrt(2 * 1.602176634e-19 * leak_xn / (4 * 1.380649e-23 * $kelvin * $resistance))
let gshot_xp = sqrt(2 * 1.602176634e-19 * leak_xp / (4 * 1.380649e-23 * $kelvin * $resistance))
set shot_xn = \"\$&gshot_xn\"
set shot_xp = \"\$&gshot_xp\"
let ileak_xn_fa = leak_xn * 1e15
let ileak_xp_fa = leak_xp * 1e15
echo \"ileak_xn_fa = \$&ileak_xn_fa\"
echo \"ileak_xp_fa = \$&ileak_xp_fa\"
noise v(vout) Vsignal dec 20 1 10k
setplot noise2
let vn_device_uvrms = inoise_total * 1e6
echo \"vn_device_uvrms = \$&vn_device_uvrms\"
alter @g.x1.xcore.gshotxn\[gain\] = \$shot_xn
alter @g.x1.xcore.gshotxp\[gain\] = \$shot_xp
noise v(vout) Vsignal dec 20 1 10k
setplot noise4
let vn_uvrms = inoise_total * 1e6
echo \"vn_uvrms = \$&vn_uvrms\"
setplot noise3
wrdata noise.txt inoise_spectrum
"
set title "lufba input-referred noise from 1 Hz to 10 kHz, with the shot noise of the inputs' junction leakage"
set log [deck::run noise [deck::top $title $code $gmin "op\n$control" $shot]]
foreach name {ileak_xn_fa ileak_xp_fa vn_device_uvrms vn_uvrms} {
    puts "$name = [deck::figure $log $name]"
}
