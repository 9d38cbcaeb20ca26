lufba_bias output currents over pin range and power-down current

.include ../../spice/lufba_bias.spice
* klu, because sparse stops short or fails on the nanoampere mirrors at this gmin and tolerance
.option gmin=1e-15 reltol=1e-5 klu

vsupply vdd 0 {vdd}
vtop top 0 {vdd}
vpd pd top {-vdd}

* reference source with its own rail and a clamp near vdd
iref rail ibias 1u
vrail rail 0 {vdd}
dclamp ibias clamp clampdiode
vclamp clamp 0 {vdd-0.5}
.model clampdiode d is=1e-14
vsense ibias pin 0

* pins at their nominal levels for sweep = 0 and at the ends of their ranges for sweep = -1 and 1
vsweep sweep 0 0
etail tailbase top sweep 0 0.2
vtail ib_tail tailbase -0.6
ecasc cascbase 0 sweep 0 0.1
vcasc ib_casc cascbase 0.6
eunit unitbase 0 sweep 0 0.1
vunit iunit unitbase 0.4
efix fixbase top sweep 0 0.25
vfixfb ifix_fb fixbase -0.55
vfixref ifix_ref fixbase -0.55

xdut pin pd ib_tail ib_casc iunit ifix_fb ifix_ref vdd 0 lufba_bias

.control
set num_threads=1

* nominal pins
op
let ib_tail_na = -i(vtail)*1e9
let ib_casc_na = i(vcasc)*1e9
let iunit_na = i(vunit)*1e9
let ifix_fb_na = -i(vfixfb)*1e9
let ifix_ref_na = -i(vfixref)*1e9
let iref_na = i(vsense)*1e9
let ibias_v = v(pin)
let idd_na = -i(vsupply)*1e9
let mid_headroom_v = v(xdut.pcasc) - v(xdut.midx)
print ib_tail_na ib_casc_na iunit_na ifix_fb_na ifix_ref_na iref_na ibias_v idd_na mid_headroom_v

* worst change over the pin ranges
dc vsweep -1 1 1
let tail = i(vtail)
let casc = i(vcasc)
let unit = i(vunit)
let fix = i(vfixfb)
let ib_tail_range_pct = vecmax(abs(tail/tail[1] - 1))*100
let ib_casc_range_pct = vecmax(abs(casc/casc[1] - 1))*100
let iunit_range_pct = vecmax(abs(unit/unit[1] - 1))*100
let ifix_range_pct = vecmax(abs(fix/fix[1] - 1))*100
print ib_tail_range_pct ib_casc_range_pct iunit_range_pct ifix_range_pct

* power-down
alter vpd dc = 0
op
let ipd_na = -i(vsupply)*1e9
let ipd_outputs_na = (abs(i(vtail)) + abs(i(vcasc)) + abs(i(vunit)) + abs(i(vfixfb)) + abs(i(vfixref)))*1e9
let ibias_pd_v = v(pin)
print ipd_na ipd_outputs_na ibias_pd_v
.endc
.end
