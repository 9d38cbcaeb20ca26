lufba_seq in d_cosim under Icarus, enable to pd and fs at the buffer outputs

.param period={1/32768} ten=100u

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* 32.768 kHz clock, a rising edge 0.5 us after en rises so the synchroniser takes two whole periods
vclock clock_source 0 pulse(0 {vdd} {ten + 0.5u - 10n - 3*period} 20n 20n {period/2 - 20n} {period})
rclock clock_source clock 1k
cclock clock 0 5f

* reset pulse, then en
* the simulator starts every input at 0, so reset starts high to give the flops a falling edge
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.02u 0 3u 0 3.02u {vdd})
rreset reset_source reset 1k
creset reset 0 5f
venable enable_source 0 pwl(0 0 {ten - 10n} 0 {ten + 10n} {vdd})
renable enable_source enable 10k
cenable enable 0 5f

* one threshold at mid supply, because an unknown level between two thresholds would clock the flops twice
abridge_in [clock reset enable] [clock_logic reset_logic enable_logic] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer, ports in module order
asequencer [clock_logic reset_logic enable_logic] [pd_logic fs_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/lufba_seq.vvp"]

abridge_out [pd_logic fs_logic] [pd_bridge fs_bridge] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* kit buffers as in the chip, each loaded by an estimate of the lufba input inverter
xpd_buffer pd_bridge vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xfs_buffer fs_bridge vss vss vdd vdd fs sky130_fd_sc_hd__buf_2
cpd pd 0 5f
cfs fs 0 5f


.control
set num_threads=1
save vdd enable pd fs

* sim_args opens from the working folder and the model line is lower-cased, so run from the project root
cd $ROOT
tran 1u 700u
let half = v(vdd)[0] / 2
meas tran pd_fall_s trig v(enable) val=$&half rise=1 targ v(pd) val=$&half fall=1 td=50u
meas tran fs_fall_s trig v(enable) val=$&half rise=1 targ v(fs) val=$&half fall=1 td=50u
let pd_fall_us = pd_fall_s * 1e6
let fs_fall_us = fs_fall_s * 1e6
print pd_fall_us fs_fall_us
.endc

.end
