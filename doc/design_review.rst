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
       own. On the eye it stays within 3.1 ps of jitter and 1.0 mV of eye height of the bridged-T at
       tt, ss_cold and ss_hot_bcs, so the eye rows stay on the bridged-T (finding 27).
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
       fourth order. The ladder now differs from the bridged-T by 3.1 ps of jitter and 1.0 mV of eye
       height at most.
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
