.subckt lufba_pr a b icode ifix pd vdd vss

* power-down polarity
XPDI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* fixed tail reference, 8 tail units
XFIXD1 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD2 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD3 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD4 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD5 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD6 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD7 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXD8 ifix ifix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XFIXO ifix pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* code reference, 10 code units, and its copy into the nmos sink reference
XCODD1 icode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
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
XCODC1 vncode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCODC2 vncode icode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSNKD1 vncode vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSNKD2 vncode vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSNKO vncode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* chain of eight segments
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
XP1 vss left y y sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XP2 vss right y y sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6

* tail, fixed part for the pair plus the code part that the diodes take
XTF1 t1 vpfix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTF2 t2 vpfix t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTF3 t3 vpfix t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTF4 y vpfix t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTC1 c1 vpcode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTC2 c2 vpcode c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTC3 c3 vpcode c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XTC4 y vpcode c3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6

* two diodes carrying the code current
XD1 m m y y sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.6 ps=2.6
XD2 g g m m sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSK1 g vncode k1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSK2 k1 vncode k2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSK3 k2 vncode k3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSK4 k3 vncode vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6

* gate to vss in power-down, so the chain's inner nodes reset
XRST g pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* back-to-back halves with the well at their common node
XH1 h1 g left mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH2 mid g h1 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH3 mid g h2 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XH4 h2 g right mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends lufba_pr_segment
