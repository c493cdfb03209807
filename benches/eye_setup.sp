* Eye bench netlist: source, cable, channel and load

* codes chosen per corner: tt, ss_cold, ss_hot, ff_cold
.param hf_code={corner_index == 0 ? 5 : corner_index == 1 ? 5 : corner_index == 2 ? 5 : 5}
.param mf_code={corner_index == 0 ? 7 : corner_index == 1 ? 6 : corner_index == 2 ? 6 : corner_index == 4 ? 6 : 7}
.param swing={source_vpp}

.include benches/cable.sp
.include circuits/eq_core.sp
.include circuits/offset_filter.sp
.include circuits/channel.sp

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* equalizer codes
.include benches/code_pins.sp

* source, 100 ohm differential at 0.9 V common mode
Ep srcp_int 0 value={0.9 + swing/4*v(pattern)}
En srcn_int 0 value={0.9 - swing/4*v(pattern)}
Rsp srcp_int srcp 50
Rsn srcn_int srcn 50

* cable, channel and load
xcable srcp srcn rxp rxn cable
xdut rxp rxn outp outn hf0 hf1 hf2 mf0 mf1 mf2 ibias vdd 0 channel
Rload outp outn 100
Clp outp 0 200f
Cln outn 0 200f

.option method=gear reltol=1e-4
