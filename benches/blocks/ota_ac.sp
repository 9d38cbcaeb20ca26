lufba_ota open-loop gain, unity-gain frequency, transconductance, supply current and output headroom

.include ../../spice/lufba_ota.spice
.option gmin=1e-15

* supply and references
vsupply vdd 0 {vdd}
vpd pd 0 0
itail ib_tail 0 250n
icasc vdd ib_casc 250n

* device under test
vinp inp 0 dc {vdd/2} ac 1
xota inp inn out ib_tail ib_casc pd vdd 0 lufba_ota
cload out 0 2p

* dc loop through a huge inductor, vshift moves the output off vref
lloop out loop 1e9
vshift loop inn 0
cground inn 0 1

* transconductance copy with its output held at the same dc level
vsupply2 vdd2 0 {vdd}
itail2 ib_tail2 0 250n
icasc2 vdd2 ib_casc2 250n
xgm inp inn outgm ib_tail2 ib_casc2 pd vdd2 0 lufba_ota
vsense outgm held 0
lhold out held 1e9
chold held 0 1

.control
set num_threads=1
op
let idd_ua = -i(vsupply)*1e6
print idd_ua

ac dec 20 0.1 100meg
meas ac gain_db find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0
let isense = mag(i(vsense))
meas ac gm_siemens find isense at=1
let gm_us = gm_siemens*1e6
print gm_us
meas ac phase_ugf_rad find vp(out) when vdb(out)=0
let phase_ugf_deg = phase_ugf_rad*180/pi
print phase_ugf_deg

alter vshift dc=0.3
op
let out_high = v(out)-v(inp)
let hr_high_tail = v(vdd)-v(xota.tail)
let hr_high_pair = v(xota.tail)-v(xota.fold_out)
let hr_high_sink = v(xota.fold_out)
let hr_high_cascode = v(out)-v(xota.fold_out)
let hr_high_mirror = v(vdd)-v(out)
print out_high hr_high_tail hr_high_pair hr_high_sink hr_high_cascode hr_high_mirror

alter vshift dc=-0.3
op
let out_low = v(out)-v(inp)
let hr_low_tail = v(vdd)-v(xota.tail)
let hr_low_pair = v(xota.tail)-v(xota.fold_out)
let hr_low_sink = v(xota.fold_out)
let hr_low_cascode = v(out)-v(xota.fold_out)
let hr_low_mirror = v(vdd)-v(out)
print out_low hr_low_tail hr_low_pair hr_low_sink hr_low_cascode hr_low_mirror
.endc

.end
