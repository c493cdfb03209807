* Equalizer AC response
.include circuits/eq_core.sp

* The input network, bias and the limiting stages load the core as in the channel.
* A configuration that lists one of these cells replaces the copy included here.
.include circuits/term.sp
.include circuits/pad_in.sp
.include circuits/bias.sp
.include circuits/tail_servo.sp
.include circuits/la_stage.sp

.param hf_code=7 mf_code=7

* supplies
Vdd vdd 0 {vdd}
Veq vdd_eq 0 {vdd}

* bias
Ibias vdd ibias 100u
xbias ibias nbias pbias vref vdd 0 bias
XCnb nbias 0 cparasitic c=50f
XCpb pbias 0 cparasitic c=50f

* code pins
.include benches/code_pins.sp

* source, 100 ohm differential at 0.9 V common mode
Vsp srcp 0 dc 0.9 ac 0.5
Vsn srcn 0 dc 0.9 ac 0.5 180
Rsp srcp inp 50
Rsn srcn inn 50

* receiver
xinp_pad inp gatep vdd 0 pad_in
xinn_pad inn gaten vdd 0 pad_in
xterm inp inn 0 term
XCpi gatep 0 cparasitic c=20f
XCni gaten 0 cparasitic c=20f
xeq gatep gaten eqp eqn midp midn hf0 hf1 hf2 mf0 mf1 mf2 gate_hf gate_mf vdd_eq 0 eq_core
xservo_hf gatep gaten gate_hf pbias nbias vdd 0 tail_servo pair_w=20u
xservo_mf midp midn gate_mf pbias nbias vdd 0 tail_servo pair_w=6.67u
XCpe eqp 0 cparasitic c=10f
XCne eqn 0 cparasitic c=10f

* limiting stages as load
xla1 eqp eqn la1p la1n gate_la1 vdd 0 la_stage tail_ng=18
xservo_la1 eqp eqn gate_la1 pbias nbias vdd 0 tail_servo pair_w=10u
XCp1 la1p 0 cparasitic c=10f
XCn1 la1n 0 cparasitic c=10f
xla2 la1p la1n la2p la2n gate_la2 vdd 0 la_stage tail_ng=28
xservo_la2 la1p la1n gate_la2 pbias nbias vdd 0 tail_servo pair_w=10u
XCp2 la2p 0 cparasitic c=15f
XCn2 la2n 0 cparasitic c=15f

.control
save srcp srcn inp inn gatep gaten eqp eqn midp midn la1p la1n nbias veq#branch
op

* print the operating point
let eq_supply_ma = -i(veq)*1e3
let in_cm = (v(inp)+v(inn))/2
let hf_out_cm = (v(midp)+v(midn))/2
let mf_out_cm = (v(eqp)+v(eqn))/2
let la1_out_cm = (v(la1p)+v(la1n))/2
echo "eq_supply_ma = $&eq_supply_ma"
echo "in_cm = $&in_cm"
echo "hf_out_cm = $&hf_out_cm"
echo "mf_out_cm = $&mf_out_cm"
echo "la1_out_cm = $&la1_out_cm"
echo "nbias = $&v(nbias)"

ac dec 50 1e6 10e9

* form responses, the whole over the 1 V open-circuit source
let eq_db = db(v(eqp)-v(eqn))
let hf_db = db((v(midp)-v(midn))/(v(gatep)-v(gaten)))
let mf_db = db((v(eqp)-v(eqn))/(v(midp)-v(midn)))
let core_db = db((v(eqp)-v(eqn))/(v(gatep)-v(gaten)))
let pad_db = db((v(gatep)-v(gaten))/(v(inp)-v(inn)))
let fmhz = real(frequency)/1e6

* write the core response for the datasheet
wrdata ctle_response.txt core_db

* measure at fixed frequencies
meas ac eq_lo find eq_db at=1e6
meas ac eq_hi find eq_db at=640e6
meas ac hf_lo find hf_db at=1e6
meas ac hf_hi find hf_db at=640e6
meas ac mf_lo find mf_db at=1e6
meas ac mf_hi find mf_db at=640e6
meas ac mf_mid find mf_db at=100e6
meas ac core_lo find core_db at=1e6
meas ac pad_lo find pad_db at=1e6
meas ac pad_hi find pad_db at=640e6

* find the peaks
meas ac eq_peak max eq_db
meas ac hf_peak max hf_db
meas ac mf_peak max mf_db

* print boost and gain
let boost_db = eq_hi - eq_lo
let hf_boost_db = hf_hi - hf_lo
let mf_boost_db = mf_hi - mf_lo
let mf_shelf_db = mf_mid - mf_lo
let secondary_db = pad_hi - pad_lo
let dc_gain = 10^(core_lo/20)
let hf_dc_gain = 10^(hf_lo/20)
let mf_dc_gain = 10^(mf_lo/20)
let peak_over_dc_db = eq_peak - eq_lo
let hf_peak_db = hf_peak - hf_lo
let mf_peak_db = mf_peak - mf_lo
echo "boost_db = $&boost_db"
echo "dc_gain = $&dc_gain"
echo "hf_boost_db = $&hf_boost_db"
echo "mf_boost_db = $&mf_boost_db"
echo "mf_shelf_db = $&mf_shelf_db"
echo "secondary_db = $&secondary_db"
echo "hf_dc_gain = $&hf_dc_gain"
echo "mf_dc_gain = $&mf_dc_gain"
echo "peak_over_dc_db = $&peak_over_dc_db"
echo "hf_peak_db = $&hf_peak_db"
echo "mf_peak_db = $&mf_peak_db"

* read the termination from the source divider
let term_z = mag(100*(v(inp)-v(inn))/(v(srcp)-v(srcn)-v(inp)+v(inn)))
meas ac term_ohm find term_z at=1e6

* read each zero as the +3 dB point of its rise
let hf_rise = hf_db - hf_lo
let mf_rise = mf_db - mf_lo
meas ac hf_zero_mhz find fmhz when hf_rise=3 cross=1
meas ac mf_zero_mhz find fmhz when mf_rise=3 cross=1

* read the upper band edge 3 dB below each peak
let eq_drop = eq_db - eq_peak
let hf_drop = hf_db - hf_peak
let mf_drop = mf_db - mf_peak
meas ac eq_top_mhz find fmhz when eq_drop=-3 fall=1
meas ac hf_top_mhz find fmhz when hf_drop=-3 fall=1
meas ac mf_top_mhz find fmhz when mf_drop=-3 fall=1
.endc
.end
