lufba_fsw on-resistance and off leakage

.include ../../spice/lufba_fsw.spice
* klu, because sparse stops short or fails on the nanoampere mirrors at this gmin and tolerance
.option gmin=1e-15 reltol=1e-5 klu

vsupply vdd 0 {vdd}
vtop top 0 {vdd}
vmid mid 0 {vdd/2}

* logic levels are vdd minus the source value, set for s1 and s2 closed and s3 open
vfs fs top 0
vfsb fsb top {-vdd}
vpd pd top {-vdd}
vpdb pdb top 0

* every switch node held at vref, out can be offset from it
vinn inn mid 0
vout out mid 0.01
vinp inp mid 0.01
vref ref mid 0

xdut inn out inp ref fs fsb pd pdb vdd 0 lufba_fsw

.control
set num_threads=1

* on-resistance with 10 mv across s1 and s2
op
let ron_s1_kohm = 0.01/i(vinn)/1e3
let ron_s2_kohm = -0.01/i(vinp)/1e3
print ron_s1_kohm ron_s2_kohm

* s3 closed with s1 and s2 open
alter vfs dc = {-vdd}
alter vfsb dc = 0
alter vpd dc = 0
alter vpdb dc = {-vdd}
alter vinp dc = 0
op
let ron_s3_kohm = 0.01/i(vref)/1e3
print ron_s3_kohm

* off leakage into the two amplifier inputs, s3 open
alter vpd dc = {-vdd}
alter vpdb dc = 0
alter vout dc = 0
op
let ileak_inn_pa = i(vinn)*1e12
let ileak_inp_pa = i(vinp)*1e12
let ileak_diff_pa = (i(vinn) - i(vinp))*1e12
print ileak_inn_pa ileak_inp_pa ileak_diff_pa
alter vout dc = 0.3
op
let ileak_inn_outhigh_pa = i(vinn)*1e12
print ileak_inn_outhigh_pa
alter vout dc = -0.3
op
let ileak_inn_outlow_pa = i(vinn)*1e12
print ileak_inn_outlow_pa
.endc
.end
