* Rail clamp
.subckt rail_clamp vdd vss

* nmoscl_4 models the same 168/0.36 um channel with twice the junction area, so
* in ngspice it leaks as much and clamps no harder, on 1.9 times the area.
XCl vdd vss nmoscl_2
.ends
