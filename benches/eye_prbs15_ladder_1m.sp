Eye after the RLGC ladder cut to 1 m, PRBS15 piece with its longest runs
.param corner_index=0
.param source_vpp=0.2

.include benches/prbs15_piece.inc
.include benches/eye_setup.sp
.include benches/eye_cable_ladder_1m.sp

.control
* estimate output noise at the no-signal point
noise v(outp,outn) Vpattern dec 10 1k 10g
setplot noise2
wrdata eye_noise.txt onoise_total
let noise_uv = onoise_total*1e6
echo "out_noise_uv = $&noise_uv"

* Run the pattern 2.5 ns longer than the bridged-T deck, by which this ladder's delay
* exceeds the delay that the bridged-T keeps, so that eye.py compares the same 554 bits as there.
save v(outp) v(outn) v(xdut.ctrl) v(vdd) i(vdd)
tran 5p 472.05n 0 5p
let vdiff = v(outp) - v(outn)
* Write the times in full, because a step that ends just short of a source corner
* leaves points 1e-20 s apart, which 11 digits print as one.
set numdgt=16
wrdata eye_wave.txt vdiff
unset numdgt
meas tran idd_avg avg i(vdd) from=0 to=472.05n
meas tran vdd_avg avg v(vdd) from=0 to=472.05n
let power = -idd_avg*vdd_avg*1000
echo "power_mw = $&power"
.endc
.end
