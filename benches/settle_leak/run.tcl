set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches op deck.tcl]

set work [deck::environment]
set gmin [deck::parameter GMIN 1e-17]
set offset [deck::parameter OFFSET 0.3]

# the kit's mismatch varies thresholds only, so a fifth of the gross junction current of the chain on xn,
# at this corner and code 0, is added into xn as the difference between the two chains
set control [deck::junctions x1.xcore xn]
append control {
let ileak_xn_fa = leak_xn * 1e15
echo "ileak_xn_fa = $&ileak_xn_fa"
}
set log [deck::run op [deck::top "lufba gross junction current on xn, code 0" 0 $gmin "op\n$control"]]
set gross [expr {1e-15 * [deck::figure $log ileak_xn_fa]}]
set added [expr {0.2 * $gross}]

# the level that the output drifts to with that current, which 200 ms at a time constant of about half a
# second at code 0 does not reach
set steady [deck::top "lufba operating point with a fifth of the gross junction current more into xn, code 0" 0 $gmin \
    "op\nlet steady_mv = (v(vout) - v(vref)) * 1e3\necho \"steady_mv = \$&steady_mv\""]
if {![regsub -line {^\.control$} $steady "Ileak vss x1.xcore.xn dc $added\n.control" steady]} {
    error "the operating-point deck has no control section"
}
set steady_mv [deck::figure [deck::run steady $steady] steady_mv]

# the settle bench, with that current and the lower gmin
set deck [text::load [file join $root benches settle.sp]]
set title [lindex [split $deck \n] 0]
set edits [list \
    {^\.param code=0 offset=0\.3$} ".param code=0 offset=$offset" \
    {^\.include benches/fixture\.spice$} [deck::fixture] \
    {^\.include benches/sequencer\.spice$} [text::load [file join $root benches sequencer.spice]] \
    {^shell cp .*lufba_seq\.vvp.*$} "" \
    {^\.option reltol=1e-4 abstol=1e-15 klu gmin=1e-17$} ".option reltol=1e-4 abstol=1e-15 klu gmin=$gmin\nIleak vss x1.xcore.xn dc $added"]
foreach {pattern replacement} $edits {
    if {![regsub -line $pattern $deck [string map {\\ \\\\ & \\&} $replacement] deck]} {
        error "benches/settle.sp has no line matching $pattern"
    }
}
set deck "$title [format {with %.3g fA more into xn} [expr {$added * 1e15}]]
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
[join [lrange [split $deck \n] 1 end] \n]"

file copy -force [file join $root build rtl lufba_seq.vvp] [file join $work lufba_seq.vvp]
set log [deck::run settle $deck]

puts "ileak_xn_fa = [format %.5g [expr {$gross * 1e15}]]"
puts "added_fa = [format %.5g [expr {$added * 1e15}]]"
puts "final_mv = [deck::figure $log final_mv]"
puts "steady_mv = $steady_mv"
puts [exec tclsh [file join $root measure settle_post.tcl] [file join $work settle.txt] 1e-3 0.201 0.02]
