Bench cable loss and delay
.include benches/cable.sp

* source, 1 V differential behind 100 ohm
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp inp 50
Rsn srcn inn 50

* cable and load
xcable inp inn outp outn cable
Rload outp outn 100

.control
ac dec 200 1meg 3g
let gain = 2*(v(outp)-v(outn))
let loss = -db(gain)
let delay_ns = -1e9*cph(gain)/(2*pi*frequency)
let zin = abs(v(inp)/((v(srcp)-v(inp))/50))

* loss at the five points
meas ac loss_10mhz_db find loss at=10meg
meas ac loss_100mhz_db find loss at=100meg
meas ac loss_320mhz_db find loss at=320meg
meas ac loss_640mhz_db find loss at=640meg
meas ac loss_1ghz_db find loss at=1g

* phase delay and input impedance
meas ac delay_100mhz_ns find delay_ns at=100meg
meas ac delay_640mhz_ns find delay_ns at=640meg
meas ac zin_100mhz_ohm find zin at=100meg
let delay_spread_ns = delay_100mhz_ns - delay_640mhz_ns
print delay_spread_ns
.endc
.end
