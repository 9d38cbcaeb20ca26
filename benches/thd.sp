lufba total harmonic distortion at 10 Hz from a settled running state, harmonics 2 to 9 over the last 4 cycles
.param code=0 offset=0.3 vpk=0.03
.include benches/fixture.spice
X1 vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss lufba
Cload vout vss 2p
Vsignal elsource elbase dc 0 sin(0 {vpk} 10 0)

* running with the switches open from the operating point, which is the settled state of the inputs
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vfs fssource 0 0
Rfs fssource fs 1k

* klu gives the default solver's thd within 0.0001 points at tt and ss_hot, in both views (make thd-start)
.option reltol=1e-4 abstol=1e-15 klu

.control
set num_threads=1
save vout
tran 100u 2000m 0 250u
linearize vout
wrdata thd.txt v(vout)
.endc
.end
