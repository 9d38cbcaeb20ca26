.subckt lufba_core_fd vinp vinn vref voutp voutn ampp ampn ib_tail ib_casc icode_p icode_n ifix_p ifix_n fs fsb pd pdb vdd vss

* ampp and ampn are the OTA outputs, brought out apart from voutp and voutn so that a bench can open both loops
* there; the next level joins them
XOTA xp xn ampp ampn sense vref ib_tail ib_casc pd vdd vss lufba_ota_fd
XNET vinp vinn vref voutp voutn xn xp sense icode_p icode_n ifix_p ifix_n fs fsb pd pdb vdd vss lufba_network_fd
.ends lufba_core_fd

.subckt lufba_network_fd vinp vinn vref voutp voutn xn xp sense icode_p icode_n ifix_p ifix_n fs fsb pd pdb vdd vss

* xn closes to voutp and xp to voutn, so voutp - voutn = -(c1/c2)(vinp - vinn)
XPRP xn voutp icode_p ifix_p pd vdd vss lufba_pr
XPRN xp voutn icode_n ifix_n pd vdd vss lufba_pr
XSW xn xp voutp voutn sense vref fs fsb pd pdb vdd vss lufba_fsw_fd

* c1 on each side, 20 units of 0.5 pf, top plates on the inputs
XC1PA xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PB xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PC xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PD xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PE xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PF xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PG xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PH xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PI xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PJ xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PK xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PL xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PM xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PN xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PO xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PP xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PQ xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PR xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PS xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1PT xn vinp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NA xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NB xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NC xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1ND xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NE xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NF xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NG xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NH xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NI xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NJ xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NK xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NL xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NM xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NN xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NO xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NP xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NQ xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NR xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NS xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC1NT xp vinn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* c2 on each side, 2 units
XC2PA xn voutp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC2PB xn voutp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC2NA xp voutn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XC2NB xp voutn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* common-mode sense, 2 units a side from each output to the sense node, top plates on the sense node; capacitive,
* so that it neither loads the outputs nor puts a dc path on them, since a gate-input sense has no headroom at
* 0.3 V a side at ss_cold, a linear resistive one would load the outputs, and the conductance of a
* diode-connected pair from each output spans five decades over the corners
XCSPA sense voutp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 ; 1 pF a side swamps the common-mode pair's gates on the sense node
XCSPB sense voutp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCSNA sense voutn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCSNB sense voutn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends lufba_network_fd
