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
XCODD1 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; ten units share (code + 1) x 10 nA
XCODD2 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD3 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD4 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD5 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD6 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD7 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD8 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD9 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODD10 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODO icode pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCODC1 vncode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; two units, 2 nA a code step into the sink reference
XCODC2 vncode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSNKD1 vncode vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; two units, so one sink unit is 1 nA a code step
XSNKD2 vncode vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSNKO vncode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* chain of eight segments, 37.5 mV each at a 300 mV swing
XS1 a n1 ifix icode vncode pd vdd vss lufba_pr_segment
XS2 n1 n2 ifix icode vncode pd vdd vss lufba_pr_segment
XS3 n2 n3 ifix icode vncode pd vdd vss lufba_pr_segment
XS4 n3 n4 ifix icode vncode pd vdd vss lufba_pr_segment
XS5 n4 n5 ifix icode vncode pd vdd vss lufba_pr_segment
XS6 n5 n6 ifix icode vncode pd vdd vss lufba_pr_segment
XS7 n6 n7 ifix icode vncode pd vdd vss lufba_pr_segment
XS8 n7 b ifix icode vncode pd vdd vss lufba_pr_segment
.ends lufba_pr

.subckt lufba_pr_segment left right vpfix vpcode vncode pd vdd vss

* every well is on vdd. the pair and the upper diode share one unit and cancel, and so do the lower diode and the resistor units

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
XTC1 c1 vpcode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units in series, about 0.3 nA a code step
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
XDB1 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; eight units, the resistor's unit, set code 0 near 0.3 Hz
XDB2 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB3 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB4 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB5 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB6 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB7 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB8 g g m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK1 g vncode k1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units in series, the code part of the tail
XSK2 k1 vncode k2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK3 k2 vncode k3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK4 k3 vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate to vss in power-down, so the chain's inner nodes reset
XRST g pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small, its leakage is far below the code current

* resistor
XR1 r1 g left vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; eight units in series
XR2 r2 g r1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 r3 g r2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 r4 g r3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5 r5 g r4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR6 r6 g r5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR7 r7 g r6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR8 right g r7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lufba_pr_segment
