lufba_idac output currents at codes 0 7 15 and power-down

.include ../../spice/lufba_idac.spice
* klu, because sparse stops short or fails on the nanoampere mirrors at this gmin and tolerance
.option gmin=1e-15 reltol=1e-5 klu

vsupply vdd 0 {vdd}
vtop top 0 {vdd}
iunit top iunit 20n

* logic inputs are vdd minus their source value, so alter needs no supply figure
vpd pd top {-vdd}
vcode0 code0 top {-vdd}
vcode1 code1 top {-vdd}
vcode2 code2 top {-vdd}
vcode3 code3 top {-vdd}

* pseudo-resistor diodes hold the outputs near vdd - 0.4
vfb out_fb top -0.4
vref out_ref top -0.4

xdut iunit code0 code1 code2 code3 pd out_fb out_ref vdd 0 lufba_idac

.control
set num_threads=1

op
let out_fb_code0_na = -i(vfb)*1e9
let out_ref_code0_na = -i(vref)*1e9
let iunit_v = v(iunit)
print out_fb_code0_na out_ref_code0_na iunit_v
let code0 = -i(vfb)
set code0 = "$&code0"

alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
op
let out_fb_code7_na = -i(vfb)*1e9
let out_ref_code7_na = -i(vref)*1e9
print out_fb_code7_na out_ref_code7_na

alter vcode3 dc = 0
op
let out_fb_code15_na = -i(vfb)*1e9
let out_ref_code15_na = -i(vref)*1e9
let ratio_code15_code0 = -i(vfb)/$code0
let fb_ref_ratio_code15 = i(vfb)/i(vref)
let idd_na = -i(vsupply)*1e9
print out_fb_code15_na out_ref_code15_na ratio_code15_code0 fb_ref_ratio_code15 idd_na

* power-down at code 15 with the input source still on
alter vpd dc = 0
op
let ipd_out_fb_na = -i(vfb)*1e9
let ipd_out_ref_na = -i(vref)*1e9
let ipd_na = -i(vsupply)*1e9
print ipd_out_fb_na ipd_out_ref_na ipd_na
.endc
.end
