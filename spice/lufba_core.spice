.subckt lufba_core vin vref vout amp ib_tail ib_casc icode_fb icode_ref ifix_fb ifix_ref fs fsb pd pdb vdd vss

* amp is the OTA output, brought out apart from vout so that a bench can open the loop there; the next level joins them
XOTA xp xn amp ib_tail ib_casc pd vdd vss lufba_ota
XNET vin vref vout xn xp icode_fb icode_ref ifix_fb ifix_ref fs fsb pd pdb vdd vss lufba_network
.ends lufba_core

.subckt lufba_network vin vref vout xn xp icode_fb icode_ref ifix_fb ifix_ref fs fsb pd pdb vdd vss

* pseudo-resistors and switches
XPR xn vout icode_fb ifix_fb pd vdd vss lufba_pr
XPRREF xp vref icode_ref ifix_ref pd vdd vss lufba_pr
XSW xn vout xp vref fs fsb pd pdb vdd vss lufba_fsw

* c1, 20 units of 0.5 pf, top plates on the inverting node
XC1A xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1B xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1C xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1D xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1E xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1F xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1G xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1H xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1I xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1J xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1K xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1L xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1M xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1N xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1O xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1P xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1Q xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1R xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1S xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1T xn vin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* c2, 2 units
XC2A xn vout sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC2B xn vout sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* c1 copy on the non-inverting node, to vref
XC3A xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3B xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3C xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3D xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3E xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3F xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3G xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3H xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3I xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3J xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3K xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3L xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3M xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3N xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3O xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3P xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3Q xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3R xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3S xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC3T xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* c2 copy on the non-inverting node
XC4A xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC4B xp vref sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends lufba_network
