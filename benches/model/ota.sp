lufba_ota transconductance, open-loop gain and unity-gain frequency with the 2 pF load, and input capacitance

* supply, and one bias block for each copy of the ota
Vdd vdd 0 {vdd}
Vbiassupply biassupply 0 {vdd}
Vpd pd 0 0
Vref vref 0 {vdd/2}
Ibias1 biassupply ibias1 1u
Ibias2 biassupply ibias2 1u
XBIAS1 ibias1 pd ib_tail1 ib_casc1 iunit1 ifix_fb1 ifix_ref1 vdd 0 lufba_bias
XBIAS2 ibias2 pd ib_tail2 ib_casc2 iunit2 ifix_fb2 ifix_ref2 vdd 0 lufba_bias

* the pseudo-resistor and dac outputs of the bias, held where their diodes hold them
Vunit1 iunit1 0 0.6
Vunit2 iunit2 0 0.6
Vfixfb1 ifix_fb1 0 {vdd - 0.4}
Vfixfb2 ifix_fb2 0 {vdd - 0.4}
Vfixref1 ifix_ref1 0 {vdd - 0.4}
Vfixref2 ifix_ref2 0 {vdd - 0.4}

* open loop with the load, the dc level closed through a huge inductor
Vopen inp1 vref dc 0 ac 1
XOTA1 inp1 inn1 out1 ib_tail1 ib_casc1 pd vdd 0 lufba_ota
Cload out1 0 2p
Lloop out1 inn1 1e15
Cloop inn1 0 1e3

* transconductance into the held output, driven on the inverting input
Vgm inn2 inn1 dc 0 ac 1
XOTA2 vref inn2 out2 ib_tail2 ib_casc2 pd vdd 0 lufba_ota
Vsense out2 held 0
Lhold out1 held 1e15
Chold held 0 1e3

.option reltol=1e-5 abstol=1e-16

.control
set num_threads=1
* gain, unity-gain frequency, transconductance and input capacitance
ac dec 10 10m 100Meg
meas ac gain find vm(out1) at=10m
meas ac ugf_hz when vdb(out1)=0
let current = i(Vsense)
meas ac gm find vm(current) at=10
let input = i(Vgm)
let input_capacitance = abs(imag(input)) / (2 * pi * frequency)
meas ac c_in find input_capacitance at=1k
echo "gain = $&gain"
echo "ugf_hz = $&ugf_hz"
echo "gm = $&gm"
echo "c_in = $&c_in"

.endc
.end
