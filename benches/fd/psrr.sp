lufba_fd supply rejection at 50 Hz and 1 kHz, differential output from the supply referred to the input by the differential gain
.param code=0 offset=0.3 cmoffset=0.3
.include benches/fd/fixture.spice
X1 vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss lufba_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p
Vsignalp elsourcep elbasep dc 0 ac 0.5
Vsignaln elsourcen elbasen dc 0 ac 0.5 180

* the common-mode sense node has no dc path while running, and power-down leaves its capacitors empty; these
* 1 tohm resistors from both outputs give the operating point that state, and average the outputs as the
* capacitors do, so they change no response above a few mHz
Rholdp voutp x1.xcore.sense 1e12 noisy=0
Rholdn voutn x1.xcore.sense 1e12 noisy=0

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
save voutp voutn

* 20 points from 50 Hz to 1 kHz, because a sweep of two points returns one; the first and last are used
ac lin 20 50 1k
let differential = v(voutp) - v(voutn)
alter Vsignalp acmag = 0
alter Vsignaln acmag = 0
alter Vdd acmag = 1
alter Vbiassupply acmag = 1
alter Vbiasoutput acmag = 1
ac lin 20 50 1k

* the supply's differential gain over the signal's, signed, since on a matched pair it is a mismatch that passes
* through zero; its parts at 50 Hz are gated, its decibels printed
let ratio = (v(voutp) - v(voutn)) / ac1.differential
let common = 20 * log10(mag((v(voutp) + v(voutn)) / 2))
let last = length(ratio) - 1
let psrr_inphase = real(ratio[0])
let psrr_quadrature = imag(ratio[0])
let psrr_50hz_db = -db(ratio[0])
let psrr_1khz_db = -db(ratio[last])
let psrr_db = psrr_50hz_db
if psrr_1khz_db < psrr_db
  let psrr_db = psrr_1khz_db
end

* supply to output common mode, the higher of the two frequencies
let supply_cm_db = common[0]
if common[last] > supply_cm_db
  let supply_cm_db = common[last]
end
echo "psrr_inphase = $&psrr_inphase"
echo "psrr_quadrature = $&psrr_quadrature"
print psrr_50hz_db psrr_1khz_db psrr_db supply_cm_db
.endc
.end
