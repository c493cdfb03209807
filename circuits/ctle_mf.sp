* Mid-frequency CTLE stage
.subckt ctle_mf inp inn outp outn mf0 mf1 mf2 nbias vdd vss

* loads
XRp vdd outp vss rppd w=4u l=6.3u $ 427 ohm, 0.28 V drop at tt (ctle_ac)
XRn vdd outn vss rppd w=4u l=6.3u

* The pair is wider than in ctle_hf to lower its Vgs, because its input sits one
* load drop below vdd. This keeps the tails 25 mV out of triode at ss_hot
* (ctle_ac operating point).
XM1 outn inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8
XM2 outp inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8

* tails
XMtp sp nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12 $ 12 unit fingers, 0.6 mA
XMtn sn nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12

* degeneration at code 7
XRs sp sn vss rppd w=2u l=12.85u $ 1.7 kohm, code 7, mf zero near 40 MHz
* Cs in two equal halves with opposite plates, as in ctle_hf, 2.4 pF in all.
XCsa sp sn cap_cmim w=28.27u l=28.27u
XCsb sn sp cap_cmim w=28.27u l=28.27u

* Each branch adds one code step of a fifth of Rs's conductance, so the codes
* give 1700, 1417, 1214, 1063, 944, 850, 773 and 708 ohm, 11 to 17 % apart
* around the chosen mf codes (3 to 5). Each branch resistor is split around its
* switch, as in ctle_hf.
XRa0 sp a0 vss rppd w=1u l=15.5u $ branch 0, 8.5 kohm with the switch
XS0 a0 g0 b0 vss sg13_lv_nmos w=4u l=0.13u
XRb0 b0 sn vss rppd w=1u l=15.5u
XRa1 sp a1 vss rppd w=1u l=7.28u $ branch 1, 4.25 kohm
XS1 a1 g1 b1 vss sg13_lv_nmos w=4u l=0.13u
XRb1 b1 sn vss rppd w=1u l=7.28u
XRa2 sp a2 vss rppd w=1u l=3.5u $ branch 2, 2.1 kohm
XS2 a2 g2 b2 vss sg13_lv_nmos w=8u l=0.13u
XRb2 b2 sn vss rppd w=1u l=3.5u

* code inverters
XP0 g0 mf0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN0 g0 mf0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 g1 mf1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1 g1 mf1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 g2 mf2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 g2 mf2 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
