* Output offset after cancellation
.param hf_code=0 mf_code=0

.include circuits/eq_core.sp
.include circuits/offset_filter.sp
.include circuits/channel.sp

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
xdut rxp rxn outp outn hf0 hf1 hf2 mf0 mf1 mf2 ibias vdd 0 channel
Rload outp outn 100
Clp outp 0 200f
Cln outn 0 200f

* inject pair replica, swept to find its reach
Vrep_p rep_p 0 {vdd-0.3}
Vrep_n rep_n 0 {vdd-0.3}
Vrep_ctrl rep_ctrl rep_ref 0
Erep_ref rep_ref 0 xdut.vref 0 1
xrep rep_p rep_n rep_ctrl rep_ref xdut.gate_inj vdd 0 offset_inject

.option method=gear reltol=1e-4
.control
save outp outn xdut.ctrl xdut.vref xdut.eqp xdut.eqn xdut.xinj.tail vrep_p#branch vrep_n#branch

* Reach is the ctrl step that steers 90 % of the inject tail to one side.
dc Vrep_ctrl -0.4 0.4 0.002
let share = (i(vrep_n)-i(vrep_p))/(i(vrep_n)+i(vrep_p))
meas dc reach_v when share=0.9
let reach = 1000*reach_v
echo "inj_reach_mv = $&reach"

* hold from the DC point for four loop time constants (2.4 us at tt)
tran 10n 10u 0 10n
let vdiff = 1000*(v(outp)-v(outn))
meas tran vos_start find vdiff at=0
meas tran vos_mv find vdiff at=10u
meas tran vos_min min vdiff from=0 to=10u
meas tran vos_max max vdiff from=0 to=10u
let vos_drift_uv = 1000*(vos_max-vos_min)
echo "vos_drift_uv = $&vos_drift_uv"
let steer = 1000*(v(xdut.ctrl)-v(xdut.vref))
meas tran inj_steer_mv find steer at=10u
let la1_in = 1000*(v(xdut.eqp)-v(xdut.eqn))
meas tran la1_in_mv find la1_in at=10u
let tail = 1000*v(xdut.xinj.tail)
meas tran inj_tail_vds_mv find tail at=10u

let pct = 100*inj_steer_mv/dc1.reach
echo "inj_steer_pct = $&pct"
.endc
.end
