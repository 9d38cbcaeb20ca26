lufba enable to baseline after a window that ended at a 300 mV output peak, code 0
.param code=0 offset=0.3
.param tenable=1m tfall=27m tagain=28m
.include benches/fixture.spice
.include benches/sequencer.spice
X1 vin vref vout ibias pd fs code0 code1 code2 code3 vdd vss lufba
Cload vout vss 2p

* a slow input step of -30 mV brings the output to vref + 300 mV by the end of the first window
Vsignal elsource elbase pwl(0 0 2m 0 {tfall} -0.03)
* 32.768 kHz clock with 20 ns edges, running in bursts around the enable edges only; it reaches nothing but the
* sequencer, which holds its state while the clock stops, and every clock edge costs the solver a breakpoint
.param period={1/32768}
Vclock clocksource clocklater pulse(0 {vdd} {period/4} 20n 20n {period/2 - 20n} {period} 100)
Vclocklater clocklater 0 pulse(0 {vdd} {tfall - 4*period} 20n 20n {period/2 - 20n} {period} 120)
Venable enablesource 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd} {tfall} {vdd} {tfall + 10n} 0 {tagain} 0 {tagain + 10n} {vdd})

* gmin sits across every junction, and the final level against vref is set by the junctions' leakage at the
* hot corners, so these runs take the leakage benches' 1e-17 S
.option reltol=1e-4 abstol=1e-15 klu gmin=1e-17

.control
set num_threads=1
save vout vref

* d_cosim opens its vvp from the working folder when the run starts, and lower-cases the model line
shell cp $ROOT/build/rtl/lufba_seq.vvp lufba_seq.vvp
tran 5u 229.5m 0 50u
meas tran vpeak find v(vout) at=26.9m
meas tran vbase find v(vref) at=26.9m
let peak_mv = (vpeak - vbase) * 1e3
print peak_mv
meas tran vfinal find v(vout) at=228m
meas tran vreffinal find v(vref) at=228m
let final_mv = (vfinal - vreffinal) * 1e3
echo "final_mv = $&final_mv"
wrdata settle_window.txt v(vout)
.endc
.end
