lufba_ota closed-loop stage with C1 10 pF, C2 1 pF and 2 pF load, loop gain by Tian's method, low-pass corner and input noise

.include ../../spice/lufba_ota.spice
.option gmin=1e-15
.param signal=1 vprobe=0 iprobe=0

* supply and references
vsupply vdd 0 {vdd}
vpd pd 0 0
itail ib_tail 0 250n
icasc vdd ib_casc 250n

* inverting stage
vin in 0 dc {vdd/2} ac {signal}
vref inp 0 {vdd/2}
c1 in inn 10p
c2 inn fb 1p
rdc inn fb 1e12 noisy=0
cload fb 0 2p
xota inp inn out ib_tail ib_casc pd vdd 0 lufba_ota

* loop probe at the ota output
vloop fb out dc 0 ac {vprobe}
iloop 0 fb dc 0 ac {iprobe}

.control
set num_threads=1
op
print v(out)

noise v(fb) vin dec 20 1 10k
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
setplot noise1
let vn_1hz_nv = inoise_spectrum[0]*1e9
let vn_10khz_nv = inoise_spectrum[length(inoise_spectrum)-1]*1e9
print vn_1hz_nv vn_10khz_nv

ac dec 20 0.1 10meg
let gain = mag(v(fb))
meas ac gain_mid find gain at=1k
let closed_gain_db = 20*log10(gain_mid)
print closed_gain_db
let gain_corner = gain_mid/sqrt(2)
meas ac flp_hz when gain=gain_corner fall=last

alterparam signal=0
alterparam vprobe=1
reset
ac dec 20 0.1 10meg
set voltage_run = $curplot
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 0.1 10meg
let v1 = {$voltage_run}.v(fb)
let i1 = {$voltage_run}.i(vloop)
let v2 = v(fb)
let i2 = i(vloop)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_db find vdb(loop) at=1
meas ac fc_hz when loop_mag=1
meas ac phase_fc find loop_deg when loop_mag=1
let pm_deg = 180+phase_fc
print pm_deg
.endc

.end
