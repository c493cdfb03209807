* Channel bench surroundings: codes, supply, source and load
* A deck that includes this file adds the channel as xdut and one cable file.

* Codes per corner (corner_index): tt 0, ss_cold 1, ss_hot 2, ff_cold 3, ss_hot_bcs 4,
* ff_hot_wcs 5, ff_hot 12. Each pair is the model's least jitter, the worse of PRBS7 and
* the whole PRBS15 period, over all 64 pairs on this bench's cable, confirmed by transistor
* eyes at the pair and its eight neighbours (make code-corners, runs/code_corners_2026-12-22.csv).
* The crossings outside CI (6 to 11) take the codes of the corner nearest them: ss_cold
* for both slow cold ones, ss_hot_bcs for slow hot with bcs, ff_hot for fast hot with bcs,
* ff_hot_wcs for fast hot with wcs, and ff_cold for fast cold with wcs.
.param hf_code={corner_index == 0 ? 4 : corner_index == 1 ? 4 : corner_index == 2 ? 4 :
+ corner_index == 3 ? 6 : corner_index == 4 ? 4 : corner_index == 5 ? 3 : corner_index == 6 ? 4 :
+ corner_index == 7 ? 4 : corner_index == 8 ? 4 : corner_index == 9 ? 4 : corner_index == 10 ? 3 :
+ corner_index == 11 ? 6 : 4}
.param mf_code={corner_index == 0 ? 3 : corner_index == 1 ? 3 : corner_index == 2 ? 2 :
+ corner_index == 3 ? 2 : corner_index == 4 ? 4 : corner_index == 5 ? 3 : corner_index == 6 ? 3 :
+ corner_index == 7 ? 4 : corner_index == 8 ? 4 : corner_index == 9 ? 3 : corner_index == 10 ? 3 :
+ corner_index == 11 ? 2 : 4}
.param swing={source_vpp}

* supply and reference
* Ripple rides on the transient only, so the operating point and .noise see the bare vdd.
.param ripple_vpp=0 ripple_hz=10meg
Vdd vdd 0 dc {vdd} sin({vdd} {ripple_vpp/2} {ripple_hz})
Ibias vdd ibias 100u

* equalizer codes
.include benches/code_pins.sp

* source, 100 ohm differential at the line common mode
.param source_cm=0.9
Ep srcp_int 0 value={source_cm + swing/4*v(pattern)}
En srcn_int 0 value={source_cm - swing/4*v(pattern)}
Rsp srcp_int srcp 50
Rsn srcn_int srcn 50

* load
Rload outp outn 100
Clp outp 0 200f
Cln outn 0 200f

.option method=gear reltol=1e-4
