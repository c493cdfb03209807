* Eye bench netlist: source, channel and load
* Each eye deck includes one cable file as well (eye_cable.sp or eye_cable_ladder.sp).

.include circuits/eq_core.sp
.include circuits/offset_filter.sp
.include circuits/channel.sp
.include benches/channel_bench.sp

* channel
xdut rxp rxn outp outn hf0 hf1 hf2 mf0 mf1 mf2 ibias vdd 0 channel
