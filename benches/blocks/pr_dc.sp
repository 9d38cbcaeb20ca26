lufba_pr large-signal conductance, tuning ratio and bias-source headroom
.option reltol=1e-5 abstol=1e-16

Vdd vdd 0 {vdd}
Vref a 0 {vdd/2}
Vb b a 0
Vpd pd 0 0
Icode icode 0 10n
Ifix ifix 0 40n
X1 a b icode ifix pd vdd 0 lufba_pr

.control
set num_threads=1
let g = vector(2)
let index = 0
foreach code 0 15
  let icode_a = ($code + 1) * 10e-9
  alter Icode dc = icode_a
  dc Vb -0.32 0.32 0.005
  let ib = -i(Vb)
  let vd = v(b) - v(a)
  meas dc ip10 find ib when vd=0.01
  meas dc in10 find ib when vd=-0.01
  meas dc ip300 find ib when vd=0.3
  meas dc in300 find ib when vd=-0.3
  meas dc i0 find ib when vd=0

  * the current at zero volts is junction leakage of the chain, taken out of the large-signal ratios
  let g0 = (ip10 - in10) / 0.02
  let ratio_pos = (ip300 - i0) / 0.3 / g0
  let ratio_neg = (i0 - in300) / 0.3 / g0
  let fhp = g0 / (2 * pi * 1e-12)
  echo "g0_code$code = $&g0"
  echo "fhp_code$code = $&fhp"
  echo "ratio_pos_code$code = $&ratio_pos"
  echo "ratio_neg_code$code = $&ratio_neg"

  * worst headroom over the sweep, the end segment sees the full swing
  let tail = vecmin(v(vdd) - v(x1.xs8.xd.y))
  let sink = vecmin(v(x1.xs8.g))
  echo "tail_headroom_code$code = $&tail"
  echo "sink_headroom_code$code = $&sink"
  let g[index] = g0
  let index = index + 1
end
let tuning = g[1] / g[0]
echo "tuning_ratio = $&tuning"
.endc
.end
