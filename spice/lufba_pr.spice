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

* estimated wire loads of the bias lines along the chain
CWF ifix vss 10f
CWC icode vss 10f
CWN vncode vss 10f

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

* averaging pair on the segment's ends
XP1 vss left y y sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; long against drain-induced barrier lowering, small because its gate capacitance on the chain adds second harmonic
XP2 vss right y y sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6

* tail, fixed part for the pair plus the code part that the diodes take
XTF1 t1 vpfix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; four units in series, about 1.6 nA for the pair
XTF2 t2 vpfix t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTF3 t3 vpfix t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTF4 y vpfix t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTC1 c1 vpcode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; four units in series, about 0.3 nA a code step, small against the pair so mismatch with the sink stays small
XTC2 c2 vpcode c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTC3 c3 vpcode c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTC4 y vpcode c3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6

* two diodes carrying the code current
XD1 m m y y sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; its density against the pair's sets the segment current at 0.3 Hz for code 0 at tt
XD2 g g m m sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSK1 g vncode k1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; four units in series, the code part of the tail
XSK2 k1 vncode k2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSK3 k2 vncode k3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSK4 k3 vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6

* gate to vss in power-down, so the chain's inner nodes reset
XRST g pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small, its leakage is far below the code current

* back-to-back halves with the well at their common node
XH1 h1 g left mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; narrow and long, two in series a half, for a low current density
XH2 mid g h1 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH3 mid g h2 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH4 h2 g right mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends lufba_pr_segment
