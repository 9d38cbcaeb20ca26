lufba_fd supply current running with the bench reference excluded, and in power-down with the reference output counted
.param code=15 offset=0.3 cmoffset=0.3
.include benches/fd/fixture.spice
X1 vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss lufba_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p
Vsignalp elsourcep elbasep 0
Vsignaln elsourcen elbasen 0

* power-down from the start, so that the common-mode sense node is reset to vref, then running from 1 ms with a
* short fast settle, then power-down again from 21 ms
Vpd pdsource 0 pwl(0 {vdd} 1m {vdd} 1.00001m 0 21m 0 21.00001m {vdd})
Rpd pdsource pd 1k
Vfs fssource 0 pwl(0 {vdd} 1.6m {vdd} 1.60001m 0 21m 0 21.00001m {vdd})
Rfs fssource fs 1k

.option reltol=1e-4 abstol=1e-15 klu

.control
set num_threads=1
save i(Vdd) i(Vbiasoutput) ibias biasgate biasoutput biassupply voutp voutn vref
tran 10u 41m 0 50u
let supply = -i(Vdd)
let reference = -i(Vbiasoutput)
meas tran irun avg supply from=16m to=20.5m
meas tran idown avg supply from=36m to=40.5m
meas tran irefrun avg reference from=16m to=20.5m
meas tran irefdown avg reference from=36m to=40.5m
let headroom = v(biasoutput) - v(ibias)
let vsg = v(biassupply) - v(biasgate)
meas tran vheadroom avg headroom from=16m to=20.5m
meas tran vdiode avg vsg from=16m to=20.5m
let common = (v(voutp) + v(voutn)) / 2 - v(vref)
meas tran vcommon avg common from=16m to=20.5m
let idd_ua = irun * 1e6
let ipd_na = (idown + irefdown) * 1e9
let iref_ua = irefrun * 1e6
let iref_pd_na = irefdown * 1e9
let ref_headroom_mv = vheadroom * 1e3
let ref_vsg_mv = vdiode * 1e3
let output_cm_mv = vcommon * 1e3
print idd_ua ipd_na iref_ua iref_pd_na ref_headroom_mv ref_vsg_mv output_cm_mv
wrdata supply.txt supply common
.endc
.end
