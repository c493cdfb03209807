Input stability with bond wires
.param corner_index=0
.param source_vpp=0.2
.param bond_nh=1

* pattern held at its idle level, driven for the differential run
Vpattern pattern 0 dc 0 ac 1

.include benches/eye_setup.sp

* bond wires, each behind an ammeter that drives the common-mode run
Vlinep srcp linep dc 0 ac 0
Vlinen srcn linen dc 0 ac 0
Lbondp linep rxp {bond_nh*1n}
Lbondn linen rxn {bond_nh*1n}

.control
save srcp_int srcn_int linep linen xdut.gatep xdut.gaten vlinep#branch vlinen#branch
op

* drive the line differentially
ac dec 100 10meg 20g
let gate_db = db((v(xdut.gatep)-v(xdut.gaten))/(v(srcp_int)-v(srcn_int)))
meas ac gate_lo_db find gate_db at=10meg
meas ac gate_max_db max gate_db from=10meg to=20g
meas ac gate_max_hz max_at gate_db from=10meg to=20g
let peaking_db = gate_max_db - gate_lo_db
echo "input_peaking_db = $&peaking_db"
let zin = (v(linep)-v(linen))/(0.5*(i(vlinep)-i(vlinen)))
let zin_re = real(zin)
meas ac input_re_min_ohm min zin_re from=10meg to=20g
meas ac input_re_min_hz min_at zin_re from=10meg to=20g
let s11_db = db((zin-100)/(zin+100))
meas ac bond_s11_max_db max s11_db from=10meg to=1g

* drive both sides in phase
alter Vpattern acmag=0
alter Vlinep acmag=1
alter Vlinen acmag=1
ac dec 100 10meg 20g
let cm_db = db((v(xdut.gatep)+v(xdut.gaten))/2)
meas ac cm_lo_db find cm_db at=10meg
meas ac cm_max_db max cm_db from=10meg to=20g
let cm_peaking_db = cm_max_db - cm_lo_db
echo "cm_peaking_db = $&cm_peaking_db"
let zcm = ((v(linep)+v(linen))/2)/(i(vlinep)+i(vlinen))
let zcm_re = real(zcm)
meas ac cm_re_min_ohm min zcm_re from=10meg to=20g
.endc
.end
