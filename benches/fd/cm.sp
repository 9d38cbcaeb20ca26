lufba_fd output common mode against vref at rest after release and at full swing with a 60 mV peak 200 Hz differential tone
.param code=0 offset=0.3 cmoffset=0.3 vpk=0.06
.param tenable=1m ttone=6m
.include benches/fd/fixture.spice
.include benches/sequencer.spice
X1 vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss lufba_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p

* vpk is the differential peak, half of it on each electrode in antiphase, so 0.3 V a side at the outputs
Vsignalp elsourcep elbasep sin(0 {vpk/2} 200 {ttone})
Vsignaln elsourcen elbasen sin(0 {-vpk/2} 200 {ttone})

* 32.768 kHz clock with 20 ns edges, running in bursts around the enable edges only; it reaches nothing but the
* sequencer, which holds its state while the clock stops, and every clock edge costs the solver a breakpoint
.param period={1/32768}
Vclock clocksource 0 pulse(0 {vdd} {period/4} 20n 20n {period/2 - 20n} {period} 100)
Venable enablesource 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd})

* the run starts in power-down, which sets the common-mode sense node, so it takes no sense hold
.option reltol=1e-4 abstol=1e-15 klu

.control
set num_threads=1
save voutp voutn vref

* d_cosim opens its vvp from the working folder when the run starts, and lower-cases the model line
shell cp $ROOT/build/rtl/lufba_seq.vvp lufba_seq.vvp
tran 5u 31m 0 20u
let cm = (v(voutp) + v(voutn))/2 - v(vref)
let cmsize = abs(cm)

* rest, from the end of the sequencer's settle phase to the tone
meas tran cmstart avg cm from=2m to=3m
meas tran cmrest avg cm from=5m to=6m
let cm_rest_mv = cmrest * 1e3
echo "cm_rest_mv = $&cm_rest_mv"

* full swing, the last three cycles
meas tran cmpeak max cmsize from=16m to=31m
let cm_swing_mv = cmpeak * 1e3
echo "cm_swing_mv = $&cm_swing_mv"

* drift, the cycle mean of the last cycle against the rest level just after release
meas tran cmend avg cm from=26m to=31m
let cm_drift_mv = (cmend - cmstart) * 1e3
echo "cm_drift_mv = $&cm_drift_mv"
wrdata cm.txt cm v(voutp) - v(voutn)
.endc
.end
