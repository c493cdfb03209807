Eye after the cable, PRBS7, with 10 MHz ripple on vdd
.param corner_index=0
.param source_vpp=0.2

.include benches/prbs7.inc
.include benches/eye_setup.sp
.include benches/eye_cable.sp

* 20 mVpp of ripple on vdd, in place of channel_bench.sp's none
.param ripple_vpp=20m ripple_hz=10meg

.control
* estimate output noise at the no-signal point
noise v(outp,outn) Vpattern dec 10 1k 10g
setplot noise2
wrdata eye_noise.txt onoise_total
let noise_uv = onoise_total*1e6
echo "out_noise_uv = $&noise_uv"

* run the pattern
save v(outp) v(outn) v(xdut.ctrl) v(vdd) i(vdd)
tran 20p 235.2n 0 20p
let vdiff = v(outp) - v(outn)
* Write the times in full, because a step that ends just short of a source corner
* leaves points 1e-20 s apart, which 11 digits print as one.
set numdgt=16
wrdata eye_wave.txt vdiff
unset numdgt
meas tran idd_avg avg i(vdd) from=0 to=235.2n
meas tran vdd_avg avg v(vdd) from=0 to=235.2n
let power = -idd_avg*vdd_avg*1000
echo "power_mw = $&power"
let ctrl0 = v(xdut.ctrl)[0]
echo "opamp_out_t0_v = $&ctrl0"
.endc
.end
