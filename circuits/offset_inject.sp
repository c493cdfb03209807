* Offset injection pair
.subckt offset_inject outp outn ctrl ref nbias vss

* steering pair
* ctrl pulls on outn, so a rising op-amp output raises outp - outn and the loop is negative.
XM1 outn ctrl tail vss sg13_lv_nmos w=60u l=0.5u ng=12 $ 90 % steered by a 0.18 V ctrl step, tail keeps 0.3 V at ss_cold
XM2 outp ref tail vss sg13_lv_nmos w=60u l=0.5u ng=12

* tail
XMt tail nbias vss vss sg13_lv_nmos w=50u l=0.5u ng=10 $ 10 unit fingers, 0.5 mA
.ends
