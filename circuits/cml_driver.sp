* CML output driver
.subckt cml_driver inp inn outp outn nbias vdd vss

* pre-driver loads
XRpp vdd prep vss rppd w=4u l=5.5u $ 380 ohm, 0.27 V drop
XRpn vdd pren vss rppd w=4u l=5.5u

* pre-driver pair
* A small pair keeps la2's load light, and the output pair's gate charge sits
* behind the pre-driver's 380 ohm instead. l=0.2u has the lower Vt, which keeps
* the pre-driver tail 0.19 V above ground at ss_cold with la2's output as input.
XMp1 pren inp ptail vss sg13_lv_nmos w=60u l=0.2u ng=12
XMp2 prep inn ptail vss sg13_lv_nmos w=60u l=0.2u ng=12

* pre-driver tail, 28 unit fingers
XMpt ptail nbias vss vss sg13_lv_nmos w=140u l=0.5u ng=28 $ 1.4 mA

* back-termination loads
XRp vdd outp vss rppd w=20u l=3.6u $ 50 ohm, wide for the 6 mA
XRn vdd outn vss rppd w=20u l=3.6u

* switching pair
XM1 outn prep tail vss sg13_lv_nmos w=200u l=0.2u ng=20 $ same current density as the first 160 um at 6 mA
XM2 outp pren tail vss sg13_lv_nmos w=200u l=0.2u ng=20

* Filter the tail gate locally, to keep the switching kick off the shared nbias.
XRf nbias gate vss rppd w=1u l=19u $ about 5 kohm
XCf gate vss cap_cmim w=30u l=30u

* tail, 150 unit fingers
* 7.5 mA rather than 6, because the output pair is not fully switched at ss with
* bcs passives, where it set the eye height.
XMt tail gate vss vss sg13_lv_nmos w=750u l=0.5u ng=150 $ 7.5 mA at Vds 0.25 V
XCt tail vss cparasitic c=20f $ tail route
XCpp prep vss cparasitic c=10f $ pre-driver to pair route
XCpn pren vss cparasitic c=10f
.ends
