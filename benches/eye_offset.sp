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

* Start the integrator from a chosen state, its summing nodes balanced. The state
* is the no-signal point plus a step, because a vector substituted into alterparam
* keeps six digits, which is 1 uV of state.
.param ctrl_base=0.9 ctrl_step=0 sum_ic=1.0
.ic v(xdut.ctrl)={ctrl_base+ctrl_step} v(xdut.xfilt.inm)={sum_ic} v(xdut.xfilt.inp)={sum_ic}

.control
* find the no-signal point
op
let offset = v(outp) - v(outn)
let applied = 1000*offset
echo "applied_offset_mv = $&applied"
set ctrl_dc = "$&v(xdut.ctrl)"
set sum_dc = "$&v(xdut.xfilt.inp)"
set target = "$&offset"

* Every transient steps at most 20 ps, which gives the figures of a 5 ps step
* within 0.25 ps and 0.15 mV in a third of the time. The means over the pattern
* period come from integ, which interpolates the ends of its window, because avg
* ends its window on a time point and at this step moves the mean by tens of uV.
save v(outp) v(outn) v(vdd) i(vdd)

* take the output mean at the no-signal state
alterparam ctrl_base=$ctrl_dc
alterparam sum_ic=$sum_dc
reset
tran 20p 107.3n 0 20p
let vd = v(outp) - v(outn)
meas tran area_a integ vd from=8n to=107.2n
let mean_a = area_a/99.2n
echo "mean_a = $&mean_a"
set mean_a = "$&mean_a"

* take it again 2 mV towards the settled state
set step_b = 2m
if $target < $mean_a
  set step_b = -2m
end
alterparam ctrl_step=$step_b
reset
tran 20p 107.3n 0 20p
let vd = v(outp) - v(outn)
meas tran area_b integ vd from=8n to=107.2n
let mean_b = area_b/99.2n
echo "mean_b = $&mean_b"

* Set the state at which the mean with data equals the no-signal offset, as the loop would.
let shift = ($target - $mean_a)*$step_b/(mean_b - $mean_a)
let settle_shift = 1000*shift
echo "settle_shift_mv = $&settle_shift"
alterparam ctrl_step=$&shift
reset
tran 20p 235.2n 0 20p
let vdiff = v(outp) - v(outn)
* Write the times in full, because a step that ends just short of a source corner
* leaves points 1e-20 s apart, which 11 digits print as one.
set numdgt=16
wrdata eye_wave.txt vdiff
unset numdgt
meas tran area_c integ vdiff from=8n to=107.2n
let mean_c = area_c/99.2n
echo "mean_c = $&mean_c"
let error = 1000*(mean_c - $target)
echo "settled_mean_error_mv = $&error"

* power with data running
meas tran idd_avg avg i(vdd) from=0 to=235.2n
meas tran vdd_avg avg v(vdd) from=0 to=235.2n
let power = -idd_avg*vdd_avg*1000
echo "power_mw = $&power"
.endc
.end
