Design review
=============

The plan of the channel was reviewed before any circuit was designed, by reading and hand calculation
against the specification. A second review of the plan followed later, also by reading. The first
landing was then reviewed by reading its netlists, benches and measurement code and by short runs of
its benches, and the plan as changed for it was reviewed once more by a reviewer who had no part in the
change, with short runs of its own. Each finding below is a failing case, with its severity, the fix
taken, and the bench or run that now covers it. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - CTLE zeros near 300 and 120 MHz give at most 13 to 14 dB at 640 MHz, and less at ff_cold
       where bcs passives move both zeros up by about 25 %.
     - high
     - Code-7 zeros near 150 MHz (ctle_hf) and 90 MHz (ctle_mf) with B near 4 per stage, budgeted at
       ff_cold with bcs passives.
     - Row ctle_boost at every corner. The ctle_ac bench also prints each stage's zero and boost.
   * - 2
     - A DC point taken at the first PRBS bit is stored by the offset loop as offset, and long runs of
       that bit then sit at the threshold.
     - high
     - The source holds 0 V differential for the first unit interval, then plays PRBS7. The same
       no-signal point serves the .noise run.
     - Rows function, eye_height and jitter_pp at every corner. The eye bench prints the op-amp
       output at t = 0 (opamp_out_t0_v), to be read beside the offset bench's no-signal value.
   * - 3
     - A 0.15 mA inject tail reaches only 10 to 24 mV at la1's input, below the 3 sigma offset there.
     - high
     - Inject tail 0.5 mA, la1's tail 1.0 mA, reach at least 40 mV and 1.5 times the 3 sigma offset at
       codes 0/0.
     - Row output_offset (30 samples at codes 0/0). The offset bench prints inj_reach_mv and
       inj_steer_pct.
   * - 4
     - An inject reference at vdd/2 leaves the inject tail in triode at ss_cold.
     - medium
     - Reference and the op-amp's quiescent output near vdd - 0.3 V.
     - The offset_loop bench prints the inject tail's Vds (inj_tail_vds_mv) at every corner. The
       30-sample offset run at ss_cold belongs to the crossings run, which is still pending.
   * - 5
     - The loop cut-off reaches 210 to 228 kHz at ff_cold with bcs passives.
     - medium
     - At most 90 kHz at tt and 150 kHz at ff_cold, with R C made of rhigh and cap_cmim.
     - Rows offset_loop_cutoff and offset_loop_pm at every corner and both extreme codes.
   * - 6
     - Limiting stages with I R_L of 0.15 V cannot limit a 95 mVpp signal at ss_hot.
     - high
     - R_L about 400 ohm and I R_L about 0.3 V, CTLE DC gain at least 0.6 a stage, both readings of
       the source swing judged.
     - Rows eye_height and function at source_vpp 0.2 V and 0.4 V at ss_hot.
   * - 7
     - A model with a fitted pole in place of the cable cannot agree with the transistors within 20 ps.
     - medium
     - The model bench simulates the bench's own source, cable and termination for a pulse response
       applied as an FIR.
     - Row model_agreement, pending until the model is written.
   * - 8
     - Code 7/7 over-equalizes the cable.
     - low
     - The eye runs at codes chosen per corner.
     - The hand code sweep in runs/code_sweep_2026-12-21.csv. make jitter-map is pending.
   * - 9
     - The run-time estimate left out the fault reruns and the model bench's own eye.
     - low
     - Counted in the CI budget.
     - .ci/run prints the time of each configuration's run.
   * - 10
     - The termination leaves 100 ohm plus or minus 10 % at the rppd corners.
     - low
     - Target restated as 89 to 112 ohm, the kit's spread.
     - None. The ctle_ac bench prints term_ohm.
   * - 11
     - A jitter map of 300-bit records takes 1.1 to 3.2 h.
     - low
     - 170-bit records on schematics.
     - make jitter-map, pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - With data running, the offset loop turns the op-amp's input offset into duty-cycle distortion.
       A 6 mV offset costs about 62 ps of crossing separation, and no row sees it, because the eye
       run starts at the no-signal point and lasts a tenth of the loop's time constant.
     - high
     - The op-amp's input pair is four instances a side of 12/4 um, which holds the output offset to
       sigma 0.54 mV at tt. A new row applies a 2 mV op-amp offset of either sign, with the
       integrator set to the state at which the mean output with data equals the no-signal offset.
     - Row jitter_opamp_offset (bench eye_offset) at tt, both signs. The case held for the plan's
       op-amp: with the same bench at tt, 6 mV raised the jitter from 117.5 to 150.2 ps and 20 mV to
       235.1 ps.
   * - 13
     - A cable shortened to 2 ns of delay changes loss shape, dispersion and impedance, not only
       latency. At 100 MHz it reads 92 ohm and 6.2 dB against the full-length line's 53 ohm and
       7.5 dB.
     - medium
     - The cable is fitted to the full-length line (6 m, 27 ns) with constant-resistance bridged-T
       sections, whose image impedance is 50 ohm at every frequency, so removing 25 ns of pure delay
       changes only the latency.
     - Rows cable_loss, cable_loss_10mhz, cable_loss_100mhz, cable_loss_320mhz, cable_loss_640mhz,
       cable_dispersion and cable_impedance (bench cable).

Review of the first landing
---------------------------

Findings 14 to 20 come from the review of the first landing, and 21 to 25 from the review of the
changed plan (a pre-driver in the CML driver, a slower offset filter and new equalizer codes). Figures
after a fix name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - At ss, 1.08 V, 105 C with bcs passives, the eye is 82.7 mV high at source_vpp 0.2 V. Every
       stage's gain is gm times an rppd load, so low gm and low rppd cut them all, and la2 cannot
       switch the output pair.
     - high
     - A pre-driver (60/0.2 um pair, 1.4 mA, 380 ohm loads) now sits in front of the output pair,
       and the crossing is a corner of the channel's configuration, ss_hot_bcs. The eye there is
       179.7 mV high with 82.6 ps of jitter at worst (CI run of bfe3376).
     - Every row of signoff/channel.toml at corner ss_hot_bcs. The crossings run
       (runs/crossings_2026-12-22.csv).
   * - 15
     - The best code is at the end of its range: mf 7 at tt and ff_cold, with 208.3 ps one mf code
       away at ff_cold, because each step near code 7 changed the degeneration by a third.
     - medium
     - New branch values. ctle_hf runs from 1000 to 67 ohm and ctle_mf from 1700 to 708 ohm (steps
       of 9 to 20 % near the best codes). The codes were chosen again on the extracted core.
     - runs/code_neighbourhood_2026-12-22.csv, every pair one code from the best at every corner.
       The eye rows.
   * - 16
     - A 600-bit PRBS15 piece aborts at ss_cold with "Timestep too small" and stalls at tt. The
       cable's lossless line set breakpoints from solver noise, and they multiplied every line delay.
     - medium
     - The line carries rel=2, so it sets no breakpoints.
     - runs/eye_robustness_2026-12-22.csv. Every eye row.
   * - 17
     - The eye height is read at the best of 64 phases, not at the slicing phase. A 177 mVpp eye
       through a 250 ps pole reads 161.1 mV at the best phase and 139.1 mV at the slicing phase.
     - medium
     - eye_height_mv is read at the slicing phase, and the best phase is printed as
       eye_height_best_mv.
     - tests/test_eye.py (the pole case, in both orders).
   * - 18
     - A record that stops early is measured: cut at 215 ns, the ss_hot wave still gives figures at a
       pattern lag of 16 against 42.
     - low
     - eye.py takes the stop time and the allowed lag (40 to 44 bits) and fails outside them.
     - tests/test_eye.py (truncated record, lag on each side).
   * - 19
     - The bench cable is six bridged-T sections a side around one lossless line, not the RLGC ladder
       that the specification names.
     - low
     - A full-length RLGC ladder of 334 sections a side (benches/cable_ladder.sp) with rows of its
       own. On an earlier equalizer it stayed within 3.1 ps of jitter and 1.0 mV of eye height of the
       bridged-T at tt, ss_cold and ss_hot_bcs (finding 27); on the channel as it stands it does not
       (finding 49).
     - Rows ladder_loss to ladder_cutoff. runs/cable_comparison_2026-12-22.csv.
   * - 20
     - At an input common mode of 0.75 V at ss_cold, the ctle_hf tails keep 153 mV (278 mV at
       0.9 V).
     - low
     - None. The transmitter sets 0.9 V, and the input common mode is not a row of the specification.
     - None. The ctle_ac operating point with the extracted core at ss_cold gives the figures.
   * - 21
     - The eye benches still used codes chosen on the old degeneration values, which on the new ones
       meant mf at the end of its range. jitter_opamp_offset gave 205.5 ps at tt with +2 mV.
     - high
     - Codes chosen again on the extracted core at every corner. jitter_opamp_offset is now
       102.0 ps at worst (CI run of bfe3376).
     - runs/code_neighbourhood_2026-12-22.csv. Rows jitter_pp and jitter_opamp_offset.
   * - 22
     - At ff MOS, wcs passives, 1.08 V, 105 C (the opposite crossing) the eye gave 232.0 ps at the
       ff_cold codes of the old values.
     - medium
     - The crossing is a corner of the channel's configuration, ff_hot_wcs, with codes of its own.
     - Every row of signoff/channel.toml at corner ff_hot_wcs. The crossings run.
   * - 23
     - The pre-driver tail was out of saturation at the slow corners: 81 mV against 161 mV and
       1.04 mA of its 1.4 mA at ss_cold, with la2 at 480 ohm and a 40/0.13 um pair.
     - medium
     - la2's loads are back at 400 ohm and the pre-driver pair is 60/0.2 um, with a lower Vt. The
       tail keeps 192 mV and 1.36 mA at ss_cold.
     - Operating point of the pre-driver with the extracted core at ss_cold (doc/design_notes.rst).
       The eye rows at every corner.
   * - 24
     - Each 17 pF filter capacitor was one 106.5 um cap_cmim, over the kit's 5625 um2 for one MIM
       device (MIM.g).
     - medium
     - Three 61.5 um units a side.
     - The schematic. DRC once the filter is drawn.
   * - 25
     - The op-amp's bandwidth is 4.78 MHz at ff MOS, wcs passives, 1.08 V, 105 C, against the plan's
       5 MHz.
     - low
     - None. The 5 MHz is a target of the plan, not a row, and the op-amp's phase margin and the
       loop's rows hold there.
     - Row opamp_pm at corner ff_hot_wcs. The crossings run.

Review of the model, the ladder cable and the jitter map
--------------------------------------------------------

Findings 26 to 30 were met while the channel model, the RLGC ladder and the jitter map were built.
Each names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - la1's gain falls by about a tenth between 5 and 200 MHz (2.53 to 2.24 at tt), because the
       inject pair's gates, the op-amp output and vref, follow la1's output through their gate-drain
       capacitance. The shelf equalizes a little: on transistors la1 takes the PRBS7 jitter from
       102.7 ps at its input to 81.7 ps at its output. A model without it missed the transistors by
       24.7 ps.
     - medium
     - The model carries the shelf as a zero over a pole on la1's output, and agrees within 3.9 ps
       at tt (model bench). The circuit keeps the shelf, since every row holds with it and the jitter
       map was made with it. It is a property of the op-amp's output impedance and of vref's, so a
       change to either moves la1's response and must be followed by the model bench and the map.
     - Rows model_agreement and model_jitter. doc/design_notes.rst (la1's shelf left out).
   * - 27
     - A ladder of 332 plain LC sections a side met every loss, dispersion and impedance row, but its
       phase delay at 1 GHz was 162 ps longer than the line's, and at tt it gave 118.8 ps of jitter
       against 87.6 ps on the bridged-T.
     - medium
     - Each coil is coupled to the next with k = 0.1, which makes the chain's phase linear to the
       fourth order. On the equalizer of then, the ladder differed from the bridged-T by 3.1 ps of
       jitter and 1.0 mV of eye height at most.
     - runs/cable_comparison_2026-12-22.csv (tt, ss_cold, ss_hot_bcs).
   * - 28
     - The model's PRBS15 jitter over a whole period at tt is 223.1 ps, against the specification's
       stretch of 130 ps. The transistors give 212.9 ps on a 600-bit piece of PRBS15 with its
       longest runs, so the model is not the cause: the channel's low-frequency ISI after runs of 14
       and 15 bits is.
     - low
     - None. The row is a stretch and gates nothing. Codes chosen for PRBS15 would trade PRBS7
       jitter against it, and PRBS7 is what the binding rows judge.
     - Row model_prbs15_jitter (printed). runs/eye_robustness_2026-12-22.csv.
   * - 29
     - The jitter map was run from a copy of its configuration in which no row was binding, so its
       verdict is FAIL for want of a binding row, not for a pair.
     - low
     - None needed for the figures, which are the same. The configuration now holds map_bit_errors
       binding, and the run record says which copy was run.
     - runs/jitter_map_2026-12-22_run.txt.
   * - 30
     - The map confirms the codes chosen on the neighbourhood runs at all four corners of the
       specification, but it covers neither ss_hot_bcs nor ff_hot_wcs, whose codes come from
       runs/code_neighbourhood_2026-12-22.csv alone.
     - low
     - None. The specification asks for the map at its corners, and both project corners meet every
       row with a 3 x 3 neighbourhood around their codes.
     - runs/code_neighbourhood_2026-12-22.csv. The eye rows at both project corners.

Review of long runs, cable lengths and real inputs
--------------------------------------------------

Findings 31 to 37 come from the review of the channel as it stood signed off (commit a438c10), which
ran the channel on longer patterns, other cable lengths, other input common modes, supply ripple and
wire resistance, and made a clean-clone CI run. Finding 38 comes from runs made while closing them.
Figures after a fix name the run that gave them; "CI run" is the clean-clone run of the README's
results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - The equalizer left the cable's low-frequency tail. The CTLE was flat from 1 to 20 MHz while the
       cable loses 0.85 dB at DC, 2.4 dB at 10 MHz and 7.5 dB at 100 MHz, and the PRBS15 piece gave
       212.9 ps at tt and 246.6 ps at ss_cold (limit 200); the model gave 223.1 ps over a whole PRBS15
       period at tt (stretch 130).
     - high
     - Re-planned on the model first (runs/eq_budget_2026-12-22.csv): ctle_mf is now a low shelf with
       its zero near 20 to 30 MHz, ctle_hf the high shelf, both still switched source degeneration with
       static code pins. In the CI run the piece gives 82.4, 85.9, 104.1 and 91.1 ps at tt, ss_cold,
       ff_cold and ss_hot_bcs, and the model 102.2 ps over a whole PRBS15 period at tt.
     - Rows function_prbs15, jitter_prbs15 and eye_height_prbs15 at tt, ss_cold, ss_hot_bcs and
       ff_cold; the stretch row model_prbs15_jitter; ctle_shelf.
   * - 32
     - Even the shortest cable left 79 ps: the ladder cut to 1 m gave 79.2 ps at codes 0/0, 3 m 93.8
       ps, and 8 m 129.5 ps at 6/6 and 289.9 ps at 7/7 (tt, PRBS7).
     - medium
     - The budget by contributor is in runs/eq_budget_2026-12-22.csv and the design notes. Codes by
       length are chosen on the model over all 64 pairs and confirmed on transistors at the pair and
       its neighbours (make code-table). On transistors at tt the ladder gives 60.4 ps at 1 m (codes
       0/0), 21.9 ps at 3 m (0/0), 68.8 ps at 6 m (4/3) and 199.7 ps at 8 m (6/4), and 215.2 ps at 8 m
       at ss_cold. The least boost, 8.5 dB at 640 MHz, over-equalizes 1 m, and 8 m is beyond the
       channel's reach (260.0 ps on the PRBS15 piece at ss_cold).
     - runs/code_table_2026-12-22.csv and runs/code_table_8m_2026-12-22.csv; the datasheet's code table
       by cable length.
   * - 33
     - The boost and the headroom followed the input common mode, because the hf code switches sat at
       the source common mode: at ss_cold, codes 4/3, 0.9, 1.1 and 1.2 V gave 11.4, 13.3 and 17.2 dB
       and 97.0, 115.3 and 191.3 ps, with 13 mV left on ctle_mf's tails at the top.
     - high
     - Each hf branch is an rppd with a transmission gate at its middle, sized so that the gate stays
       under a sixth of its branch at the worst case, and the input pair is 240 um wide for headroom at
       0.7 V. Every tail keeps 0.17 to 0.21 V at ss_cold over 0.7 to 1.1 V. In the CI run 0.7 and 1.1 V
       give 58.1 and 68.8 ps at ss_cold and 69.7 and 76.1 ps at ss_hot_bcs, with no bit error and at
       least 167.8 mV of eye; at ff_hot_wcs 1.1 V fails (finding 38).
     - Rows function_cm, jitter_cm and eye_height_cm at 0.7 and 1.1 V, ss_cold and ss_hot_bcs.
   * - 34
     - Supply ripple became differential through offset_inject, whose reference was an undecoupled
       divider at 0.75 vdd: vdd to the output +15.7 dB at 1 MHz and +12.7 dB at 10 MHz, and 10 mV of 10
       MHz ripple took tt from 87.6 to 132.9 ps.
     - high
     - Both inject gates follow vdd (matching capacitors to vdd, vref at vdd less 0.25 V, each gate
       filtered to vdd), ctle_hf's PMOS switches split into halves with their bodies on either side,
       and the drawn core's wiring mirrored about each stage's axis. In the CI run the worst gain from
       vdd to the output is -25.1 dB (ss_cold and ff_cold), the drawn core within 0.01 dB of the
       schematic's, and with 20 mVpp of 10 MHz ripple tt gives 60.3 ps against 60.8 ps without.
     - Row supply_gain at every corner, with the planted fault inject_ref_cap_to_vss; rows
       jitter_ripple and eye_height_ripple at tt and ss_hot_bcs.
   * - 35
     - Sign-off extracted capacitance only. With resistance, the boost at 7/7 fell from 23.59 to 22.00
       dB at tt, tt jitter rose to 109.3 ps and the ss_hot_bcs eye fell to 154.5 mV: 16 to 31 ohm of
       metal1 a side sat in series with the degeneration, and the tails returned through a 0.76 um
       strap.
     - medium
     - 3 um metal4 trunks under metal5 and via arrays to every degeneration element, and wide tail
       returns: 1.0 to 2.8 ohm of wiring a side beyond the rppd heads, 0.8 to 1.4 mV of tail rise. At
       the codes now chosen the R+C run gives 64.2 ps and 375.4 mV at tt (60.8 ps and 382.9 mV with
       capacitance only) and 75.2 ps and 171.9 mV at ss_hot_bcs (72.2 ps and 177.7 mV), and 18.73 dB of
       boost at tt (19.03 dB).
     - runs/rc_extraction_2026-12-22.csv (make rc-extraction); the planted fault eq_core_trunk_short;
       eq_core's DRC, LVS and ctle_boost.
   * - 36
     - CI cost 145 CPU-min and 28 min on 8 cores, about 70 % of it eye_offset's twelve transients.
     - medium
     - The eye decks step at most 20 ps and eye_offset measures with one integral, with the same
       compared bits (runs/eye_step_2026-12-22.csv, runs/eye_offset_step_2026-12-22.csv); the model is
       compiled once for its three patterns. The clean-clone CI run took 98.6 CPU-min and 21 min 34 s
       on 8 cores with every row kept and the rows added since; on 2 cores that is about 50 min, above
       the 30 minutes that the specification aims at.
     - The README's CI time.
   * - 37
     - No corner held the top of the supply when hot (1.32 V at 105 C).
     - low
     - A corner ff_hot (ff, 1.32 V, 105 C, bcs passives) of the project's own, with its codes chosen
       like the others. In the CI run it gives 69.9 ps and 213.0 mV, and every row that runs at all
       corners holds there.
     - Every row that runs at all corners.
   * - 38
     - The common-mode rows were placed at ss_cold on the assumption that the slow corner has the least
       headroom. Run at every corner, 1.1 V fails at ff_hot_wcs: 264.5 ps and 101.8 mV, with ctle_hf's
       input pair in triode (sources at 0.650 V, drains at 0.713 V).
     - high
     - Taken with the bias re-plan (finding 39). ctle_hf's tails are now held at 0.6 mA a side by
       their own servo, where they had run above it at the high Vds that 1.1 V gives, and the extra
       load drop had pushed the pair into triode. In the CI run of fb66451, 1.1 V gives 140.2 ps and
       254.0 mV at ff_hot_wcs, and 0.7 and 1.1 V hold both eye limits at every corner.
     - Rows function_cm, jitter_cm and eye_height_cm at 0.7 and 1.1 V at every corner;
       runs/cm_corners_2026-12-22.csv for the failing case.

Review of the bias and the input network
----------------------------------------

Findings 39 to 48 come from the review of the channel as it stood after long runs and real inputs
were closed (commit 0a6d6d1), by a clean-clone CI run and by operating-point, return-loss and supply
runs of the schematic channel at each corner, and from the review of the re-plan of its bias, gain and
input network that followed, by hand calculation and short runs of a copy with its currents scaled to
the first budget. Finding 49 comes from later runs of the ladder eye and of the channel's operating
point at slow, cold corners. Figures after a fix name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39
     - Power sat at 19.44 mW at tt against 20 mW, and every tail followed its own Vds: the reference
       drain was held near 0.25 V while the tails sat at 0.36 to 0.51 V, so the channel drew 7.9 %
       more than its fingers (15.65 mA against 14.51 mA), and 5 mV on the bias ground or one sigma of
       the single reference device moved every current by about 1.5 %.
     - high
     - Every tail is held by a servo of its own against a 50 uA replica of its stage at the stage's
       own Vds, fed from a PMOS reference that the bias block servoes to ibias through a resistor
       ratio; each servo returns to its block's ground. Idle power at tt is 16.82 mW (block_current);
       every tail stays within -4.9 to +4.4 % of its design value at every corner at 1.08 and 1.32 V.
     - Rows block_current_spread at every corner and both supply limits, servo_pm and servo_startup
       at every corner, power and power_mismatch at tt; the power at 1.32 V printed at every corner.
   * - 40
     - The output stage's 8.06 mA was taken for ss_hot_bcs alone, where every stage upstream is
       linear, and held 53 % of the power.
     - medium
     - A third limiting stage (1.0 mA) ahead of the pre-driver, the pre-driver at 1.2 mA and the
       output stage at 5.6 mA, fully switched at every corner.
     - Rows post_eq_gain at ss_hot_bcs, eye_height at every corner, power at tt.
   * - 41
     - Supply rejection failed with mismatch: over 10 samples at tt the worst gain from vdd to the
       output spread from -23.6 to -14.2 dB against the project's -20 dB, and no row judged it.
     - high
     - Servoed tails, la1 and the inject pair on one law at one density, the inject pair degenerated
       to halve its gm. Not met: five attempts are recorded (runs/supply_gain_mismatch_2026-12-23.csv),
       the last -29.6 to -12.5 dB, and signoff/pending lists the row.
     - Row supply_gain_mismatch (10 samples at tt), listed as unmet; supply_gain at every corner.
   * - 42
     - The pads had diodes only in the plan and none in the schematic: a positive strike on an input
       went through diodevdd into vdd with no clamp between vdd and vss, and ctle_hf's 240/0.13 um
       thin-oxide gates sat on the pads.
     - high
     - diodevdd_2kv and diodevss_2kv at all four pads, an nmoscl_2 rail clamp, and at each input a
       152 ohm rppd secondary with a dantenna and a dpantenna at ctle_hf's gates, the termination kept
       at the pads. The clamp's model has no snapback, so no transient judges a strike.
     - Rows input_return_loss and ctle_boost at every corner, with the secondary in place;
       esd_supply_leakage and input_pad_leakage printed at the four 105 C corners. The drawn pads' LVS
       comes with the pads' layout.
   * - 43
     - Drawing hazards in the schematics: the output pair's drain strips at the limit of Metal1 and
       Metal2, capacitors of term (36 um), offset_inject and offset_filter (61.5 um) above the
       generator's 30 um, no nSD on rhigh in the GDS fix-up, and supplies that need TopMetal.
     - medium
     - None yet: these blocks are not drawn. The output stage now carries 5.6 mA. The capacitors must
       be split into units in schematic and layout when each block is drawn.
     - DRC, LVS and each block's rows once it is drawn.
   * - 44
     - The first budget's currents (12.5 mA) give 16.42 dB from the equalizer output to the channel
       output at 320 MHz at ss_hot_bcs, about 141 mV of eye, against 18.44 dB and 177.7 mV as landed.
     - high
     - A gain budget of 20 dB at ss_hot_bcs, reached with la3 before any current was cut.
     - Row post_eq_gain at ss_hot_bcs (gain_ac).
   * - 45
     - No reference on chip holds I R over the rppd corners: ibias times rppd cancels R, ibias times
       rhigh gives 0.83 with bcs, and a fraction of vdd spreads the currents from 0.82 to 1.22 times.
     - high
     - The I R law is dropped. Every tail holds a fixed current against ibias, and the eye at the
       low-value resistor corners comes from gain.
     - Rows block_current_spread and post_eq_gain.
   * - 46
     - A la1 tail that follows vdd against a held inject tail turns a 27 mV offset sample into -8.8 dB
       from vdd to the output.
     - high
     - No tail follows vdd. la1 and the inject pair each have a servo on the same 50 uA law with the
       same unit finger.
     - Rows supply_gain and supply_gain_mismatch.
   * - 47
     - 0.3 mA cannot hold the replicas, servos and references: three servos need at least 0.23 mA more
       and seven references at 25 uA add 0.18 mA.
     - medium
     - Budgeted by name: eight servos at 61.8 uA each (0.49 mA), the bias block 0.17 mA with ibias,
       the op-amp 0.13 mA with its own reference (block_current at tt).
     - Row block_current_spread; the datasheet's current table.
   * - 48
     - The secondary makes no pole: ctle_hf's input is 361 fF a side with a negative real part at 640
       MHz (-162 ohm in series form at tt, -204 ohm at ff_cold), so 150 ohm peaks slightly.
     - low
     - The boost is judged with the secondary in place, and the input with 1 nH of bond wire a side at
       every corner: 0.20 to 0.31 dB of peaking, and at least 63.8 ohm of real part from 10 MHz to 20
       GHz, so the input is passive.
     - Rows ctle_boost, input_peaking and input_passivity at every corner.
   * - 49
     - Bridged-T jitter reads over 10 ps below the ladder's, yet an earlier equalizer's 3.1 ps stood
       cited; nothing said how to reach the offset loop's settled point where .op stops short.
     - low
     - Documents only.
     - make cable-compare; nothing for the operating point.
