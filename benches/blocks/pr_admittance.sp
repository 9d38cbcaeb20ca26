lufba_pr input admittance at 50 Hz over the chain's conductance, far end at ac ground
.param code=0
.option reltol=1e-5 abstol=1e-16

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias block and dac on a 1 ua bench reference, the ota's bias pins held at their running levels
Vrail rail 0 {vdd}
Ibias rail ibias 1u
Vtail ib_tail 0 {vdd - 0.6}
Vcasc ib_casc 0 0.6
XBIAS ibias pd ib_tail ib_casc iunit ifix_fb ifix_ref vdd 0 lufba_bias
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
Vcode0 code0 0 {bit0*vdd}
Vcode1 code1 0 {bit1*vdd}
Vcode2 code2 0 {bit2*vdd}
Vcode3 code3 0 {bit3*vdd}
XDAC iunit code0 code1 code2 code3 pd icode_fb icode_ref vdd 0 lufba_idac

* the chain and its partner on the dac's other output, as the two chains of the fd core
Vfar far 0 {vdd/2}
Vdrive drive 0 dc {vdd/2} ac 1
Vdriveref driveref 0 dc {vdd/2} ac 1
XPR drive far icode_fb ifix_fb pd vdd 0 lufba_pr
XPRREF driveref far icode_ref ifix_ref pd vdd 0 lufba_pr

* a third chain on ideal currents of the code's values, which leaves the dac's and the bias block's mismatch out
Vdriveideal driveideal 0 dc {vdd/2} ac 1
Icodeideal icodeideal 0 {(code + 1) * 10n}
Ifixideal ifixideal 0 40n
XPRIDEAL driveideal far icodeideal ifixideal pd vdd 0 lufba_pr

.control
set num_threads=1
save vdrive#branch vdriveref#branch vdriveideal#branch

* 1 mhz gives the chain's conductance, far below its rc line's own corner near 2 hz
ac lin 1 1m 1m
let g = real(-vdrive#branch)
let gref = real(-vdriveref#branch)
let gideal = real(-vdriveideal#branch)
ac lin 1 50 50
let y = -vdrive#branch
let yref = -vdriveref#branch
let yideal = -vdriveideal#branch
let g = ac1.g
let gref = ac1.gref
let gideal = ac1.gideal

let g_ps = g * 1e12
let y_re_ps = real(y) * 1e12
let y_im_ps = imag(y) * 1e12
let y_re_over_g = real(y) / g
let y_im_over_g = imag(y) / g
echo "g_ps = $&g_ps"
echo "y_re_ps = $&y_re_ps"
echo "y_im_ps = $&y_im_ps"
echo "y_re_over_g = $&y_re_over_g"
echo "y_im_over_g = $&y_im_over_g"

* difference between the two chains on the dac's matched outputs, over their mean conductance
let dy_re_over_g = real(y - yref) / ((g + gref) / 2)
let dy_im_over_g = imag(y - yref) / ((g + gref) / 2)
echo "dy_re_over_g = $&dy_re_over_g"
echo "dy_im_over_g = $&dy_im_over_g"

let g_ideal_ps = gideal * 1e12
let y_re_ideal_ps = real(yideal) * 1e12
let y_im_ideal_ps = imag(yideal) * 1e12
echo "g_ideal_ps = $&g_ideal_ps"
echo "y_re_ideal_ps = $&y_re_ideal_ps"
echo "y_im_ideal_ps = $&y_im_ideal_ps"
.endc
.end
