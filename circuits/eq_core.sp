* Equalizer core
.subckt eq_core inp inn outp outn midp midn hf0 hf1 hf2 mf0 mf1 mf2 nbias_hf nbias_mf vdd vss

* stages
xhf inp inn midp midn hf0 hf1 hf2 nbias_hf vdd vss ctle_hf
xmf midp midn outp outn mf0 mf1 mf2 nbias_mf vdd vss ctle_mf
.ends
