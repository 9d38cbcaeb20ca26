lufba_fd total harmonic distortion at 10 Hz from a settled running state, harmonics 2 to 9 of the differential output over the last 4 cycles
.param code=0 offset=0.3 cmoffset=0.3 vpk=0.03
.include benches/fd/fixture.spice
X1 vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss lufba_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p

* vpk is the differential peak, half of it on each electrode in antiphase
Vsignalp elsourcep elbasep dc 0 sin(0 {vpk/2} 10 0)
Vsignaln elsourcen elbasen dc 0 sin(0 {-vpk/2} 10 0)

* the common-mode sense node has no dc path while running, and power-down leaves its capacitors empty; these
* 1 tohm resistors from both outputs give the operating point that state, and average the outputs as the
* capacitors do, so they change no response above a few mHz
Rholdp voutp x1.xcore.sense 1e12 noisy=0
Rholdn voutn x1.xcore.sense 1e12 noisy=0

* running with the switches open from the operating point, which is the settled state of the inputs
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vfs fssource 0 0
Rfs fssource fs 1k

.option reltol=1e-4 abstol=1e-15 klu

.control
set num_threads=1
save voutp voutn
tran 100u 2000m 0 250u
let vdiff = v(voutp) - v(voutn)
linearize vdiff
wrdata thd.txt vdiff
.endc
.end
