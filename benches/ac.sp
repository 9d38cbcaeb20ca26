lufba small-signal response, midband gain and both corners
.param code=0 offset=0.3
.include benches/fixture.spice
X1 vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss lufba
Cload vout vss 2p
Vsignal elsource elbase dc 0 ac 1

* running, switches open
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vfs fssource 0 0
Rfs fssource fs 1k

.option reltol=1e-5 abstol=1e-16

.control
set num_threads=1
save vout
ac dec 20 10m 1Meg
wrdata ac.txt mag(v(vout))
.endc
.end
