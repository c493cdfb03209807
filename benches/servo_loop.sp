Tail servo loop gain
* servo_case 0: a la stage's servo with the smallest gate load (offset_inject,
* 10 fingers); 1: the output stage's servo with the largest (112 fingers).
.param servo_case=0
.param fingers={servo_case == 1 ? 112 : 10}
.param replica_w={servo_case == 1 ? 2.5u : 10u}
.param replica_l={servo_case == 1 ? 0.2u : 0.13u}

.include circuits/bias.sp
.include build/benches/tail_servo_probed.sp

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
xbias ibias nbias pbias vref vdd 0 bias

* stage input at its usual common mode, and the stage's tails as the gate load
Vin in 0 {vdd-0.3}
xservo in in gate pbias nbias vdd 0 drain drain_loop tail_servo_probed pair_w={replica_w} pair_l={replica_l}
Vtail tail 0 {vdd-0.75}
XMload tail gate 0 0 sg13_lv_nmos w={5u*fingers} l=0.5u ng={fingers}
XCg gate 0 cparasitic c=30f $ route to the tails

* Tian probe from the replica drain to its follower, DC closed
Vi drain drain_loop dc 0 ac 0
Ii 0 drain dc 0 ac 0

.control
save drain drain_loop gate vi#branch vtail#branch
op
let gate_v = v(gate)
let load_ma = -i(vtail)*1000
echo "gate_v = $&gate_v"
echo "load_ma = $&load_ma"

* voltage injection
alter Vi acmag=1
alter Ii acmag=0
ac dec 20 100 1e10
let v1 = v(drain)
let i1 = i(Vi)

* current injection
alter Vi acmag=0
alter Ii acmag=1
ac dec 20 100 1e10
let v2 = v(drain)
let i2 = i(Vi)

* Tian loop gain, positive for negative feedback
let t = -1/(1-1/(2*(ac1.i1*v2-ac1.v1*i2)+ac1.v1+i2))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac loop_dc_db find tdb at=100
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
let ugf_mhz = fc/1e6
let pm_deg = 180+phc
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
