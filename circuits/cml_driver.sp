* CML output driver
.subckt cml_driver inp inn outp outn nbias vdd vss

* back-termination loads
XRp vdd outp vss rppd w=20u l=3.6u $ 50 ohm, wide for the 6 mA
XRn vdd outn vss rppd w=20u l=3.6u

* switching pair
XM1 outn inp tail vss sg13_lv_nmos w=160u l=0.2u ng=16 $ l=0.2u has lower Vt than 0.13u, so the tail keeps 0.19 V at ss_cold
XM2 outp inn tail vss sg13_lv_nmos w=160u l=0.2u ng=16

* Filter the tail gate locally, to keep the switching kick off the shared nbias.
XRf nbias gate vss rppd w=1u l=19u $ about 5 kohm
XCf gate vss cap_cmim w=30u l=30u

* tail, 120 unit fingers
XMt tail gate vss vss sg13_lv_nmos w=600u l=0.5u ng=120 $ 6 mA at Vds 0.25 V
XCt tail vss cparasitic c=20f $ tail route
.ends
