* Offset filter op-amp loop gain
.include build/benches/offset_filter_probed.sp

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 100u
xbias ibias nbias pbias vref vdd 0 bias

* sense nets at the driver's output common mode
Vcm cm 0 {vdd-0.15}
Rsn cm sensen 25
Esp spd cm lp 0 1
Rsp spd sensep 25

* Hold the op-amp output at vref through a DC-only loop, as the channel does.
* Its pole sits near 1e-9 Hz, so it is invisible at every AC frequency.
Ehold hd 0 x vref 1
Rlp hd lp 1e9
Clp lp 0 1

* filter network, opened between the op-amp output x and its capacitor side y
xfilt sensep sensen y pbias vdd 0 x offset_filter_probed

* Tian probe at the op-amp output, DC closed
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0

* load, the inject gate and its route
xinj loadp loadn y vref nbias vdd 0 offset_inject
Vloadp loadp 0 {vdd-0.3}
Vloadn loadn 0 {vdd-0.3}
XCct y 0 cparasitic c=10f

.control
op
let out_v = v(x)
let vref_v = v(vref)
echo "opamp_out_v = $&out_v"
echo "vref_v = $&vref_v"
let vos_sys = 1000*(v(xfilt.inp)-v(xfilt.inm))
echo "opamp_vos_mv = $&vos_sys"

* voltage injection
alter Vi acmag=1
alter Ii acmag=0
ac dec 40 1 1e9
let v1 = v(x)
let i1 = i(Vi)
let a = v(x)/(v(xfilt.inp)-v(xfilt.inm))
let adb = db(a)
meas ac a0_db find adb at=10
meas ac gbw when adb=0 fall=1
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"

* current injection
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 1 1e9
let v2 = v(x)
let i2 = i(Vi)

* Tian loop gain
let t = -1/(1-1/(2*(ac1.i1*v2-ac1.v1*i2)+ac1.v1+i2))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = 180+phc
let fc_mhz = fc/1e6
echo "pm_deg = $&pm"
echo "loop_unity_mhz = $&fc_mhz"
.endc
.end
