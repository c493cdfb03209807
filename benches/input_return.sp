Input return loss
.param corner_index=0
.param source_vpp=0.2

* pattern held at its idle level, driven for the AC run
Vpattern pattern 0 dc 0 ac 1

.include benches/eye_setup.sp

* line straight onto the pads, through ammeters
Vlinep srcp rxp 0
Vlinen srcn rxn 0

.control
save rxp rxn vlinep#branch vlinen#branch
op

* read the differential input against 100 ohm
ac dec 100 10meg 2g
let zin = (v(rxp)-v(rxn))/(0.5*(i(vlinep)-i(vlinen)))
let s11_db = db((zin-100)/(zin+100))
meas ac s11_max_db max s11_db from=10meg to=1g
meas ac s11_worst_hz max_at s11_db from=10meg to=1g
meas ac s11_640mhz_db find s11_db at=640meg
meas ac s11_1280mhz_db find s11_db at=1.28g
let zin_re = real(zin)
meas ac zin_re_10mhz_ohm find zin_re at=10meg

* read the shunt capacitance of one side
let side_cap_ff = imag(2/zin)/(2*pi*real(frequency))*1e15
meas ac side_cap_640mhz_ff find side_cap_ff at=640meg
.endc
.end
