lufba_fd common-mode rejection at 50 Hz, common-mode-to-differential gain over differential gain
.param code=0 offset=0.3 cmoffset=0.3
.include benches/fd/fixture.spice
X1 vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss lufba_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p
Vsignalp elsourcep elbasep dc 0 ac 0.5
Vsignaln elsourcen elbasen dc 0 ac 0.5 180

* unbalanced electrodes: the source on vinn is shorted past its 51 kohm parallel 47 nf, so only vinp keeps one
Vshortn elsourcen vinn 0

* the common-mode sense node has no dc path while running; these hold it at the outputs' average for the
* operating point and change no response above a few mHz
Rholdp voutp x1.xcore.sense 1e12 noisy=0
Rholdn voutn x1.xcore.sense 1e12 noisy=0

* running, switches open
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vfs fssource 0 0
Rfs fssource fs 1k

.option reltol=1e-5 abstol=1e-16

* the array's ratio error comes from the kit's own draw: in a mismatch sample every cap_mim_m3_1 unit takes
* its seeded gaussian area error, so the bench adds none of its own
.control
set num_threads=1
save voutp voutn

* differential drive
ac lin 1 50 50
let differential = v(voutp) - v(voutn)

* common-mode drive, 1 V on both electrodes
alter @vsignalp[acmag] = 1
alter @vsignaln[acmag] = 1
alter @vsignaln[acphase] = 0
ac lin 1 50 50
let ratio = (v(voutp) - v(voutn)) / ac1.differential
let cmrr_inphase = real(ratio)
let cmrr_quadrature = imag(ratio)
let cmrr_db = -db(ratio)
echo "cmrr_inphase = $&cmrr_inphase"
echo "cmrr_quadrature = $&cmrr_quadrature"
echo "cmrr_db = $&cmrr_db"
.endc
.end
