.include spice/lufba.spice

* supply, the reference current has its own source so it stays out of the supply current
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbiassupply biassupply 0 {vdd}
Ibias biassupply ibias 1u

* reference buffer output
Vref refsource 0 {vdd/2}
Rref refsource vref 1k

* electrode and its offset, the signal source sits between elbase and elsource
Voffset elbase 0 {vdd/2 + offset}
Rel elsource vin 51k
Cel elsource vin 47n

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
