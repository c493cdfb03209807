ESD leakage
.param source_cm=0.9

.include circuits/pad_in.sp
.include circuits/pad_out.sp
.include circuits/rail_clamp.sp

* supplies, one a block
Vclamp clamp_vdd 0 {vdd}
Vin_vdd in_vdd 0 {vdd}
Vout_vdd out_vdd 0 {vdd}

* input pad at the line common mode, its gate side open as ctle_hf leaves it at DC
Vline line 0 {source_cm}
xin line gate in_vdd 0 pad_in

* Hold the output pad at vdd, above either output level, where diodevss leaks most.
Vout out 0 {vdd}
xout out out_vdd 0 pad_out

xclamp clamp_vdd 0 rail_clamp

.control
op

* print each block's leakage
let clamp_ua = -i(vclamp)*1e6
let input_supply_na = -i(vin_vdd)*1e9
let input_line_na = -i(vline)*1e9
let output_supply_na = -i(vout_vdd)*1e9
let output_pad_na = -i(vout)*1e9
let esd_supply_ua = clamp_ua + 2e-3*(input_supply_na + output_supply_na)
echo "clamp_leak_ua = $&clamp_ua"
echo "input_pad_supply_na = $&input_supply_na"
echo "input_pad_line_na = $&input_line_na"
echo "output_pad_supply_na = $&output_supply_na"
echo "output_pad_na = $&output_pad_na"
echo "esd_supply_ua = $&esd_supply_ua"
.endc
.end
