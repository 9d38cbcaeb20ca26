lufba_idac output currents at every code, each step against the mean step (dnl) and the smallest step ratio
* klu, because sparse stops short or fails on the nanoampere mirrors at this gmin and tolerance
.option reltol=1e-5 abstol=1e-16 klu

Vdd vdd 0 {vdd}
Iunit vdd iunit 20n
Vpd pd 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0

* pseudo-resistor diodes hold both outputs near vdd - 0.4
Vfb out_fb 0 {vdd - 0.4}
Vref out_ref 0 {vdd - 0.4}

X1 iunit code0 code1 code2 code3 pd out_fb out_ref vdd 0 lufba_idac

.control
set num_threads=1
let supply = @Vdd[dc]
let fb = vector(16)
let ref = vector(16)
let index = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter Vcode0 dc = supply * ($code % 2)
  alter Vcode1 dc = supply * (floor($code / 2) % 2)
  alter Vcode2 dc = supply * (floor($code / 4) % 2)
  alter Vcode3 dc = supply * (floor($code / 8) % 2)
  op
  let fb[index] = -i(Vfb)
  let ref[index] = -i(Vref)
  let index = index + 1
end

* steps in units of the mean step of each output, and the worst over both
let fb_lsb = (fb[15] - fb[0]) / 15
let ref_lsb = (ref[15] - ref[0]) / 15
let dnl = 0
let step_min = 1e30
let index = 1
repeat 15
  let fb_dnl = abs((fb[index] - fb[index - 1]) / fb_lsb - 1)
  let ref_dnl = abs((ref[index] - ref[index - 1]) / ref_lsb - 1)
  let dnl = max(dnl, max(fb_dnl, ref_dnl))
  let step_min = min(step_min, min(fb[index] / fb[index - 1], ref[index] / ref[index - 1]))
  let index = index + 1
end
let fb_code0_na = fb[0] * 1e9
let fb_code15_na = fb[15] * 1e9
let fb_ref_ratio_code15 = fb[15] / ref[15]
echo "dnl_max_lsb = $&dnl"
echo "step_ratio_min = $&step_min"
echo "fb_code0_na = $&fb_code0_na"
echo "fb_code15_na = $&fb_code15_na"
echo "fb_ref_ratio_code15 = $&fb_ref_ratio_code15"
.endc
.end
