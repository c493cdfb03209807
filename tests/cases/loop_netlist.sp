* Small loop for the open-loop generator tests
.subckt amp_loop in out vdd vss gain=2
xa in fb out
+ vdd vss stage
xb out fb vss feedback
.ends amp_loop
