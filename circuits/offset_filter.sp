* Offset loop filter
.subckt offset_filter sensep sensen ctrl pbias vdd vss

* integrator, inverting side
XRp sensep inm vss rhigh w=1u l=811u $ 1.2 Mohm at tt, sized with the inject gm for the cut-off
* Lead beside XRp, its zero at 100 kHz on the pole of the inject gate filter, its own pole at 24 MHz.
XRlp sensep lp vss rhigh w=1u l=3.3u $ 5 kohm
XClp lp inm cap_cmim w=29.6u l=29.6u $ 1.31 pF
* 17 pF a side in three units, each within the kit's largest MIM device
XCp1 inm ctrl cap_cmim w=61.5u l=61.5u
XCp2 inm ctrl cap_cmim w=61.5u l=61.5u
XCp3 inm ctrl cap_cmim w=61.5u l=61.5u

* matching network, non-inverting side
* Its capacitors go to vdd, so a common-mode input leaves ctrl on vdd, as the inject reference is.
XRn sensen inp vss rhigh w=1u l=811u
XRln sensen ln vss rhigh w=1u l=3.3u
XCln ln inp cap_cmim w=29.6u l=29.6u
XCn1 inp vdd cap_cmim w=61.5u l=61.5u
XCn2 inp vdd cap_cmim w=61.5u l=61.5u
XCn3 inp vdd cap_cmim w=61.5u l=61.5u

xamp inp inm ctrl pbias vdd vss opamp

* wire loads
XCwp inm vss cparasitic c=20f $ long route along the resistor
XCwn inp vss cparasitic c=20f
.ends
