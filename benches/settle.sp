lufba enable to baseline with the sequencer, time until the output stays within 20 mV of its level 200 ms after enable
.param code=0 offset=0.3
.param tenable=1m
.include benches/fixture.spice
.include benches/sequencer.spice
Vsignal elsource elbase 0
Venable enablesource 0 pwl(0 0 {tenable} 0 {tenable + 10n} {vdd})

.option gmin=1e-15 reltol=1e-4 abstol=1e-15

.control
set num_threads=1
save vout

* the sequencer's vvp path is opened from the working folder, so run from the project root
cd $ROOT
tran 5u 201.5m 0 100u
cd $SIGNOFF_DIR
wrdata settle.txt v(vout)
.endc
.end
