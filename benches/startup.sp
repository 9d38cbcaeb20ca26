lufba bias start-up after power-down is released, time until every bias branch is within 10% of its settled current
.param code=0 offset=0.3
.param tdown=10u tenable=300u
.include benches/fixture.spice
Vsignal elsource elbase 0

* the blocks of lufba, with an ammeter in every bias net
XBIAS ibias pd tail_bias casc_bias unit_bias fixfb_bias fixref_bias vdd vss lufba_bias
Vtail ib_tail tail_bias 0
Vcasc casc_bias ib_casc 0
Vunit unit_bias unit_dac 0
Vfixfb ifix_fb fixfb_bias 0
Vfixref ifix_ref fixref_bias 0
XDAC unit_dac code0 code1 code2 code3 pd codefb_dac coderef_dac vdd vss lufba_idac
Vcodefb icode_fb codefb_dac 0
Vcoderef icode_ref coderef_dac 0
XCORE vin vref vout vout ib_tail ib_casc icode_fb icode_ref ifix_fb ifix_ref fs fsb pd pdb vdd vss lufba_core
Cload vout vss 2p

* running at the operating point, which converges there, then powered down until tenable, fast settle held
Vpd pdsource 0 pwl(0 0 {tdown} 0 {tdown + 10n} {vdd} {tenable} {vdd} {tenable + 10n} 0)
Rpd pdsource pd 1k
Vpdb pdbsource 0 pwl(0 {vdd} {tdown} {vdd} {tdown + 10n} 0 {tenable} 0 {tenable + 10n} {vdd})
Rpdb pdbsource pdb 1k
Vfs fssource 0 {vdd}
Rfs fssource fs 1k
Vfsb fsbsource 0 0
Rfsb fsbsource fsb 1k

* no klu: with gear it advanced only a few microseconds in minutes at ss_cold on the extracted core, while the
* default solver runs the bench in half a minute
.option reltol=1e-4 abstol=1e-15 method=gear

.control
set num_threads=1
save i(Vtail) i(Vcasc) i(Vunit) i(Vfixfb) i(Vfixref) i(Vcodefb) i(Vcoderef) i(Vdd)
tran 0.5u 800u 0 2u
wrdata startup.txt i(Vtail) i(Vcasc) i(Vunit) i(Vfixfb) i(Vfixref) i(Vcodefb) i(Vcoderef) i(Vdd)
.endc
.end
