lufba enable to baseline after a window that ended at a 300 mV output peak, code 0
.param code=0 offset=0.3
.param tenable=1m tfall=27m tagain=28m
.include benches/fixture.spice
.include benches/sequencer.spice

* a slow input step of -30 mV brings the output to vref + 300 mV by the end of the first window
Vsignal elsource elbase pwl(0 0 2m 0 {tfall} -0.03)
Venable enablesource 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd} {tfall} {vdd} {tfall + 10n} 0 {tagain} 0 {tagain + 10n} {vdd})

.option gmin=1e-15 reltol=1e-4 abstol=1e-15

.control
set num_threads=1
save vout

* the sequencer's vvp path is opened from the working folder, so run from the project root
cd $ROOT
tran 5u 229.5m 0 100u
cd $SIGNOFF_DIR
meas tran vpeak find v(vout) at=26.9m
meas tran vbase find v(vref) at=26.9m
let peak_mv = (vpeak - vbase) * 1e3
print peak_mv
wrdata settle_window.txt v(vout)
.endc
.end
