* Offset injection pair
.subckt offset_inject outp outn ctrl ref nbias vdd vss

* gate filters
* Both gates sit on 11.3 pF to vdd, so supply ripple reaches them alike.
XR1 ctrl ctrlf vss rhigh w=0.5u l=43.3u $ 140 kohm, pole at 100 kHz, cancelled by the integrator's lead
XC1a ctrlf vdd cap_cmim w=61.5u l=61.5u
XC1b ctrlf vdd cap_cmim w=61.5u l=61.5u
XR2 ref reff vss rhigh w=0.5u l=463u $ 1.5 Mohm, pole at 9.4 kHz against the residual ripple of vref
XC2a reff vdd cap_cmim w=61.5u l=61.5u
XC2b reff vdd cap_cmim w=61.5u l=61.5u

* Let each gate follow la1's output through its gate-drain capacitance above 50 MHz.
* This keeps la1's shelf from 2.53 to 2.24 near 200 MHz, with which the codes were chosen.
XRg1 ctrlf ctrlg vss rhigh w=1u l=3.3u $ 5 kohm
XRg2 reff refg vss rhigh w=1u l=3.3u

* steering pair
* ctrl pulls on outn, so a rising op-amp output raises outp - outn and the loop is negative.
* Each side is degenerated to halve the pair's gm. A steered pair turns the
* supply's ripple into a differential current, and with three limiting stages
* after it the undegenerated pair gave -17.5 dB from vdd to the output at ss_cold.
XM1 outn ctrlg s1 vss sg13_lv_nmos w=60u l=0.5u ng=12 $ tail keeps 0.22 V at ss_cold
XM2 outp refg s2 vss sg13_lv_nmos w=60u l=0.5u ng=12
XRs1 s1 tail vss rppd w=2u l=2.3u $ about 300 ohm
XRs2 s2 tail vss rppd w=2u l=2.3u

* tail
XMt tail nbias vss vss sg13_lv_nmos w=50u l=0.5u ng=10 $ 10 unit fingers, 0.5 mA
.ends
