* Offset loop filter
.subckt offset_filter sensep sensen ctrl nbias vdd vss

* integrator, inverting side
XRp sensep inm vss rhigh w=1u l=811u $ 1.2 Mohm at tt, sized with the inject gm for the cut-off
* 17 pF a side in three units, each within the kit's largest MIM device
XCp1 inm ctrl cap_cmim w=61.5u l=61.5u
XCp2 inm ctrl cap_cmim w=61.5u l=61.5u
XCp3 inm ctrl cap_cmim w=61.5u l=61.5u

* matching network, non-inverting side
XRn sensen inp vss rhigh w=1u l=811u
XCn1 inp vss cap_cmim w=61.5u l=61.5u
XCn2 inp vss cap_cmim w=61.5u l=61.5u
XCn3 inp vss cap_cmim w=61.5u l=61.5u

xamp inp inm ctrl nbias vdd vss opamp

* wire loads
XCwp inm vss cparasitic c=20f $ long route along the resistor
XCwn inp vss cparasitic c=20f
.ends
