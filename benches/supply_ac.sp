Supply ripple to the differential output
.param corner_index=0
.param source_vpp=0.2

* pattern held at its idle level
Vpattern pattern 0 dc 0

.include benches/eye_setup.sp
.include benches/eye_cable.sp

.control
save outp outn vdd xdut.ctrl xdut.vref xdut.xinj.ctrlg xdut.xinj.refg
op

* drive vdd alone
alter Vdd acmag=1
ac dec 50 10k 1g
let gain_db = db((v(outp)-v(outn))/v(vdd))
meas ac supply_gain_100khz_db find gain_db at=100k
meas ac supply_gain_1mhz_db find gain_db at=1meg
meas ac supply_gain_10mhz_db find gain_db at=10meg
meas ac supply_gain_100mhz_db find gain_db at=100meg
meas ac supply_gain_max_db max gain_db from=10k to=1g

* find where the worst gain lies
let worst = vecmax(gain_db)
let index = 0
let worst_index = 0
while index < length(gain_db)
  if gain_db[index] >= worst
    let worst_index = index
  end
  let index = index + 1
end
let worst_mhz = real(frequency[worst_index])/1e6
echo "supply_gain_max_mhz = $&worst_mhz"

* each inject gate against vdd, and the two gates' difference
let ctrl_db = db(v(xdut.ctrl)/v(vdd))
let vref_db = db(v(xdut.vref)/v(vdd))
let gates_db = db((v(xdut.xinj.ctrlg)-v(xdut.xinj.refg))/v(vdd))
meas ac ctrl_gain_1mhz_db find ctrl_db at=1meg
meas ac vref_gain_1mhz_db find vref_db at=1meg
meas ac gate_steer_1mhz_db find gates_db at=1meg
meas ac gate_steer_10mhz_db find gates_db at=10meg
.endc
.end
