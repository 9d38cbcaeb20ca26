lufba loop gain by Tian's method at the OTA output, with the 2 pF load, phase margin
.param code=0 offset=0.3
.param vprobe=0 iprobe=0
.include benches/fixture.spice
Vsignal elsource elbase 0

* the blocks of lufba with the loop opened between the core's OTA output amp and vout
XBIAS ibias pd ib_tail ib_casc iunit ifix_fb ifix_ref vdd vss lufba_bias
XDAC iunit code0 code1 code2 code3 pd icode_fb icode_ref vdd vss lufba_idac
XCORE vin vref vout amp ib_tail ib_casc icode_fb icode_ref ifix_fb ifix_ref fs fsb pd pdb vdd vss lufba_core
Cload vout vss 2p
Vloop vout amp dc 0 ac {vprobe}
Iloop 0 vout dc 0 ac {iprobe}

* running, switches open
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vpdb pdbsource 0 {vdd}
Rpdb pdbsource pdb 1k
Vfs fssource 0 0
Rfs fssource fs 1k
Vfsb fsbsource 0 {vdd}
Rfsb fsbsource fsb 1k

.option reltol=1e-5 abstol=1e-16

.control
set num_threads=1
alterparam vprobe=1
reset
ac dec 20 1 100Meg
set voltage_run = $curplot
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 1 100Meg
let v1 = {$voltage_run}.v(vout)
let i1 = {$voltage_run}.i(vloop)
let v2 = v(vout)
let i2 = i(vloop)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_db find vdb(loop) at=10
meas ac crossover_hz when loop_mag=1
meas ac phase_crossover find loop_deg when loop_mag=1
let pm_deg = 180 + phase_crossover
print pm_deg
.endc
.end
