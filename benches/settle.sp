lufba enable to baseline with the sequencer, time until the output stays within 20 mV of its level 200 ms after enable
.param code=0 offset=0.3
.param tenable=1m
.include benches/fixture.spice
.include benches/sequencer.spice
X1 vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss lufba
Cload vout vss 2p
Vsignal elsource elbase 0
* 32.768 kHz clock with 20 ns edges, running in bursts around the enable edges only; it reaches nothing but the
* sequencer, which holds its state while the clock stops, and every clock edge costs the solver a breakpoint
.param period={1/32768}
Vclock clocksource 0 pulse(0 {vdd} {period/4} 20n 20n {period/2 - 20n} {period} 100)
Venable enablesource 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd})

* klu gives the default solver's waveform within 1 uV (settle, tt, code 0) in two thirds of its time
* gmin sits across every junction, and the final level against vref is set by the junctions' leakage at the
* hot corners, so these runs take the leakage benches' 1e-17 S
.option reltol=1e-4 abstol=1e-15 klu gmin=1e-17

.control
set num_threads=1
save vout vref

* d_cosim opens its vvp from the working folder when the run starts, and lower-cases the model line
shell cp $ROOT/build/rtl/lufba_seq.vvp lufba_seq.vvp
tran 5u 201.5m 0 50u
meas tran vfinal find v(vout) at=201m
meas tran vreffinal find v(vref) at=201m
let final_mv = (vfinal - vreffinal) * 1e3
echo "final_mv = $&final_mv"
wrdata settle.txt v(vout)
.endc
.end
