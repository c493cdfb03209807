* Offset loop filter
.subckt offset_filter sensep sensen ctrl nbias vdd vss

* integrator, inverting side
XRp sensep inm vss rhigh w=1u l=480u $ 710 kohm at tt, sized with the inject gm for a 67 kHz cut-off
XCp inm ctrl cap_cmim w=81.6u l=81.6u $ 10 pF

* matching network, non-inverting side
XRn sensen inp vss rhigh w=1u l=480u
XCn inp vss cap_cmim w=81.6u l=81.6u

xamp inp inm ctrl nbias vdd vss opamp

* wire loads
XCwp inm vss cparasitic c=20f $ long route along the resistor
XCwn inp vss cparasitic c=20f
.ends
