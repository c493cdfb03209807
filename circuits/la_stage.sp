* Limiting stage
.subckt la_stage inp inn outp outn nbias vdd vss tail_ng=20

* loads
XRp vdd outp vss rppd w=2u l=2.8u $ 400 ohm, 0.33 V drop at tt with the inject share on la1
XRn vdd outn vss rppd w=2u l=2.8u

* input pair
* Width follows the tail, so both stages run at one current density and one Vgs.
* Wider pairs gain more but load the stage before. At 5 um a tail finger la1 gains
* 2.5 and la2 3.6, with 0.56 GHz through both (channel AC run, tt).
XM1 outn inp tail vss sg13_lv_nmos w={5u*tail_ng} l=0.13u ng={tail_ng/2}
XM2 outp inn tail vss sg13_lv_nmos w={5u*tail_ng} l=0.13u ng={tail_ng/2}

* tail
XMt tail nbias vss vss sg13_lv_nmos w={5u*tail_ng} l=0.5u ng={tail_ng} $ unit fingers of 50 uA

* wire loads
XCt tail vss cparasitic c=5f $ common source route
.ends
