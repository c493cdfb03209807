* Tail servo
.subckt tail_servo inp inn gate pbias nbias vdd vss pair_w=10u pair_l=0.13u

* stage input common mode
XRi1 inp cm_in vss rhigh w=0.5u l=50u $ 136 kohm, loads a stage by under 0.3 %
XRi2 inn cm_in vss rhigh w=0.5u l=50u
XCi cm_in vss cap_cmim w=10u l=10u

* drain target, 0.79 vdd, near every stage's output common mode
* The target is the servo's own: a shared one (vref) tied the seven loops
* together and Newton failed at ss_cold, and the stage's own output common
* mode would close a positive loop through its loads, which latched at ff_hot_wcs.
XRt1 vdd target vss rhigh w=0.5u l=73.5u $ 200 kohm
XRt2 target vss vss rhigh w=0.5u l=275.7u $ 750 kohm
XCt target vss cap_cmim w=26u l=26u $ 1 pF

* replica, a 50 uA slice of the stage
* Its input device sits at the stage's input common mode, so its tail runs at
* the real tails' Vds.
XMp1 drain pbias vdd vdd sg13_lv_pmos w=16u l=2u $ four reference units of 12.5 uA
XMp2 drain pbias vdd vdd sg13_lv_pmos w=16u l=2u
XMp3 drain pbias vdd vdd sg13_lv_pmos w=16u l=2u
XMp4 drain pbias vdd vdd sg13_lv_pmos w=16u l=2u
XMi drain cm_in source vss sg13_lv_nmos w={pair_w} l={pair_l} $ the pair's current density
* One whole 5 um tail finger, because narrower fingers carry 12 to 18 % less
* at the same Vgs (2.5 and 1.25 um, tt).
XMt source gate vss vss sg13_lv_nmos w=5u l=0.5u

* level shifters
* Both inputs sit near vdd - 0.25 V and the gate near 0.4 to 0.6 V, which no
* single-stage NMOS pair can span, so followers bring them down to a PMOS pair.
XMf1 vdd drain shift_d vss sg13_lv_nmos w=2u l=0.5u
XMs1 shift_d nbias vss vss sg13_lv_nmos w=0.5u l=1u $ about 2.5 uA
XMf2 vdd target shift_r vss sg13_lv_nmos w=2u l=0.5u
XMs2 shift_r nbias vss vss sg13_lv_nmos w=0.5u l=1u

* servo amplifier, gate rising with the replica drain
XMb0 amp_s pbias vdd vdd sg13_lv_pmos w=3.2u l=2u $ 2.5 uA
XMb1 amp_d shift_d amp_s vdd sg13_lv_pmos w=2u l=1u
XMb2 gate shift_r amp_s vdd sg13_lv_pmos w=2u l=1u
XMc1 amp_d amp_d vss vss sg13_lv_nmos w=0.5u l=2u $ near the tails' Vgs, for low systematic offset
XMc2 gate amp_d vss vss sg13_lv_nmos w=0.5u l=2u

* compensation
* A Miller capacitor across the replica splits its poles. The replica drain
* follows vdd through the PMOS copies near 200 MHz, where the Miller capacitor
* alone put vdd on the gate at -18 dB, so the gate also sits on a capacitor to vss.
XCm gate drain cap_cmim w=26u l=26u $ 1 pF
XCg gate vss cap_cmim w=36.5u l=36.5u $ 2 pF besides the tails' gates
.ends
