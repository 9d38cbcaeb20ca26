lufba whole amplifier with the sequencer, in-band gain of a 5 mV 200 Hz tone on a 300 mV electrode offset
.param code=0 offset=0.3
.param tenable=1m
.include benches/fixture.spice
.include benches/sequencer.spice
Vsignal elsource elbase sin(0 5m 200 0)
Venable enablesource 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd})

.option gmin=1e-15 reltol=1e-4 abstol=1e-15

.control
set num_threads=1
save vout

* the sequencer's vvp path is opened from the working folder, so run from the project root
cd $ROOT
tran 5u 31m 0 20u
cd $SIGNOFF_DIR
wrdata function.txt v(vout)
.endc
.end
