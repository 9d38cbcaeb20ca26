lufba_pr small-signal conductance at every code from the dac, at zero and at +-300 mV

* supply, reference current and controls
Vdd vdd 0 {vdd}
Vbiassupply biassupply 0 {vdd}
Ibias biassupply ibias 1u
Vpd pd 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0

* bias and dac as in lufba
XBIAS ibias pd ib_tail ib_casc iunit ifix_fb ifix_ref vdd 0 lufba_bias
XDAC iunit code0 code1 code2 code3 pd icode_fb icode_ref vdd 0 lufba_idac

* the other outputs, held where the ota and PR' hold them
Vtail ib_tail 0 {vdd - 0.6}
Vcasc ib_casc 0 0.6
Vfixref ifix_ref 0 {vdd - 0.4}
Vcoderef icode_ref 0 {vdd - 0.4}

* pseudo-resistor from vref, its other end moved by vacross
Vref vref 0 {vdd/2}
Vacross b vref dc 0 ac 1
XPR vref b icode_fb ifix_fb pd vdd 0 lufba_pr

.option reltol=1e-5 abstol=1e-16

.control
set num_threads=1
let supply = @Vdd[dc]

* small-signal conductance at zero and at +-300 mV, every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter Vcode0 dc = supply * ($code % 2)
  alter Vcode1 dc = supply * (floor($code / 2) % 2)
  alter Vcode2 dc = supply * (floor($code / 4) % 2)
  alter Vcode3 dc = supply * (floor($code / 8) % 2)
  alter Vacross dc = 0
  ac lin 1 1m 1m
  let conductance = real(-i(Vacross))
  echo "conductance$code = $&conductance"
  alter Vacross dc = 0.3
  ac lin 1 1m 1m
  let conductance = real(-i(Vacross))
  echo "high$code = $&conductance"
  alter Vacross dc = -0.3
  ac lin 1 1m 1m
  let conductance = real(-i(Vacross))
  echo "low$code = $&conductance"
end
.endc
.end
