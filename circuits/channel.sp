* Uplink channel
.subckt channel inp inn outp outn hf0 hf1 hf2 mf0 mf1 mf2 ibias vdd vss

* input pads and termination
* The pads load the line through their diodes, so the estimates here are routes alone.
xinp_pad inp gatep vdd vss pad_in
xinn_pad inn gaten vdd vss pad_in
xterm inp inn vss term
XCpi gatep vss cparasitic c=20f $ route from the pad cell to ctle_hf's gates
XCni gaten vss cparasitic c=20f

* equalizer core
xeq gatep gaten eqp eqn midp midn hf0 hf1 hf2 mf0 mf1 mf2 gate_hf gate_mf vdd vss eq_core
XCpe eqp vss cparasitic c=10f
XCne eqn vss cparasitic c=10f
xservo_hf gatep gaten gate_hf pbias nbias vdd vss tail_servo pair_w=20u
xservo_mf midp midn gate_mf pbias nbias vdd vss tail_servo pair_w=6.67u

* limiting stages and offset injection
* la1 and the inject pair hold their tails by one law at one density, so
* supply ripple moves neither against the other.
xla1 eqp eqn la1p la1n gate_la1 vdd vss la_stage tail_ng=18
xservo_la1 eqp eqn gate_la1 pbias nbias vdd vss tail_servo pair_w=10u
xinj la1p la1n ctrl vref gate_inj vdd vss offset_inject
xservo_inj ctrl vref gate_inj pbias nbias vdd vss tail_servo pair_w=12u pair_l=0.5u
XCp1 la1p vss cparasitic c=10f
XCn1 la1n vss cparasitic c=10f
xla2 la1p la1n la2p la2n gate_la2 vdd vss la_stage tail_ng=28
xservo_la2 la1p la1n gate_la2 pbias nbias vdd vss tail_servo pair_w=10u
XCp2 la2p vss cparasitic c=10f
XCn2 la2n vss cparasitic c=10f
xla3 la2p la2n la3p la3n gate_la3 vdd vss la_stage tail_ng=20
xservo_la3 la2p la2n gate_la3 pbias nbias vdd vss tail_servo pair_w=10u
XCp3 la3p vss cparasitic c=15f $ longer route to the driver
XCn3 la3n vss cparasitic c=15f

* output driver
xdrv la3p la3n outp outn prep pren gate_pre gate_out vdd vss cml_driver
xservo_pre la3p la3n gate_pre pbias nbias vdd vss tail_servo pair_w=5u pair_l=0.2u
xservo_out prep pren gate_out pbias nbias vdd vss tail_servo pair_w=2.5u pair_l=0.2u
xoutp_pad outp vdd vss pad_out
xoutn_pad outn vdd vss pad_out
XCpo outp vss cparasitic c=20f $ route from the driver to the pad cell
XCno outn vss cparasitic c=20f

* offset loop
xfilt outp outn ctrl pbias vdd vss offset_filter
XCct ctrl vss cparasitic c=10f

* rail clamp
xclamp vdd vss rail_clamp

* bias
xbias ibias nbias pbias vref vdd vss bias
XCnb nbias vss cparasitic c=50f $ nbias and pbias span every block
XCpb pbias vss cparasitic c=50f
.ends
