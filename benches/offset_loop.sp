* Offset loop gain through the channel
.param hf_code=0 mf_code=0

.include circuits/eq_core.sp
.include circuits/offset_filter.sp
.include build/benches/channel_probed.sp

* supply and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* equalizer codes
.include benches/code_pins.sp

* quiet input at the line common mode
Vcm cm 0 0.9
Rsp cm rxp 50
Rsn cm rxn 50

* channel and load
xdut rxp rxn outp outn hf0 hf1 hf2 mf0 mf1 mf2 ibias vdd 0 ctrl ctrl_loop channel_probed
Rload outp outn 100
Clp outp 0 200f
Cln outn 0 200f

* Tian probe from the op-amp output to the inject gate, DC closed
Vi ctrl ctrl_loop dc 0 ac 0
Ii 0 ctrl dc 0 ac 0

.control
save ctrl ctrl_loop outp outn xdut.vref xdut.xinj.tail vi#branch
op
let vos_mv = 1000*(v(outp)-v(outn))
let ctrl_v = v(ctrl)
let steer_mv = 1000*(v(ctrl)-v(xdut.vref))
let tail_mv = 1000*v(xdut.xinj.tail)
echo "vos_dc_mv = $&vos_mv"
echo "ctrl_v = $&ctrl_v"
echo "inj_steer_mv = $&steer_mv"
echo "inj_tail_vds_mv = $&tail_mv"

* voltage injection
alter Vi acmag=1
alter Ii acmag=0
ac dec 20 10 1e9
let v1 = v(ctrl)
let i1 = i(Vi)

* current injection
alter Vi acmag=0
alter Ii acmag=1
ac dec 20 10 1e9
let v2 = v(ctrl)
let i2 = i(Vi)

* Tian loop gain, positive for negative feedback
let t = -1/(1-1/(2*(ac1.i1*v2-ac1.v1*i2)+ac1.v1+i2))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_dc_db find tdb at=10
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
let f_low_khz = fc/1e3
let pm_deg = 180+phc
echo "f_low_khz = $&f_low_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
