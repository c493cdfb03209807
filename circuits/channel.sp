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
xeq gatep gaten eqp eqn hf0 hf1 hf2 mf0 mf1 mf2 nbias vdd vss eq_core
XCpe eqp vss cparasitic c=10f
XCne eqn vss cparasitic c=10f

* limiting stages and offset injection
xla1 eqp eqn la1p la1n nbias vdd vss la_stage tail_ng=20
xinj la1p la1n ctrl vref nbias vdd vss offset_inject
XCp1 la1p vss cparasitic c=10f
XCn1 la1n vss cparasitic c=10f
xla2 la1p la1n la2p la2n nbias vdd vss la_stage tail_ng=30
XCp2 la2p vss cparasitic c=15f $ longer route to the driver
XCn2 la2n vss cparasitic c=15f

* output driver
xdrv la2p la2n outp outn nbias vdd vss cml_driver
xoutp_pad outp vdd vss pad_out
xoutn_pad outn vdd vss pad_out
XCpo outp vss cparasitic c=20f $ route from the driver to the pad cell
XCno outn vss cparasitic c=20f

* offset loop
xfilt outp outn ctrl nbias vdd vss offset_filter
XCct ctrl vss cparasitic c=10f

* rail clamp
xclamp vdd vss rail_clamp

* bias
xbias ibias nbias vref vdd vss bias
XCnb nbias vss cparasitic c=50f $ nbias spans every block
.ends
