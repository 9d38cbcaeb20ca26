lufba input-referred noise from 1 Hz to 10 kHz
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
noise v(vout) Vsignal dec 20 1 10k
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
.end
