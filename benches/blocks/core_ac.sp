lufba_core small-signal response with bench bias currents, midband gain and both corners
.include spice/lufba_core.spice

* supply and the bias currents that lufba_bias and lufba_idac give at code 0
Vdd vdd 0 {vdd}
Itail ib_tail 0 250n
Icasc vdd ib_casc 250n
Icodefb icode_fb 0 10n
Icoderef icode_ref 0 10n
Ifixfb ifix_fb 0 40n
Ifixref ifix_ref 0 40n

* reference buffer output and the signal source
Vref refsource 0 {vdd/2}
Rref refsource vref 1k
Vsignal insource 0 dc {vdd/2} ac 1
Rsignal insource vin 1k

* running, switches open
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vpdb pdbsource 0 {vdd}
Rpdb pdbsource pdb 1k
Vfs fssource 0 0
Rfs fssource fs 1k
Vfsb fsbsource 0 {vdd}
Rfsb fsbsource fsb 1k

X1 vin vref vout vout ib_tail ib_casc icode_fb icode_ref ifix_fb ifix_ref fs fsb pd pdb vdd 0 lufba_core
Cload vout 0 2p

.option reltol=1e-5 abstol=1e-16

.control
set num_threads=1
save vout
ac dec 20 10m 1Meg
wrdata core_ac.txt mag(v(vout))
.endc
.end
