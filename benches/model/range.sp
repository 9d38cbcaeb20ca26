lufba_ota open-loop gain against its output level with the 2 pF load

* supply and bias
Vdd vdd 0 {vdd}
Vbiassupply biassupply 0 {vdd}
Vpd pd 0 0
Vref vref 0 {vdd/2}
Ibias biassupply ibias 1u
XBIAS ibias pd ib_tail ib_casc iunit ifix_fb ifix_ref vdd 0 lufba_bias
Vunit iunit 0 0.6
Vfixfb ifix_fb 0 {vdd - 0.4}
Vfixref ifix_ref 0 {vdd - 0.4}

* a servo sets the input so that the output sits at vset
Vset vset 0 {vdd/2}
Bservo inp 0 v = v(vref) + 0.05 * tanh(100 * (v(vset) - v(out)))
XOTA inp vref out ib_tail ib_casc pd vdd 0 lufba_ota
Cload out 0 2p

.option reltol=1e-5 abstol=1e-16

.control
set num_threads=1
let top = @Vdd[dc] - 0.05
dc Vset 0.05 $&top 0.05
let gain = deriv(v(out)) / deriv(v(inp))
let index = 0
while index < length(gain)
  let level = v(out)[index]
  let slope = gain[index]
  echo "range $&level $&slope"
  let index = index + 1
end
.endc
.end
