Block currents and power, pattern idle, at the corner's supply, 1.08 V and 1.32 V
.param corner_index=0
.param source_vpp=0.2

* design tail currents in mA, by instance, from the unit fingers of 50 uA
* eq      eq_core: ctle_hf 1.2 and ctle_mf 1.2, 24 fingers each
* la1     la_stage, 20 fingers
* inj     offset_inject, 10 fingers
* la2     la_stage, 30 fingers
* drv     cml_driver: pre-driver 1.4 (28 fingers) and output stage 7.5 (150)
* filt    offset_filter: the op-amp's tail, followers and output sink, 2 fingers
* bias (ibias and the inject reference) and term (no DC path) have no design value.
.param design_eq_ma=2.4 design_la1_ma=1.0 design_inj_ma=0.5 design_la2_ma=1.5
+ design_drv_ma=8.9 design_filt_ma=0.1
.csparam design_eq_ma={design_eq_ma}
.csparam design_la1_ma={design_la1_ma}
.csparam design_inj_ma={design_inj_ma}
.csparam design_la2_ma={design_la2_ma}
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
set blocks = ( term eq la1 inj la2 drv filt bias )
set designed = ( eq la1 inj la2 drv filt )

save vdd vdd#branch
foreach block $blocks
  save v.xdut.vx{$block}#branch
end

* Take the idle currents from a short transient, because a failed operating
* point would silently become a transient one. Tag 0 is the corner's own supply.
foreach tag 0 108 132
  set suffix = ""
  if $tag > 0
    let volts = $tag/100
    alterparam vdd=$&volts
    reset
    set suffix = _$tag
  end
  tran 0.1n 20n
  meas tran supply_a avg i(vdd) from=10n to=20n
  meas tran supply_v avg v(vdd) from=10n to=20n
  let total = -1000*supply_a
  let power = total*supply_v
  echo "supply_current{$suffix}_ma = $&total"
  echo "power{$suffix}_mw = $&power"

  * each block's current, and what the probes leave out
  let probed = 0
  foreach block $blocks
    meas tran block_a avg i(v.xdut.vx{$block}) from=10n to=20n
    let current = 1000*block_a
    let probed = probed + current
    echo "current_{$block}{$suffix}_ma = $&current"
  end
  let unprobed = total - probed
  echo "unprobed_current{$suffix}_ma = $&unprobed"
end

foreach block $designed
  let design = design_{$block}_ma
  echo "design_{$block}_ma = $&design"
end
.endc
.end
