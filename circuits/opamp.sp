* Offset loop op-amp
.subckt opamp inp inn out pbias vdd vss

* own reference, two PMOS units into 2 um sinks
* Long sinks at 12.5 uA/um hold their current over their Vds, 0.56 to 0.92 V,
* within about 4 %. The 0.5 um unit fingers of the shared nbias ran 25 to 40 %
* high there, and 2 um sinks in weak inversion up to 60 %.
XMr1 nbias pbias vdd vdd sg13_lv_pmos w=16u l=2u
XMr2 nbias pbias vdd vdd sg13_lv_pmos w=16u l=2u
XMd1 nbias nbias vss vss sg13_lv_nmos w=1u l=2u $ 25 uA in two instances
XMd2 nbias nbias vss vss sg13_lv_nmos w=1u l=2u

* input pair
* Four instances a side draw four mismatch samples, 192 um2 a side in all.
XM1a x2 inp s vss sg13_lv_nmos w=12u l=4u ng=2 $ output offset sigma 0.54 mV over 30 samples (offset, tt)
XM1b x2 inp s vss sg13_lv_nmos w=12u l=4u ng=2
XM1c x2 inp s vss sg13_lv_nmos w=12u l=4u ng=2
XM1d x2 inp s vss sg13_lv_nmos w=12u l=4u ng=2
XM2a x1 inn s vss sg13_lv_nmos w=12u l=4u ng=2
XM2b x1 inn s vss sg13_lv_nmos w=12u l=4u ng=2
XM2c x1 inn s vss sg13_lv_nmos w=12u l=4u ng=2
XM2d x1 inn s vss sg13_lv_nmos w=12u l=4u ng=2

* mirror load
* The inputs sit only 0.15 V below vdd, where a diode-connected PMOS would leave the
* pair in triode. Each PMOS gate is driven by an NMOS follower instead, which holds
* x1 and x2 0.19 to 0.29 V below vdd (opamp_loop, all four corners).
XM3 x1 pg vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ gm 0.34 to 0.44 of the pair's (opamp_loop), so its offset counts less
XM4 x2 pg vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMf1 vdd x1 pg vss sg13_lv_nmos w=8u l=0.5u ng=2 $ Vgs 0.37 to 0.43 V
XMb1 pg nbias vss vss sg13_lv_nmos w=1u l=2u $ 12.5 uA
* Slow x1 down so that the loop through the follower settles without ringing.
XC1 x1 vdd cap_cmim w=18u l=18u $ 0.5 pF

* second stage
XMf2 vdd x2 g5 vss sg13_lv_nmos w=8u l=0.5u ng=2 $ same shift as the mirror side
XMb2 g5 nbias vss vss sg13_lv_nmos w=1u l=2u
XM5 out g5 vdd vdd sg13_lv_pmos w=25u l=1u ng=5 $ short to keep the follower's load light, W trims systematic offset under 0.7 mV
XM6 out nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ 50 uA, 1 um fingers as in the reference

* tail
XMt s nbias vss vss sg13_lv_nmos w=2u l=2u ng=2 $ 25 uA

* Miller compensation
XRz x2 z vss rppd w=1u l=14u $ a little above 1/gm5, phase margin 83 to 94 deg (opamp_loop)
XCc z out cap_cmim w=50u l=50u $ 3.75 pF, GBW 5.1 MHz at ss_hot

* wire loads
XCs s vss cparasitic c=5f
.ends
