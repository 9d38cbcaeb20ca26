.subckt lufba_fsw inn out inp ref fs fsb pd pdb vdd vss

* s1 and s2 are exact copies, with the drain on the amplifier input so the junctions there match
* pmos alone, because an nmos drain on the input leaks six times a pmos one into the substrate at 70 c;
* both switches only ever pass vref, where a low-threshold pmos is on at every corner
xs1p inn fsb out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum width for the least junction on the input
xs2p inp fsb ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* s3 holds vout at vref in power-down
xs3n out pd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs3p out pdb ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends
