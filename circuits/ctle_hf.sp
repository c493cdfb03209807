* High-frequency CTLE stage
.subckt ctle_hf inp inn outp outn hf0 hf1 hf2 nbias vdd vss

* loads
XRp vdd outp vss rppd w=4u l=6.3u $ 427 ohm, 0.28 V drop at tt
XRn vdd outn vss rppd w=4u l=6.3u

* input pair
* Wide, so that its Vgs leaves the tails 0.17 V at ss_cold with the input common
* mode at 0.7 V.
XM1 outn inp sp vss sg13_lv_nmos w=240u l=0.13u ng=24
XM2 outp inn sn vss sg13_lv_nmos w=240u l=0.13u ng=24

* tails
XMtp sp nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12 $ 12 unit fingers, 0.6 mA
XMtn sn nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12

* degeneration at code 7
XRs sp sn vss rppd w=2u l=18.4u $ 2.4 kohm, code 7
XCsa sp sn cap_cmim w=19u l=19u
XCsb sn sp cap_cmim w=19u l=19u

* Branches of 0.266, 0.532 and 1.064 times the conductance of Rs, so a code step
* changes the degeneration by 8 to 21 %.
* The sources follow the input common mode, and with 1.1 V there from a 1.08 V
* supply no switch at the sources turns fully on. Each branch is therefore a
* resistor of several kohm with a transmission gate at its centre, sized so that
* the gate's on-resistance stays under a sixth of the branch at ss_cold.
* The PMOS of each gate is split into two halves, one with its body on each side,
* because a body on one side alone turned supply ripple differential at -38 dB
* there (supply_ac, ss_cold).
XRa0 sp a0 vss rppd w=1u l=17.09u $ branch 0, 9.0 kohm with its gate
XSn0 a0 g0 b0 vss sg13_lv_nmos w=20u l=0.13u ng=4
XSp0a a0 h0 b0 a0 sg13_lv_pmos w=10u l=0.13u ng=2
XSp0b a0 h0 b0 b0 sg13_lv_pmos w=10u l=0.13u ng=2
XRb0 b0 sn vss rppd w=1u l=17.09u
XRa1 sp a1 vss rppd w=1u l=8.41u $ branch 1, 4.5 kohm
XSn1 a1 g1 b1 vss sg13_lv_nmos w=40u l=0.13u ng=8
XSp1a a1 h1 b1 a1 sg13_lv_pmos w=20u l=0.13u ng=4
XSp1b a1 h1 b1 b1 sg13_lv_pmos w=20u l=0.13u ng=4
XRb1 b1 sn vss rppd w=1u l=8.41u
XRa2 sp a2 vss rppd w=2u l=8.41u $ branch 2, 2.26 kohm
XSn2 a2 g2 b2 vss sg13_lv_nmos w=80u l=0.13u ng=16
XSp2a a2 h2 b2 a2 sg13_lv_pmos w=40u l=0.13u ng=8
XSp2b a2 h2 b2 b2 sg13_lv_pmos w=40u l=0.13u ng=8
XRb2 b2 sn vss rppd w=2u l=8.41u

* code buffers, g for the NMOS gates and h for the PMOS gates
XP0 g0 hf0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN0 g0 hf0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ0 h0 g0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM0 h0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 g1 hf1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1 g1 hf1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ1 h1 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM1b h1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 g2 hf2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 g2 hf2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ2 h2 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2b h2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
