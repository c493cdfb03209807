* Offset loop filter
.subckt offset_filter sensep sensen ctrl nbias vdd vss

* integrator, inverting side
XRp sensep inm vss rhigh w=1u l=811u $ 1.2 Mohm at tt, sized with the inject gm for the cut-off
XCp inm ctrl cap_cmim w=106.5u l=106.5u $ 17 pF

* matching network, non-inverting side
XRn sensen inp vss rhigh w=1u l=811u
XCn inp vss cap_cmim w=106.5u l=106.5u

xamp inp inm ctrl nbias vdd vss opamp

* wire loads
XCwp inm vss cparasitic c=20f $ long route along the resistor
XCwn inp vss cparasitic c=20f
.ends
