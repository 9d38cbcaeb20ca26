lufba_fd small-signal differential response, midband gain and both corners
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

.control
set num_threads=1
save voutp voutn vref x1.xcore.sense
op
let cm_mv = ((v(voutp) + v(voutn))/2 - v(vref)) * 1e3
print cm_mv
ac dec 20 10m 1Meg
wrdata ac.txt mag(v(voutp) - v(voutn))
.endc
.end
