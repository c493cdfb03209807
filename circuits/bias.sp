* Bias reference
.subckt bias ibias nbias pbias vref vdd vss

* ibias onto Rb, two 14 kohm units in parallel
XRb1 ibias vss vss rppd w=1u l=53.5u $ 0.7 V at tt, at or below 0.77 V at ss_cold
XRb2 ibias vss vss rppd w=1u l=53.5u

* PMOS reference, servoed to drive the same voltage onto Rc, two units in series
* The ratio of Rc to Rb sets the current against ibias, whatever the resistor
* corner: 26 uA, 4 % above a quarter of ibias, because the copies in the tail
* servos run at 0.25 V less Vsd than this reference.
XRc1 ref ref_mid vss rppd w=1u l=51.4u
XRc2 ref_mid vss vss rppd w=1u l=51.4u
XMpa ref pbias vdd vdd sg13_lv_pmos w=16u l=2u $ long, for a flat output; the ratio makes up the copies' 3 to 5 %
XMpb ref pbias vdd vdd sg13_lv_pmos w=16u l=2u

* servo amplifier
* Its tail is a resistor, so the reference starts with no other bias present.
XMa1 amp_d ref amp_s vss sg13_lv_nmos w=0.5u l=1u $ narrow, so pbias can fall below 0.45 V at ss_cold
XMa2 pbias ibias amp_s vss sg13_lv_nmos w=0.5u l=1u
XMa3 amp_d amp_d vdd vdd sg13_lv_pmos w=3.2u l=2u $ the copies' density, so pbias sits at amp_d
XMa4 pbias amp_d vdd vdd sg13_lv_pmos w=3.2u l=2u
XRa amp_s vss vss rhigh w=0.5u l=22u $ 60 kohm, about 5 uA
XCp pbias vdd cap_cmim w=20u l=20u $ 0.6 pF, with the copies' gates the loop's dominant pole

* nbias for the servos' level shifters and vref, 26 uA at the tails' density
XMpn nref pbias vdd vdd sg13_lv_pmos w=16u l=2u
XMpn2 nref pbias vdd vdd sg13_lv_pmos w=16u l=2u
XMn1 nref nbias vss vss sg13_lv_nmos w=1.25u l=0.5u
XMn2 nref nbias vss vss sg13_lv_nmos w=1.25u l=0.5u
XRs nref nbias vss rppd w=2u l=0.5u $ strap, carries no DC current
XCb nbias vss cap_cmim w=20u l=20u $ quiet nbias

* inject reference, vdd less a fixed drop
* Four unit fingers in series follow the reference over the corners, and their
* output conductance lets vref follow vdd within 2 %.
XRt vdd vref vss rppd w=1u l=70u $ 18.2 kohm, 0.25 V at tt
XMr1 vref nbias s1 vss sg13_lv_nmos w=5u l=0.5u $ 14 uA at tt
XMr2 s1 nbias s2 vss sg13_lv_nmos w=5u l=0.5u
XMr3 s2 nbias s3 vss sg13_lv_nmos w=5u l=0.5u
XMr4 s3 nbias vss vss sg13_lv_nmos w=5u l=0.5u
.ends
