* Output pad protection
.subckt pad_out pad vdd vss

* primary diodes
XDp vdd pad vss diodevdd_2kv
XDn vdd pad vss diodevss_2kv
.ends
