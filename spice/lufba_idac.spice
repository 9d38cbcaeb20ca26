.subckt lufba_idac_unit drain gate switch vss
* steering switch in series above the sink, long to keep its off leakage small at ff_hot
xswitch drain switch mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* self-cascode sink, lvt top so the long bottom device stays saturated
xtop mid gate tap vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* 24 um2 of gate for matching at 10 na
xbottom tap gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
.ends

.subckt lufba_idac iunit code0 code1 code2 code3 pd out_fb out_ref vdd vss

* local power-down inverter
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xgatepd iunit pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* input diode, two units for the 20 na input
xdiode1 iunit iunit pdb vss lufba_idac_unit
xdiode2 iunit iunit pdb vss lufba_idac_unit

* out_fb
xfbon out_fb iunit pdb vss lufba_idac_unit
xfb0 out_fb iunit code0 vss lufba_idac_unit
xfb1a out_fb iunit code1 vss lufba_idac_unit
xfb1b out_fb iunit code1 vss lufba_idac_unit
xfb2a out_fb iunit code2 vss lufba_idac_unit
xfb2b out_fb iunit code2 vss lufba_idac_unit
xfb2c out_fb iunit code2 vss lufba_idac_unit
xfb2d out_fb iunit code2 vss lufba_idac_unit
xfb3a out_fb iunit code3 vss lufba_idac_unit
xfb3b out_fb iunit code3 vss lufba_idac_unit
xfb3c out_fb iunit code3 vss lufba_idac_unit
xfb3d out_fb iunit code3 vss lufba_idac_unit
xfb3e out_fb iunit code3 vss lufba_idac_unit
xfb3f out_fb iunit code3 vss lufba_idac_unit
xfb3g out_fb iunit code3 vss lufba_idac_unit
xfb3h out_fb iunit code3 vss lufba_idac_unit

* out_ref
xrefon out_ref iunit pdb vss lufba_idac_unit
xref0 out_ref iunit code0 vss lufba_idac_unit
xref1a out_ref iunit code1 vss lufba_idac_unit
xref1b out_ref iunit code1 vss lufba_idac_unit
xref2a out_ref iunit code2 vss lufba_idac_unit
xref2b out_ref iunit code2 vss lufba_idac_unit
xref2c out_ref iunit code2 vss lufba_idac_unit
xref2d out_ref iunit code2 vss lufba_idac_unit
xref3a out_ref iunit code3 vss lufba_idac_unit
xref3b out_ref iunit code3 vss lufba_idac_unit
xref3c out_ref iunit code3 vss lufba_idac_unit
xref3d out_ref iunit code3 vss lufba_idac_unit
xref3e out_ref iunit code3 vss lufba_idac_unit
xref3f out_ref iunit code3 vss lufba_idac_unit
xref3g out_ref iunit code3 vss lufba_idac_unit
xref3h out_ref iunit code3 vss lufba_idac_unit

.ends
