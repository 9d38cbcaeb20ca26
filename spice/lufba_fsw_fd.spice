.subckt lufba_fsw_fd xn xp outp outn sense ref fs fsb pd pdb vdd vss

* s1 and s2 are exact copies with the drain on the amplifier input, so the junctions on xn and xp match;
* pmos alone, because an nmos drain on an input leaks six times a pmos one into the substrate at 70 c,
* and the switches only pass levels near vref, where a low-threshold pmos is on at every corner
xs1p xn fsb outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum width for the least junction on the input
xs2p xp fsb outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* s3 holds both outputs at vref in power-down
xs3pn outp pd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, it holds the outputs only while the OTA is off
xs3pp outp pdb ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs3nn outn pd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs3np outn pdb ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* s4 sets the common-mode sense node to vref in power-down while s3 holds the outputs there, so every window
* starts with the sense capacitors empty
xs4p sense pdb ref ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, its well on vref leaves no biased junction on the sense node

.ends lufba_fsw_fd
