.subckt lufba_bias ibias pd ib_tail ib_casc iunit ifix_fb ifix_ref vdd vss

* local power-down inverter, half-micron length for low leakage
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* reference switch
* one regular pmos, because ncasc sits near 1 v at ss_cold where an nmos cannot pass 1 ua, and an lvt gate
* leaks tens of nanoamperes of the reference into the pulled-down ncasc at ff_hot in power-down
* l=1 for low off leakage, and wide so that ibias stays near ncasc, within the compliance of the reference
xrefsw ibias pd ncasc vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* stacked reference diodes
* 100 fingers of 10 na, so every nmos output is a whole number of the same finger
* l=8 mirror fingers for matching and output resistance, wide lvt cascode fingers for a low stack
xrefcasc ncasc ncasc nmirror vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=100 ad=58 as=58 pd=458 ps=458
xref nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=100 l=8 nf=100 ad=29 as=29 pd=258 ps=258

* power-down pulls both gate lines low
xcascpd ncasc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmirrorpd nmirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ib_tail, 25 fingers for 250 na
xtail tailx nmirror vss vss sky130_fd_pr__nfet_01v8 w=25 l=8 nf=25 ad=7.25 as=7.25 pd=64.5 ps=64.5
xtailc ib_tail ncasc tailx vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5

* ifix_fb and ifix_ref, 4 fingers for 40 na, 32 um2 of mirror gate each
xfixfb fixfbx nmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xfixfbc ifix_fb ncasc fixfbx vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xfixref fixrefx nmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xfixrefc ifix_ref ncasc fixrefx vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* 100 na into the pmos stack, 10 fingers
xmid midx nmirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xmidc pcasc ncasc midx vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8

* stacked pmos diodes, 10 fingers of 10 na
* lvt throughout, because two regular vsg leave the nmos cascode below no headroom at ss_cold
* w=8 l=4 mirror fingers give 32 um2 for iunit matching at a low vsg, and w=8 l=0.5 cascode fingers
* keep 0.1 v on the nmos cascode below at ss_cold and sf_cold
* at fs_hot the lvt diode runs on under 0.1 v of vsg and is short of saturation, so the sourced outputs read about 6% high there
xpdiode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8
xpdiodec pcasc pcasc pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8
xpmirrorpd pmirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpcascpd pcasc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ib_casc, 25 fingers for 250 na
xcasc cascx pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=25 ad=58 as=58 pd=414.5 ps=414.5
xcascc cascd pcasc cascx vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=25 ad=58 as=58 pd=414.5 ps=414.5

* iunit, 2 fingers for 20 na
xunit unitx pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xunitc unitd pcasc unitx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* output cuts
* the lvt sources leak several na at ff_hot with their gates at vdd, so a regular nmos opens each output
* l=1 for low off leakage, on-resistance is of no concern at these currents
xcascsw ib_casc pdb cascd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xunitsw iunit pdb unitd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends
