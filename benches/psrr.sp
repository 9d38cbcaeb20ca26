lufba supply rejection at 50 Hz and 1 kHz, vout from the supply referred to the input by the gain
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

* the reference's mirror sits on the same supply, so it takes the supply's signal too; vref, pd, fs and the
* code pins stay quiet
.control
set num_threads=1
save vout

* 20 points from 50 Hz to 1 kHz, because a sweep of two points returns one; the first and last are used
ac lin 20 50 1k
let gain = mag(v(vout))
alter Vsignal acmag = 0
alter Vdd acmag = 1
alter Vbiassupply acmag = 1
alter Vbiasoutput acmag = 1
ac lin 20 50 1k
let rejection = 20 * log10(ac1.gain / mag(v(vout)))
let last = length(rejection) - 1
let psrr_50hz_db = rejection[0]
let psrr_1khz_db = rejection[last]
let psrr_db = psrr_50hz_db
if psrr_1khz_db < psrr_db
  let psrr_db = psrr_1khz_db
end
print psrr_50hz_db psrr_1khz_db psrr_db
.endc
.end
