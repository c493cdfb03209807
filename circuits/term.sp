* Input termination
.subckt term inp inn vss

* legs
XRp inp cm vss rppd w=10u l=1.65u $ 100 ohm across both legs at tt (ctle_ac), wide for the line current
XRn inn cm vss rppd w=10u l=1.65u

* centre tap
XCcm cm vss cap_cmim w=36u l=36u $ about 2 pF, holds the tap at the line common mode
.ends
