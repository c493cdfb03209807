Block currents and power, pattern idle
.param corner_index=0
.param source_vpp=0.2

* design tail currents in mA, by instance, from the unit fingers of 50 uA
* eq      eq_core: ctle_hf 1.2 and ctle_mf 1.2, 24 fingers each
* la1     la_stage, 18 fingers
* inj     offset_inject, 10 fingers
* la2     la_stage, 28 fingers
* la3     la_stage, 20 fingers
* drv     cml_driver: pre-driver 1.2 (24 fingers) and output stage 5.6 (112)
* filt    offset_filter: the op-amp's reference 26 uA (two PMOS units), tail 26, followers 13 each, output sink 52
* bias (ibias, the reference and vref), the tail servos (a 50 uA replica each)
* and term (no DC path) have no design value.
.param design_eq_ma=2.4 design_la1_ma=0.9 design_inj_ma=0.5 design_la2_ma=1.4
+ design_la3_ma=1.0 design_drv_ma=6.8 design_filt_ma=0.13
.csparam design_eq_ma={design_eq_ma}
.csparam design_la1_ma={design_la1_ma}
.csparam design_inj_ma={design_inj_ma}
.csparam design_la2_ma={design_la2_ma}
.csparam design_la3_ma={design_la3_ma}
.csparam design_drv_ma={design_drv_ma}
.csparam design_filt_ma={design_filt_ma}

* pattern held at its idle level
Vpattern pattern 0 dc 0

.include circuits/eq_core.sp
.include circuits/offset_filter.sp
.include build/benches/channel_currents.sp
.include benches/channel_bench.sp
.include benches/eye_cable.sp

* channel, each block's vss through V<instance>
xdut rxp rxn outp outn hf0 hf1 hf2 mf0 mf1 mf2 ibias vdd 0 channel_currents

.control
* Every instance of the channel with a vss port goes in this list, because the
* post script fails on supply current that the probes do not account for.
set blocks = ( term inp_pad inn_pad outp_pad outn_pad clamp eq la1 inj la2 la3 drv filt bias servo_hf servo_mf servo_la1 servo_inj servo_la2 servo_la3 servo_pre servo_out )
set designed = ( eq la1 inj la2 la3 drv filt )

save vdd vdd#branch
foreach block $blocks
  save v.xdut.vx{$block}#branch
end

* Take the idle currents from a short transient, because a failed operating
* point would silently become a transient one.
tran 0.1n 20n
meas tran supply_a avg i(vdd) from=10n to=20n
meas tran supply_v avg v(vdd) from=10n to=20n
let total = -1000*supply_a
let power = total*supply_v
echo "supply_current_ma = $&total"
echo "power_mw = $&power"
echo "supply_volts = $&supply_v"

* each block's current, and what the probes leave out
let probed = 0
foreach block $blocks
  meas tran block_a avg i(v.xdut.vx{$block}) from=10n to=20n
  let current = 1000*block_a
  let probed = probed + current
  echo "current_{$block}_ma = $&current"
end
let unprobed = total - probed
echo "unprobed_current_ma = $&unprobed"

foreach block $designed
  let design = design_{$block}_ma
  echo "design_{$block}_ma = $&design"
end
.endc
.end
