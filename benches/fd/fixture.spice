.include spice/lufba_fd.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* the 1 ua reference as the output of an upstream pmos mirror, with its compliance, so that it stops when
* the bias block opens its path in power-down; the mirror's diode and output have supplies of their own,
* which keep the reference out of the running supply current and let its output branch be counted in power-down
* w=10 l=10 so that the mirror's own mismatch barely moves the reference
Vbiassupply biassupply 0 {vdd}
Vbiasoutput biasoutput 0 {vdd}
Ibias biasgate 0 1u
XBIASD biasgate biasgate biassupply biassupply sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBIASO ibias biasgate biasoutput biasoutput sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference buffer output
Vref refsource 0 {vdd/2}
Rref refsource vref 1k

* two electrodes, each 51 kohm parallel 47 nf in series with its offset; offset is the differential part and
* cmoffset the common-mode part, and each signal source sits between its elbase and elsource
Voffsetp elbasep 0 {vdd/2 + cmoffset + offset/2}
Relp elsourcep vinp 51k
Celp elsourcep vinp 47n
Voffsetn elbasen 0 {vdd/2 + cmoffset - offset/2}
Reln elsourcen vinn 51k
Celn elsourcen vinn 47n

* static code pins
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
Vcode0 code0source 0 {bit0*vdd}
Rcode0 code0source code0 1k
Vcode1 code1source 0 {bit1*vdd}
Rcode1 code1source code1 1k
Vcode2 code2source 0 {bit2*vdd}
Rcode2 code2source code2 1k
Vcode3 code3source 0 {bit3*vdd}
Rcode3 code3source code3 1k
