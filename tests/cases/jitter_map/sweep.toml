# Jitter map of two corners and four code pairs, for the tests of sweeps/jitter_map.py

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog channel whose views are SPICE subcircuits"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {corner_index = 0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {corner_index = 1}

[[bench]]
name = "eye"
deck = "benches/eye.sp"
post = "python3 benches/eye.py --stop 235.2n --lag 40:44"
minutes = 25

[[spec]]
name = "map_bit_errors"
figure = "eye.bit_errors"
max = 0
at = {source_vpp = 0.2, hf_code = [3, 4], mf_code = [4, 5]}

[[spec]]
name = "map_jitter_pp"
figure = "eye.jitter_pp_ps"
unit = "ps"
max = 200
stretch = true
at = {source_vpp = 0.2, hf_code = [3, 4], mf_code = [4, 5]}

[[spec]]
name = "map_eye_height"
figure = "eye.eye_height_mv"
unit = "mV"
min = 150
stretch = true
at = {source_vpp = 0.2, hf_code = [3, 4], mf_code = [4, 5]}
