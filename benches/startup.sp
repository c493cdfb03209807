Start-up from a supply ramp
.param hf_code=0 mf_code=0
.param ramp=2u

.include circuits/eq_core.sp
.include circuits/offset_filter.sp
.include circuits/channel.sp

* supply and reference, ramped from zero in the transient
* The operating point takes the DC values, so it gives the settled state to
* compare with.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Ibias vdd ibias dc 100u pwl(0 0 {ramp} 100u)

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

.option method=gear reltol=1e-4
.control
set servos = ( hf mf la1 inj la2 la3 pre out )
save vdd#branch outp outn
foreach servo $servos
  save xdut.xservo_{$servo}.drain xdut.xservo_{$servo}.target
end

* settled state
op
let idd_op = -i(vdd)*1000
let vos_op = (v(outp)-v(outn))*1000
echo "idd_settled_ma = $&idd_op"

* Ramp the supply from zero. Each servo must then hold its replica drain on its
* target, as it does in the settled state, 8 us after the ramp ends; a servo
* that failed to start leaves its drain near a rail.
tran 10n 10u 0 10n
let worst_servo_mv = 0
foreach servo $servos
  let servo_error = v(xdut.xservo_{$servo}.drain) - v(xdut.xservo_{$servo}.target)
  meas tran servo_end find servo_error at=10u
  let servo_mv = 1000*abs(servo_end)
  echo "startup_{$servo}_error_mv = $&servo_mv"
  if servo_mv > worst_servo_mv
    let worst_servo_mv = servo_mv
  end
end
echo "startup_servo_error_mv = $&worst_servo_mv"

* supply current and output offset at the same time, for the record
* The offset loop needs tens of microseconds more to settle from an empty
* integrator, so both still differ from the settled state here.
meas tran idd_end avg i(vdd) from=9u to=10u
let idd_ma = -idd_end*1000
echo "idd_after_ramp_ma = $&idd_ma"
let out_diff = v(outp) - v(outn)
meas tran vos_end find out_diff at=10u
let vos_mv = vos_end*1000
echo "startup_offset_mv = $&vos_mv"
echo "settled_offset_mv = $&op1.vos_op"
.endc
.end
