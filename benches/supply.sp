lufba supply current running with the bench reference excluded, and in power-down with the reference output counted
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
save i(Vdd) i(Vbiasoutput) ibias biasgate biasoutput biassupply
tran 10u 40m 0 50u
let supply = -i(Vdd)
let reference = -i(Vbiasoutput)
meas tran irun avg supply from=15m to=19.5m
meas tran idown avg supply from=35m to=39.5m
meas tran irefrun avg reference from=15m to=19.5m
meas tran irefdown avg reference from=35m to=39.5m
let headroom = v(biasoutput) - v(ibias)
let vsg = v(biassupply) - v(biasgate)
meas tran vheadroom avg headroom from=15m to=19.5m
meas tran vdiode avg vsg from=15m to=19.5m
let idd_ua = irun * 1e6
let ipd_na = (idown + irefdown) * 1e9
let iref_ua = irefrun * 1e6
let iref_pd_na = irefdown * 1e9
let ref_headroom_mv = vheadroom * 1e3
let ref_vsg_mv = vdiode * 1e3
print idd_ua ipd_na iref_ua iref_pd_na ref_headroom_mv ref_vsg_mv
.endc
.end
