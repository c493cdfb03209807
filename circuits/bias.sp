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

* inject reference, vdd less a fixed drop
* Four unit fingers in series follow the reference over the corners, and their
* output conductance lets vref follow vdd within 2 %.
XRt vdd vref vss rppd w=1u l=70u $ 18.2 kohm, 0.25 V at tt
XMr1 vref nbias s1 vss sg13_lv_nmos w=5u l=0.5u $ 14 uA at tt
XMr2 s1 nbias s2 vss sg13_lv_nmos w=5u l=0.5u
XMr3 s2 nbias s3 vss sg13_lv_nmos w=5u l=0.5u
XMr4 s3 nbias vss vss sg13_lv_nmos w=5u l=0.5u
.ends
