Gain from the equalizer output to the channel output
.param corner_index=0
.param source_vpp=0.2

* pattern held at its idle level, driven for AC
Vpattern pattern 0 dc 0 ac 1

.include benches/eye_setup.sp
.include benches/eye_cable.sp

.control
save xdut.eqp xdut.eqn xdut.la1p xdut.la1n xdut.la2p xdut.la2n xdut.la3p xdut.la3n outp outn
op
ac dec 40 1meg 4g

* stage by stage, differential
let eq_out = v(xdut.eqp) - v(xdut.eqn)
let la1 = v(xdut.la1p) - v(xdut.la1n)
let la2 = v(xdut.la2p) - v(xdut.la2n)
let la3 = v(xdut.la3p) - v(xdut.la3n)
let channel_out = v(outp) - v(outn)
let post_db = db(channel_out/eq_out)
let la1_db = db(la1/eq_out)
let la2_db = db(la2/la1)
let la3_db = db(la3/la2)
let driver_db = db(channel_out/la3)
meas ac post_eq_gain_320mhz_db find post_db at=320meg
meas ac post_eq_gain_10mhz_db find post_db at=10meg
meas ac la1_gain_320mhz_db find la1_db at=320meg
meas ac la2_gain_320mhz_db find la2_db at=320meg
meas ac la3_gain_320mhz_db find la3_db at=320meg
meas ac driver_gain_320mhz_db find driver_db at=320meg
.endc
.end
