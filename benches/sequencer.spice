* the bench's clock source drives clocksource
Rclock clocksource clock 1k
Cclock clock 0 5f

* reset pulse, which must start high so the flops see a falling edge
Vreset resetsource 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 40u 0 40.02u {vdd})
Rreset resetsource reset 1k
Creset reset 0 5f
Renable enablesource enable 10k
Cenable enable 0 5f

* one threshold at mid supply, because an unknown level between two thresholds would clock the flops twice
Abridgein [clock reset enable] [clocklogic resetlogic enablelogic] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
Asequencer [clocklogic resetlogic enablelogic] [pdlogic fslogic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["lufba_seq.vvp"]
Abridgeout [pdlogic fslogic] [pdbridge fsbridge] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* kit buffers between the sequencer and the amplifier
Xpdbuffer pdbridge vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
Xfsbuffer fsbridge vss vss vdd vdd fs sky130_fd_sc_hd__buf_2
