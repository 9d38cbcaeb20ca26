.subckt lufba_pr a b icode ifix pd vdd vss

* power-down polarity
XPDI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small, drives three pull-ups
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* fixed tail reference, 8 tail units
XFIXD1 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; eight units share the 40 nA of the pin
XFIXD2 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD3 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD4 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD5 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD6 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD7 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD8 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXO ifix pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; turns the tails off in power-down

* code reference, 10 code units, and its copy into the nmos sink reference
XCODD1 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; 25 units share (code + 1) x 10 nA, so a segment's code tail of four is 0.1 nA a step
XCODD2 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD3 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD4 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD5 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD6 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD7 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD8 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD9 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD10 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD11 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD12 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD13 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD14 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD15 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD16 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD17 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD18 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD19 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD20 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD21 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD22 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD23 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD24 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD25 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODO icode pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCODC1 vncode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; two units, 0.8 nA a code step into the sink reference
XCODC2 vncode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSNKD1 vncode vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; two units, so one sink unit is 0.4 nA a code step
XSNKD2 vncode vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSNKO vncode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* chain of eight segments, 37.5 mV each at a 300 mV swing. the eight resistor devices form one diffusion strip,
* so every inner node is one shared contacted diffusion and each end one end diffusion
XS1 a n1 ifix icode vncode pd vdd vss lufba_pr_end_shared
XS2 n1 n2 ifix icode vncode pd vdd vss lufba_pr_shared_shared
XS3 n2 n3 ifix icode vncode pd vdd vss lufba_pr_shared_shared
XS4 n3 n4 ifix icode vncode pd vdd vss lufba_pr_shared_shared
XS5 n4 n5 ifix icode vncode pd vdd vss lufba_pr_shared_shared
XS6 n5 n6 ifix icode vncode pd vdd vss lufba_pr_shared_shared
XS7 n6 n7 ifix icode vncode pd vdd vss lufba_pr_shared_shared
XS8 n7 b ifix icode vncode pd vdd vss lufba_pr_shared_end
.ends lufba_pr

* a shared diffusion is split between its two devices, half its area and its perimeter each
.subckt lufba_pr_end_shared left right vpfix vpcode vncode pd vdd vss
XD left right g vpfix vpcode vncode pd vdd vss lufba_pr_drive
XR right g left vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.063 as=0.1218 pd=0.72 ps=1.42 ; one device, the longest the kit bins, so the chain has no diffusion but its nine nodes
.ends lufba_pr_end_shared

.subckt lufba_pr_shared_end left right vpfix vpcode vncode pd vdd vss
XD left right g vpfix vpcode vncode pd vdd vss lufba_pr_drive
XR right g left vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.063 pd=1.42 ps=0.72
.ends lufba_pr_shared_end

.subckt lufba_pr_shared_shared left right vpfix vpcode vncode pd vdd vss
XD left right g vpfix vpcode vncode pd vdd vss lufba_pr_drive
XR right g left vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.063 as=0.063 pd=0.72 ps=0.72
.ends lufba_pr_shared_shared

.subckt lufba_pr_drive left right g vpfix vpcode vncode pd vdd vss

* every well is on vdd. the pair and the upper diode share one unit and cancel, and so do the lower diode and the resistor device

* averaging pair on the segment's ends
XPL1 vss left y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small units, since their gate-to-well capacitance loads the chain. three a side keep 0.09 V on the tail at ss_cold
XPL2 vss left y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPL3 vss left y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR1 vss right y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR2 vss right y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR3 vss right y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail, fixed part for the pair plus the code part that the diodes take
XTF1 t1 vpfix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units in series, about 1.2 nA for the pair
XTF2 t2 vpfix t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTF3 t3 vpfix t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTF4 y vpfix t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC1 c1 vpcode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units in series, 0.1 nA a code step
XTC2 c2 vpcode c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC3 c3 vpcode c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC4 y vpcode c3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two diodes carrying the code current
XDA1 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eight units, the pair's unit, at a density that stays saturated at fs_hot
XDA2 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA3 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA4 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA5 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA6 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA7 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA8 m m y vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDB1 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight units of the resistor device, with the 0.1 nA code step they set code 0 near 0.3 Hz
XDB2 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB3 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB4 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB5 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB6 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB7 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB8 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK1 g vncode k1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units in series, the code part of the tail
XSK2 k1 vncode k2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK3 k2 vncode k3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK4 k3 vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate to vss in power-down, so the chain's inner nodes reset
XRST g pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small, its leakage is far below the code current
.ends lufba_pr_drive
