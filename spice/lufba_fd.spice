.include spice/lufba_core_fd.spice

.subckt lufba_fd vinp vinn vref voutp voutn ibias pd fs code0 code1 code2 code3 vdd vss

* input inverters, two in a row for both polarities
XPDA pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 ; twice the nmos width for even edges, long against leakage in power-down at 70 C
XPDB pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPDC pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPDD pdi pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XFSA fsb fs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XFSB fsb fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XFSC fsi fsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XFSD fsi fsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC0A c0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC0B c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC0C c0i c0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC0D c0i c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC1A c1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC1B c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC1C c1i c1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC1D c1i c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC2A c2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC2B c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC2C c2i c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC2D c2i c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC3A c3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC3B c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XC3C c3i c3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
XC3D c3i c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* estimated wire loads of the control lines that cross to the core
CWPD pdi vss 10f
CWFS fsi vss 10f

* bias, dac and core; the dac's two matched outputs feed the two chains
XBIAS ibias pdi ib_tail ib_casc iunit ifix_p ifix_n vdd vss lufba_bias
XDAC iunit c0i c1i c2i c3i pdi icode_p icode_n vdd vss lufba_idac
XCORE vinp vinn vref voutp voutn voutp voutn ib_tail ib_casc icode_p icode_n ifix_p ifix_n fsi fsb pdi pdb vdd vss lufba_core_fd
.ends lufba_fd
