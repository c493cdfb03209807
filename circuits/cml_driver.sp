* CML output driver
.subckt cml_driver inp inn outp outn prep pren pre_gate out_gate vdd vss

* pre-driver loads
XRpp vdd prep vss rppd w=4u l=5.5u $ 380 ohm, 0.23 V drop
XRpn vdd pren vss rppd w=4u l=5.5u

* pre-driver pair
* A small pair keeps la3's load light, and the output pair's gate charge sits
* behind the pre-driver's 380 ohm instead. l=0.2u has the lower Vt, which keeps
* the pre-driver tail 0.19 V above ground at ss_cold.
XMp1 pren inp ptail vss sg13_lv_nmos w=60u l=0.2u ng=12
XMp2 prep inn ptail vss sg13_lv_nmos w=60u l=0.2u ng=12

* pre-driver tail, 24 unit fingers
XMpt ptail pre_gate vss vss sg13_lv_nmos w=120u l=0.5u ng=24 $ 1.2 mA

* back-termination loads
XRp vdd outp vss rppd w=20u l=3.6u $ 50 ohm, wide for the 5.6 mA
XRn vdd outn vss rppd w=20u l=3.6u

* switching pair
* Narrower than its current density alone would ask, so that its gate charge
* leaves the pre-driver fast enough at ss with bcs passives.
XM1 outn prep tail vss sg13_lv_nmos w=140u l=0.2u ng=14
XM2 outp pren tail vss sg13_lv_nmos w=140u l=0.2u ng=14

* tail, 112 unit fingers
XMt tail out_gate vss vss sg13_lv_nmos w=560u l=0.5u ng=112 $ 5.6 mA
XCt tail vss cparasitic c=20f $ tail route
XCpp prep vss cparasitic c=10f $ pre-driver to pair route
XCpn pren vss cparasitic c=10f
.ends
