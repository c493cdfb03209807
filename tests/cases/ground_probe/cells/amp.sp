* Amplifier for the ground probe tests
.subckt amp inp inn outp outn bias vdd vss gain=2
R1 vdd outp 1k
R2 vdd outn 1k
.ends amp
