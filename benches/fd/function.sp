lufba_fd whole amplifier with the sequencer, in-band gain of a 5 mV 200 Hz differential tone on 300 mV electrode offsets
.param code=0 offset=0.3 cmoffset=0.3
.param tenable=1m
.include benches/fd/fixture.spice
.include benches/sequencer.spice
X1 vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss lufba_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p

* half the tone on each electrode, in antiphase
Vsignalp elsourcep elbasep sin(0 2.5m 200 0)
Vsignaln elsourcen elbasen sin(0 -2.5m 200 0)

* 32.768 kHz clock with 20 ns edges, running in bursts around the enable edges only; it reaches nothing but the
* sequencer, which holds its state while the clock stops, and every clock edge costs the solver a breakpoint
.param period={1/32768}
Vclock clocksource 0 pulse(0 {vdd} {period/4} 20n 20n {period/2 - 20n} {period} 100)
Venable enablesource 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd})

* the run starts in power-down, which sets the common-mode sense node, so it takes no sense hold
.option reltol=1e-4 abstol=1e-15 klu

.control
set num_threads=1
save voutp voutn

* d_cosim opens its vvp from the working folder when the run starts, and lower-cases the model line
shell cp $ROOT/build/rtl/lufba_seq.vvp lufba_seq.vvp
tran 5u 31m 0 50u
wrdata function.txt v(voutp) - v(voutn)
.endc
.end
