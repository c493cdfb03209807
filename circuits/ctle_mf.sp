* Mid-frequency CTLE stage
.subckt ctle_mf inp inn outp outn mf0 mf1 mf2 nbias vdd vss

* loads
XRp vdd outp vss rppd w=4u l=7.6u $ 510 ohm, 0.33 V drop at tt, for gain ahead of the limiting stages
XRn vdd outn vss rppd w=4u l=7.6u

* The pair is wide to lower its Vgs, because its input sits one load drop below vdd.
XM1 outn inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8
XM2 outp inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8

* tails
XMtp sp nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12 $ 12 unit fingers, 0.6 mA
XMtn sn nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=12

* shelf branch, Rc in series with Cc
* A small Rc keeps the stage's gain above the shelf, where the limiting stages
* need it, so Cc is large.
XRca sp ca vss rppd w=8u l=3.63u $ 125 ohm a side
XRcb sn cb vss rppd w=8u l=3.63u
XCc1 ca cb cap_cmim w=25.8u l=25.8u $ 1 pF units, four with each plate orientation
XCc2 cb ca cap_cmim w=25.8u l=25.8u
XCc3 ca cb cap_cmim w=25.8u l=25.8u
XCc4 cb ca cap_cmim w=25.8u l=25.8u
XCc5 ca cb cap_cmim w=25.8u l=25.8u
XCc6 cb ca cap_cmim w=25.8u l=25.8u
XCc7 ca cb cap_cmim w=25.8u l=25.8u
XCc8 cb ca cap_cmim w=25.8u l=25.8u

* Rs as a string of 300 + 71 ohm a code step. Each segment is halved about the
* string's middle, so both sides carry the same parasitics, and a code bit at 0
* shorts its two halves. A string keeps the steps near the top codes, where the
* 6 m cable sits, at 9 to 12 %, which parallel branches cannot.
XR0p sp r1p vss rppd w=8u l=3.29u $ 114 ohm, with six switches on 300 ohm at code 0
XR1p r1p r2p vss rppd w=8u l=0.84u $ bit 0, 35.7 ohm a half
XS1p r1p g0 r2p vss sg13_lv_nmos w=100u l=0.13u ng=20
XR2p r2p r3p vss rppd w=8u l=1.96u $ bit 1, 71.4 ohm a half
XS2p r2p g1 r3p vss sg13_lv_nmos w=100u l=0.13u ng=20
XR3p r3p mid vss rppd w=8u l=4.19u $ bit 2, 143 ohm a half
XS3p r3p g2 mid vss sg13_lv_nmos w=100u l=0.13u ng=20
XR3n mid r3n vss rppd w=8u l=4.19u
XS3n mid g2 r3n vss sg13_lv_nmos w=100u l=0.13u ng=20
XR2n r3n r2n vss rppd w=8u l=1.96u
XS2n r3n g1 r2n vss sg13_lv_nmos w=100u l=0.13u ng=20
XR1n r2n r1n vss rppd w=8u l=0.84u
XS1n r2n g0 r1n vss sg13_lv_nmos w=100u l=0.13u ng=20
XR0n r1n sn vss rppd w=8u l=3.29u

* code inverters
XP0 g0 mf0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN0 g0 mf0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 g1 mf1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1 g1 mf1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 g2 mf2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 g2 mf2 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
