* High-frequency CTLE stage
.subckt ctle_hf inp inn outp outn hf0 hf1 hf2 nbias vdd vss

* loads
XRp vdd outp vss rppd w=4u l=6.3u $ 427 ohm, 0.27 V drop at tt (ctle_ac)
XRn vdd outn vss rppd w=4u l=6.3u

* input pair
XM1 outn inp sp vss sg13_lv_nmos w=60u l=0.13u ng=6 $ gm 8.1 mS (ctle_ac operating point, tt), for DC gain above 0.6 at code 7
XM2 outp inn sn vss sg13_lv_nmos w=60u l=0.13u ng=6

* tails
XMtp sp nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12 $ 12 unit fingers, 0.6 mA
XMtn sn nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12

* degeneration at code 7
XRs sp sn vss rppd w=2u l=7.45u $ 1 kohm, code 7, hf zero near 120 MHz
* Cs in two equal halves with opposite plates, so that each side carries one
* bottom plate. Together they hold the 1.36 pF of one 30 um square, edges included.
XCsa sp sn cap_cmim w=21.2u l=21.2u
XCsb sn sp cap_cmim w=21.2u l=21.2u

* Branches of 2, 4 and 8 mS beside the 1 mS of Rs give 1000, 333, 200, 143,
* 111, 91, 77 and 67 ohm for codes 7 down to 0. Fast corners want little hf
* boost, so the low codes reach down to where the eye gets worse again, and the
* best hf code stays inside the range at every corner.
* Each branch resistor is split around its switch, so that the switch sits at
* the source common mode and its Ron stays the same on both sides.
XRa0 sp a0 vss rppd w=8u l=5.29u $ branch 0, 500 ohm with the switch
XS0 a0 g0 b0 vss sg13_lv_nmos w=10u l=0.13u $ Ron about 140 ohm at tt
XRb0 b0 sn vss rppd w=8u l=5.29u
XRa1 sp a1 vss rppd w=8u l=2.51u $ branch 1, 250 ohm
XS1 a1 g1 b1 vss sg13_lv_nmos w=20u l=0.13u ng=2
XRb1 b1 sn vss rppd w=8u l=2.51u
XRa2 sp a2 vss rppd w=8u l=1.12u $ branch 2, 125 ohm
XS2 a2 g2 b2 vss sg13_lv_nmos w=40u l=0.13u ng=4
XRb2 b2 sn vss rppd w=8u l=1.12u

* code inverters
XP0 g0 hf0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN0 g0 hf0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 g1 hf1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1 g1 hf1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 g2 hf2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 g2 hf2 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
