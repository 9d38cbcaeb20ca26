lufba_fd common-mode loop gain by Tian's method at the OTA outputs, with 2 pF on each output, phase margin
.param code=0 offset=0.3 cmoffset=0.3
.param fsclosed=0
.include benches/fd/fixture.spice
Vsignalp elsourcep elbasep 0
Vsignaln elsourcen elbasen 0

* the blocks of lufba_fd with both loops opened between the core's OTA outputs and the outputs
XBIAS ibias pd ib_tail ib_casc iunit ifix_p ifix_n vdd vss lufba_bias
XDAC iunit code0 code1 code2 code3 pd icode_p icode_n vdd vss lufba_idac
XCORE vinp vinn vref voutp voutn ampp ampn ib_tail ib_casc icode_p icode_n ifix_p ifix_n fs fsb pd pdb vdd vss lufba_core_fd
Cloadp voutp vss 2p
Cloadn voutn vss 2p

* probes in common mode: equal drives at both openings have no difference, so on a symmetric circuit they leave
* the differential loop at rest, also when closed switches make it unity-gain, and the half sums of the pairs
* see the common-mode loop alone
Vloopp voutp ampp dc 0 ac 0
Vloopn voutn ampn dc 0 ac 0
Iloopp 0 voutp dc 0 ac 0
Iloopn 0 voutn dc 0 ac 0

* the common-mode sense node has no dc path while running, and power-down leaves its capacitors empty; these
* 1 tohm resistors give the operating point that state, and average the outputs as the capacitors do, so they
* change no response above a few mHz
Rholdp voutp xcore.sense 1e12 noisy=0
Rholdn voutn xcore.sense 1e12 noisy=0

* running, fast-settle switches open, or closed with fsclosed=1, where each output drives its c1 directly
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vpdb pdbsource 0 {vdd}
Rpdb pdbsource pdb 1k
Vfs fssource 0 {fsclosed*vdd}
Rfs fssource fs 1k
Vfsb fsbsource 0 {(1 - fsclosed)*vdd}
Rfsb fsbsource fsb 1k

.option reltol=1e-5 abstol=1e-16

* half the sum of each pair is the common-mode loop's own voltage and current at unit drive
.control
set num_threads=1
save voutp voutn vloopp#branch vloopn#branch

alter vloopp acmag = 1
alter vloopn acmag = 1
ac dec 20 1 100Meg
set voltage_run = $curplot
alter vloopp acmag = 0
alter vloopn acmag = 0
alter iloopp acmag = 1
alter iloopn acmag = 1
ac dec 20 1 100Meg
let v1 = ({$voltage_run}.v(voutp) + {$voltage_run}.v(voutn)) / 2
let i1 = ({$voltage_run}.i(vloopp) + {$voltage_run}.i(vloopn)) / 2
let v2 = (v(voutp) + v(voutn)) / 2
let i2 = (i(vloopp) + i(vloopn)) / 2
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_loop_db find vdb(loop) at=10
meas ac cm_crossover_hz when loop_mag=1
meas ac phase_crossover find loop_deg when loop_mag=1
let cm_pm_deg = 180 + phase_crossover
print cm_pm_deg
wrdata cm_loop.txt loop_mag loop_deg
.endc
.end
