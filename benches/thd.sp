lufba total harmonic distortion at 10 Hz, harmonics 2 to 9 over the last 4 of 10 cycles
.param code=0 offset=0.3 vpk=0.03
.param tstart=1m
.include benches/fixture.spice
X1 vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss lufba
Cload vout vss 2p
Vsignal elsource elbase dc 0 sin(0 {vpk} 10 {tstart})

* running from the start so the operating point converges, fast settle released as the tone starts
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vfs fssource 0 pwl(0 {vdd} {tstart} {vdd} {tstart + 10n} 0)
Rfs fssource fs 1k

.option reltol=1e-4 abstol=1e-15

.control
set num_threads=1
save vout
tran 100u 1001m 0 250u
linearize vout
wrdata thd.txt v(vout)
.endc
.end
