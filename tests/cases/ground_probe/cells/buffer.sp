* Buffer and load for the ground probe tests
.subckt buffer inp inn outp outn vss bias vdd fingers=4
R1 vdd outp 1k
R2 vdd outn 1k
.ends buffer

.subckt load outp outn
R1 outp outn 100
.ends load
