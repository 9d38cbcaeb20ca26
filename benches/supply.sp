lufba supply current running and in power-down, bench reference excluded
.param code=15 offset=0.3
.include benches/fixture.spice
X1 vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss lufba
Cload vout vss 2p
Vsignal elsource elbase 0

* running from the start, where the operating point converges, with a short fast settle, then power-down from 20 ms
Vpd pdsource 0 pwl(0 0 20m 0 20.00001m {vdd})
Rpd pdsource pd 1k
Vfs fssource 0 pwl(0 {vdd} 600u {vdd} 600.01u 0 20m 0 20.00001m {vdd})
Rfs fssource fs 1k

.option reltol=1e-4 abstol=1e-15 klu

.control
set num_threads=1
save i(Vdd)
tran 10u 40m 0 50u
let supply = -i(Vdd)
meas tran irun avg supply from=15m to=19.5m
meas tran idown avg supply from=35m to=39.5m
let idd_ua = irun * 1e6
let ipd_na = idown * 1e9
print idd_ua ipd_na
.endc
.end
