* Small receiver for the ground probe tests
.subckt receiver inp inn outp outn bias vdd vss
XCin inp vss cparasitic c=10f
xamp inp inn midp midn bias vdd vss amp gain=4 $ first stage
xbuf midp midn outp outn
+ vss bias vdd buffer params: fingers = 6
xload outp outn load
XM1 bias bias vss vss sg13_lv_nmos w=1u l=0.5u
.ends receiver
