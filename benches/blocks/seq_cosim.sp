lufba_seq in d_cosim under Icarus, enable to pd and fs at the buffer outputs
.param tenable=100u
.include benches/sequencer.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock edge 0.5 us after en rises, so the synchroniser takes two whole periods
.param period={1/32768}
Vclock clocksource 0 pulse(0 {vdd} {tenable + 0.5u - 10n - 3*period} 20n 20n {period/2 - 20n} {period} 30)
Venable enablesource 0 pwl(0 0 {tenable - 10n} 0 {tenable + 10n} {vdd})

* estimated load of the lufba input inverters
Cpd pd 0 5f
Cfs fs 0 5f

.control
set num_threads=1
save vdd enable pd fs

* d_cosim opens its vvp from the working folder when the run starts, and lower-cases the model line
shell cp $ROOT/build/rtl/lufba_seq.vvp lufba_seq.vvp
tran 1u 700u
let half = v(vdd)[0] / 2
meas tran pd_fall_s trig v(enable) val=$&half rise=1 targ v(pd) val=$&half fall=1 td=50u
meas tran fs_fall_s trig v(enable) val=$&half rise=1 targ v(fs) val=$&half fall=1 td=50u
let pd_fall_us = pd_fall_s * 1e6
let fs_fall_us = fs_fall_s * 1e6
print pd_fall_us fs_fall_us
.endc
.end
