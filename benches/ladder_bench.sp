Bench cable as an RLGC ladder, loss and delay
.include benches/cable_ladder.sp

* source, 1 V differential behind 100 ohm
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp inp 50
Rsn srcn inn 50

* ladder and load
xcable inp inn outp outn cable_ladder
Rload outp outn 100

.control
ac dec 200 1meg 3g
let gain = 2*(v(outp)-v(outn))
let loss = -db(gain)
let delay_ns = -1e9*cph(gain)/(2*pi*frequency)
let zin = abs(v(inp)/((v(srcp)-v(inp))/50))

* loss at the five points and above the band
meas ac loss_10mhz_db find loss at=10meg
meas ac loss_100mhz_db find loss at=100meg
meas ac loss_320mhz_db find loss at=320meg
meas ac loss_640mhz_db find loss at=640meg
meas ac loss_1ghz_db find loss at=1g
meas ac loss_2ghz_db find loss at=2g

* phase delay and input impedance
meas ac delay_100mhz_ns find delay_ns at=100meg
meas ac delay_640mhz_ns find delay_ns at=640meg
meas ac zin_100mhz_ohm find zin at=100meg
let delay_spread_ns = delay_100mhz_ns - delay_640mhz_ns
print delay_spread_ns

* cut-offs of one section from its own elements, as a lumped LC section of
* L0 + 2M and as the coupled chain, whose phase reaches pi where w^2 C (L0 - 2M) = 4
let coil_l = @l.xcable.xp.l2[inductance]
let mutual_l = @k.xcable.xp.k1[k]
let section_c = @c.xcable.xp.x2.c0[capacitance]
let cutoff_ghz = 1e-9/(pi*sqrt((coil_l + 2*mutual_l)*section_c))
let chain_cutoff_ghz = 1e-9/(pi*sqrt((coil_l - 2*mutual_l)*section_c))
print cutoff_ghz chain_cutoff_ghz
.endc
.end
