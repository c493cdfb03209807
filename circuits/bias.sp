* Bias reference
.subckt bias ibias nbias vref vdd vss

* reference, two unit fingers
XRs ibias nbias vss rppd w=2u l=0.5u $ strap, carries no DC current
XM1 drain nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ 50 uA a finger, as in every tail
XCb nbias vss cap_cmim w=40u l=40u $ quiet nbias for every tail

* Drop the reference drain to about 0.24 V, where the tails run, against CLM error.
* The drop must follow Vgs over corners: rhigh rises when cold, the triode NMOS when slow or hot.
XRd ibias mid vss rhigh w=2u l=2.4u $ with XMd, drain 0.235-0.249 V over the corners
XMd mid vdd drain vss sg13_lv_nmos w=8u l=0.5u

* inject reference, about 20 uA
XRt vdd vref vss rhigh w=1u l=10u $ 15 kohm units, 20 uA at tt
XRb1 vref div1 vss rhigh w=1u l=10u $ three units under one, vref = 0.75 vdd
XRb2 div1 div2 vss rhigh w=1u l=10u
XRb3 div2 vss vss rhigh w=1u l=10u
.ends
