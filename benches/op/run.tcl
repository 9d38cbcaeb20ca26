set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches op deck.tcl]

set work [deck::environment]
set gmin [deck::parameter GMIN 1e-17]

# the inputs' common mode and the tail's headroom at code 0, with the gross junction current of each input
set control [deck::junctions x1.xcore xn xp]
append control {
let vcm_mv = abs(v(x1.xcore.xp) - v(vref)) * 1e3
let vcmn_mv = abs(v(x1.xcore.xn) - v(vref)) * 1e3
let vout_mv = (v(vout) - v(vref)) * 1e3
let ileak_xn_fa = leak_xn * 1e15
let ileak_xp_fa = leak_xp * 1e15
let tail_mv = (v(vdd) - v(TAIL)) * 1e3
echo "vcm_mv = $&vcm_mv"
echo "vcmn_mv = $&vcmn_mv"
echo "vout_mv = $&vout_mv"
echo "ileak_xn_fa = $&ileak_xn_fa"
echo "ileak_xp_fa = $&ileak_xp_fa"
echo "tail_mv = $&tail_mv"
}
set control [string map [list TAIL [deck::net x1.xcore xota tail]] $control]

set log [deck::run op [deck::top "lufba operating point of the inputs, code 0" 0 $gmin "op\n$control"]]
foreach name {vcm_mv vcmn_mv vout_mv ileak_xn_fa ileak_xp_fa tail_mv} {
    puts "$name = [deck::figure $log $name]"
}
