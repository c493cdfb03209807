Eye with the op-amp offset, filter settled with data running
.param corner_index=0
.param source_vpp=0.2
.param opamp_vos_mv=2

.include benches/prbs7.inc
.include benches/eye_setup.sp
.include benches/eye_cable.sp

* Pull the op-amp's summing node by vos/R, which shifts the settled output by vos
* as the op-amp's own input offset would. R is the filter's 1.2 Mohm at tt.
.param filter_ohm=1.2meg
Ivos xdut.xfilt.inm 0 {opamp_vos_mv*1m/filter_ohm}

* Start the integrator from a chosen state, its summing nodes balanced.
.param ctrl_ic=0.9 sum_ic=1.0
.ic v(xdut.ctrl)={ctrl_ic} v(xdut.xfilt.inm)={sum_ic} v(xdut.xfilt.inp)={sum_ic}

.control
* find the no-signal point
op
let offset = v(outp) - v(outn)
let applied = 1000*offset
echo "applied_offset_mv = $&applied"
set ctrl_dc = "$&v(xdut.ctrl)"
set sum_dc = "$&v(xdut.xfilt.inp)"
set target = "$&offset"

* estimate output noise there
noise v(outp,outn) Vpattern dec 10 1k 10g
setplot noise2
wrdata eye_noise.txt onoise_total

* Take the output mean over one pattern period at two integrator states, 2 mV apart.
save v(outp) v(outn) v(xdut.ctrl)
alterparam ctrl_ic=$ctrl_dc
alterparam sum_ic=$sum_dc
reset
tran 5p 110n 0 5p
let vd = v(outp) - v(outn)
meas tran mean_a avg vd from=8n to=107.2n
set mean_a = "$&mean_a"
let state_b = $ctrl_dc + 2m
alterparam ctrl_ic=$&state_b
reset
tran 5p 110n 0 5p
let vd = v(outp) - v(outn)
meas tran mean_b avg vd from=8n to=107.2n

* Set the state at which the mean with data equals the no-signal offset, as the loop would.
let slope = (mean_b - $mean_a)/2m
let settled = $ctrl_dc + ($target - $mean_a)/slope
let settle_shift = 1000*(settled - $ctrl_dc)
echo "settle_shift_mv = $&settle_shift"
alterparam ctrl_ic=$&settled
reset
tran 5p 235.2n 0 5p
let vdiff = v(outp) - v(outn)
* Write the times in full, because a step that ends just short of a source corner
* leaves points 1e-20 s apart, which 11 digits print as one.
set numdgt=16
wrdata eye_wave.txt vdiff
unset numdgt
meas tran mean_c avg vdiff from=8n to=107.2n
let error = 1000*(mean_c - $target)
echo "settled_mean_error_mv = $&error"
.endc
.end
