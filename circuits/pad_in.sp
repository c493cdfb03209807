* Input pad protection
.subckt pad_in pad gate vdd vss

* primary diodes
XDp vdd pad vss diodevdd_2kv
XDn vdd pad vss diodevss_2kv

* secondary resistor
* rppd's 0.5 um minimum length rules out the 1 um width of the kit's own secondary
* protection at 150 ohm, so the resistor is 2 um wide.
XRs pad gate vss rppd w=2u l=0.9u $ 152 ohm at tt, 140 bcs, 163 wcs

* secondary diodes, sized as in the kit's I/O library
XDs vss gate dantenna l=3.1u w=0.64u
XDv gate vdd dpantenna l=0.64u w=4.98u
.ends
