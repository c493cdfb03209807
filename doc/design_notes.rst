Design notes
============

Each note gives a failure met while the channel was designed, its cause, and the fix. Figures come from
the bench named in the note, at the corner given, on schematics unless the note names the extracted
core.

Equalizer
---------

Zeros too high with the first capacitors
   The first degeneration capacitors put the code-7 zeros at 186 and 115 MHz, and boost at 7/7 was
   17.96 dB at tt (ctle_ac). The capacitors were enlarged and Rs raised by 6 %, which brought the zeros
   to 151 and 88 MHz and the boost to 19.4 dB.

Short of B with narrow input pairs
   With 40 um pairs the boost at ff_cold was 17.95 dB (ctle_ac). The pairs were widened to 60 um, which
   raised gm, B and the DC gain together.

ctle_mf tails close to triode
   ctle_mf's input sits one load drop below vdd, so its tails kept only 7 mV above saturation at ss_hot.
   The ctle_mf pair was widened to 80 um to lower its Vgs. This costs about 15 % of the ctle_hf output
   pole (1.57 to 1.31 GHz at tt), which ctle_mf loads.

Boost lost to the la1 input
   The wide la1 pair loads ctle_mf, whose output pole fell to 0.69 GHz at tt, costing about 0.8 dB of
   boost at 640 MHz. Code 7/7 still gives 18.55 dB at ff_cold, the worst corner, so the pole was left
   where it is.

Zero reading that can fail
   The +3 dB reading of a stage zero finds no crossing at low codes. The ctle_ac bench uses it for
   nothing else, so a failed reading voids no other figure.

Best code at the end of its range
   With Rs = 919 ohm and branches of about 2 Rs, Rs and Rs/2, each code step near code 7 changed the
   degeneration by a third, and the best mf code was 7 at tt and ff_cold, with 208 ps one code away at
   ff_cold (runs/code_sweep_2026-12-21.csv). Eye runs with the degeneration as one continuous resistor
   put the lowest jitter near 200 ohm for hf and 800 to 1350 ohm for mf at the four corners and the
   ss/bcs crossing, along a diagonal valley in which less hf with more mf gives about the same jitter.
   ctle_mf now has Rs = 1.7 kohm with branches of a fifth, two fifths and four fifths of its
   conductance, so its codes run from 1700 to 708 ohm in steps of 9 to 20 %.

Flat hf optimum at ff_cold
   With ctle_hf at 1 kohm and branches of 1, 2 and 4 mS, its codes ran from 1000 to 125 ohm, and the
   four lowest sat within 17 % of each other. At ff_cold the hf stage hardly matters there, and on the
   extracted core the best pair was hf 0 with mf 5 at 83.9 ps, against 84.1 and 84.9 ps at hf 1 and 2
   (copies of the eye deck with the extracted core, run by hand).
   A resistor added across the hf degeneration showed the jitter rising again below about 100 ohm
   (85.2 ps at 60 ohm). The branches are now 2, 4 and 8 mS, so the codes run from 1000 down to 67 ohm
   and the ff_cold optimum (hf 3, 112 ohm) lies inside the range.

Wire loads inside the drawn core
   The estimated wire loads inside ctle_hf, ctle_mf and eq_core were ideal cparasitic elements, which
   LVS refuses. They were removed once the core was drawn, and the extraction now carries that wiring.

Drain-to-source coupling over the input pairs
   The first drawing ran metal2 along every source and drain finger of the input pairs, which coupled
   28 fF from outn to sp in ctle_mf and 21 fF from midp to sn in ctle_hf and cost 0.3 to 0.5 dB of
   boost against the schematic. The metal2 now reaches only where each strip joins its own net, which
   halved the coupling (12.7 and 9.5 fF) and gave back 0.11 to 0.15 dB.

Low-frequency tail left by the first equalizer
   The first equalizer was flat from 1 to 20 MHz, while the cable loses 0.85 dB at DC, 2.4 dB at
   10 MHz and 7.5 dB at 100 MHz. Every long run therefore moved the next crossing: a 600-bit piece of
   PRBS15 gave 212.9 ps at tt and 246.6 ps at ss_cold, and the model gave 223.1 ps over a whole
   PRBS15 period at tt (runs/eq_budget_2026-12-22.csv, design "landed"). The plan was made on the
   model first. Its CTLE stages were moved along the paths that a switched source resistance can take
   (a fixed capacitor, so that a code moves the zero and the zero-to-pole ratio together), and every
   code pair was played on PRBS7 and on the whole PRBS15 period for 1, 3, 6 and 8 m of line. The
   result is a low shelf in ctle_mf, with its zero near 20 to 30 MHz and a ratio of 1.3 to 2.0 over
   the codes, and ctle_hf as the high shelf, with its zero from 200 down to 75 MHz and a ratio of
   3.6 to 7.5. ctle_mf's shelf is Rs in parallel with a series Rc and Cc, and the code switches Rs,
   so that a higher code deepens the shelf and lowers its zero, which is the way a longer cable
   needs both to move.

Budget after the re-plan
   The model's budget after the re-plan (runs/eq_budget_2026-12-22.csv: sweeps/eq_budget.py on the
   model bench's folders, landed at a438c10 and replanned at b5bd543, each corner at its eye codes)
   gives 75.9 and 74.4 ps of PRBS7 jitter at tt and ss_cold and 102.2 and 90.4 ps over a whole PRBS15
   period, against 91.5, 105.9, 223.1 and 246.8 ps for the landed equalizer. With every pole but the
   equalizing pairs made ideal, what the two stages leave of the cable is 61.2 and 63.1 ps on PRBS7 and
   81.3 and 73.0 ps on PRBS15, against 100.8, 102.0, 161.9 and 162.6 ps landed. The largest single
   contributor left is ctle_mf's output pole, where la1's input loads it: made ideal it takes ss_cold
   from 74.4 to 33.3 ps on PRBS7 and from 90.4 to 47.7 ps on PRBS15, and tt from 75.9 to 70.0 ps.
   ctle_hf's output pole is worth 11.7 ps at tt and 12.1 ps at ss_cold, the driver 6.1 and 3.7 ps, la2
   3.1 and 3.7 ps. An ideal la1 (no pole, no shelf) adds 25 ps at ss_cold, because its pole and shelf
   are part of the response for which the codes were chosen.

Code steps of parallel branches
   Parallel binary branches change the degeneration conductance in equal steps, so a code step near
   code 7 is a large relative change and near code 0 a small one. For the low shelf, whose resistance
   had to span 300 to 800 ohm, parallel branches would have moved the top codes by a third a step.
   ctle_mf's Rs is now a string whose three bit segments are shorted by switches, which gives equal
   steps in resistance, 9 to 12 % near the 6 m codes. ctle_hf keeps parallel branches over a narrower
   range (2.4 kohm down to 0.84 kohm), where the steps are 8 to 21 %.

Code switches at the first stage's sources
   ctle_hf's sources follow the input common mode, 0.18 V below it at 0.7 V and 0.51 V at 1.1 V
   (ss_cold, operating point). From a 1.08 V supply no switch can turn fully on there: an NMOS with
   its gate at vdd has 0.57 V of Vgs against a threshold raised by 0.5 V of source-to-body voltage,
   and a PMOS with its gate at 0 V has 0.51 V. A 20 um transmission gate measured 61 ohm at 0.7 V and
   1488 ohm at 1.1 V (ss_cold), and an NMOS with its gate at the line common mode, which keeps its
   Vgs equal to the pair's, still measured 526 to 961 ohm at 50 um. Each ctle_hf branch is therefore
   a resistor of 2.3 to 9 kohm with a transmission gate at its middle, sized with the branch's
   conductance, so that the gate's resistance stays under a sixth of its branch at that worst case and
   is a few percent of it elsewhere. The boost still rises with the common mode at ss_cold, and the
   jitter there is 41.2 ps at 0.7 V and 78.5 ps at 1.1 V (eye bench, schematic core, codes 4/4). The
   input pair is 240 um wide, so that at 0.7 V its tails keep 0.18 V at ss_cold.

Eye height lost with the low shelf
   With a shelf resistance Rc of 600 ohm, ctle_mf's gain above the shelf was only 1.16 at tt, the
   limiting stages no longer limited at ss with bcs passives, and the eye there was 113.7 mV high
   (limit 150). Every stage from the equalizer to the output was linear there, each with an inner eye
   of 0.62 to 0.71 of its swing (a copy of the eye deck saving the inner nodes). Rc is now 125 ohm a
   side with 8 pF of Cc, which raised the gain above the shelf to 1.67. Wider limiting pairs (8 um a
   finger) gave no more eye height at ss_hot_bcs and raised the jitter at tt from 36 to 76 ps, and
   0.2 um pairs lost gain, so both were dropped. ctle_mf's loads went from 427 to 510 ohm, which the
   la1 tails' headroom at ss_cold allows (0.19 V), and the driver's output tail from 6 to 7.5 mA with a
   200 um pair, which brought the eye at ss_hot_bcs to 201 mV. Power at tt rose from 17.1 to 19.2 mW.

Headroom over the input common mode
   ctle_hf's tail current rises with its Vds as the common mode rises, so its output falls by 56 mV
   from 0.7 to 1.1 V at ss_cold and ctle_mf's tails keep 0.17 V at 1.1 V. Every tail from the
   equalizer to the driver keeps 0.17 to 0.21 V at ss_cold, where a 0.6 mA tail still carries 98 % of
   its current.

Top of the common-mode range at the fast corner
   The common-mode rows run at ss_cold, where the first stage was taken to have least headroom, and at
   ss_hot_bcs. Run at the other corners (runs/cm_corners_2026-12-22.csv, a clean clone of b5bd543), 1.1
   V holds at tt, ss_hot, ff_cold and ff_hot but fails at ff_hot_wcs: 264.5 ps and 101.8 mV against
   81.1 ps and 374.4 mV at 0.7 V. There fast transistors put ctle_hf's sources high, at 0.650 V, and
   hot high-value rppd loads with a 1.08 V supply put its drains low, at 0.713 V, so the input pair
   works in triode with 63 mV across it (operating point of the eye deck with the schematic core, 1.1
   V). At 1.05 V it still gives 123.3 ps and 248.2 mV. So the corner of least headroom at the top of
   the range is fast with high-value passives, not slow and cold. Not fixed yet; the fix needs more
   room between ctle_hf's load drop and its sources (a smaller load drop at the same gain, or a level
   shift ahead of the pair), and the range held at every corner is 0.7 to 1.05 V.

Limiting stages and offset loop
-------------------------------

Op-amp input pair in triode
   The op-amp's inputs sit only about 0.15 V below vdd. A diode-connected PMOS mirror left the input pair
   in triode, with 1 to 28 dB of open-loop gain. NMOS source followers now drive the mirror gate and the
   second-stage gate, holding the pair's drains 0.19 to 0.29 V below vdd (opamp_loop, four corners).

Current density of wide fingers
   A single 40 um PMOS finger carried 0.29 times the current per width of a 10 um finger, and an 80 um
   NMOS finger 1.8 times, which gave 4 to 13 mV of systematic offset. Every op-amp finger is now 10 um or
   less.

Follower ringing and negative phase margin
   The loop through the follower mirror peaked near 200 MHz, and a large second-stage PMOS gate gave
   peaking at 30 to 100 MHz with a negative phase margin. 0.5 pF on the mirror node, a 25/1 um
   second-stage PMOS and a nulling resistor near 1/gm5 give 83 to 94 degrees (opamp_loop).

Systematic op-amp offset
   Channel-length modulation of the current sink gave 1.3 to 3 mV of systematic offset. Trimming the
   second-stage PMOS width brought it under 0.7 mV at the four corners (opamp_loop, opamp_vos_mv).

Inject reach at ss_hot
   The first inject pair reached only -40 mV at la1's input at ss_hot. It was widened to 60 um, and the
   filter resistor raised from 600 to 710 kohm to keep the cut-off near 67 kHz at tt.

Limiting gain short of the plan
   la1's gain is about 0.2 V times gm/Id, because its load also carries the inject current, and the
   short devices' output resistance takes another quarter. la1 gives 2.5 to 3.0 and la2 3.6 to 4.4, so
   the 22 dB from la1's input to the driver is reached only at ss_cold. The next stage's gate
   capacitance sets 0.6 to 1.3 GHz of bandwidth a stage. The eye rows still hold at the chosen codes.
   Closing the plan's 3.5 and 3 GHz targets needs another load, such as a cross-coupled negative
   conductance, or a smaller driver pair.

Divider for the op-amp input common mode
   A divider to move the op-amp inputs down was tried and rejected, because rhigh mismatch of 0.27 %
   sigma for a 441 um2 resistor (30 samples) adds about 1 mV sigma of offset.


Eye closed with slow transistors and low-value passives
   At ss, 1.08 V and 105 C with bcs resistors and capacitors, the eye was 82.7 mV high at source_vpp
   0.2 V. A copy of the eye deck that also saved the inner nodes showed 59 mVpp at the cable output,
   50 at the equalizer output, 102 at la1, 308 at la2 and 170 at the channel output, so la2 could not
   switch the 160 um output pair. Low gm and 10 % lower rppd cut every stage's gain at once. The CML
   driver now has a pre-driver (a 60/0.2 um pair with a 1.4 mA tail and 380 ohm loads) in front of
   the output pair, so la2 drives a small gate. This crossing is now the corner ss_hot_bcs of the
   channel's configuration, and the opposite one (ff, wcs passives, 1.08 V, 105 C) is the corner
   ff_hot_wcs. Power at tt rose from 15.2 to 17.2 mW.

Pre-driver tail out of saturation
   The first pre-driver had a 40/0.13 um pair, and la2's loads had been raised from 400 to 480 ohm
   for more gain. la2's output then sat 0.39 V below vdd at ss_cold, and the pre-driver tail kept
   81 mV against a saturation voltage of 161 mV, carrying 1.04 mA of its 1.4 mA, with 1.04 to 1.46 mA
   following the data. la2's loads are back at 400 ohm, and the pre-driver pair is 60/0.2 um, whose
   lower Vt leaves the tail 192 mV and 1.36 mA at ss_cold (operating point with the extracted core).

Offset loop too fast after the pre-driver
   The pre-driver raised the offset loop's gain, and its cut-off reached 322 kHz at ff_cold
   (offset_loop, codes 0/0, with the first pre-driver). The filter's resistors went from 710 kohm to
   1.2 Mohm and its capacitors from 10 to 17 pF, which brought the cut-off to 116 kHz at ff_cold and
   63 kHz at tt. Each 17 pF is three 61.5 um cap_cmim units, because the kit's DRC allows at most
   5625 um2 in one MIM device.

Supply ripple made differential by the inject pair
   The inject pair compared the op-amp output ctrl with vref, an undecoupled rhigh divider at
   0.75 vdd. The filter's matching capacitors went to vss, so ctrl stayed near vss below the op-amp's
   bandwidth and followed vdd above it, while vref followed three quarters of vdd. The difference
   steered the inject tail, and vdd reached outp - outn with +15.7 dB at tt and +21.9 dB at ss_cold
   (supply_ac, worst from 10 kHz to 1 GHz). 20 mVpp of 10 MHz ripple raised the PRBS7 jitter at tt
   from 87.6 to 132.9 ps (eye_ripple, source_vpp 0.2 V).

   Both gates now follow vdd. The matching capacitors go to vdd, so the balanced integrator holds ctrl
   on vdd for a common-mode input. vref is vdd less 0.22 to 0.30 V over the corners, dropped across an
   18.2 kohm rppd by four unit fingers in series. Each gate sits on 11.3 pF to vdd behind its own
   rhigh, 140 kohm on ctrl and 1.5 Mohm on vref. The first takes out the op-amp's own supply error
   above 100 kHz, and the second the little ripple left on vref. The gate capacitance to the inject
   tail, which follows the gates only about 0.87 of the way because of body effect, then loads both
   gates alike. The worst supply gain is -23.4 dB at tt, -30.6 dB at ss_hot_bcs and -29.4 dB at ff,
   1.32 V, 105 C with bcs passives (supply_ac, the last from a hand copy of its deck). With the same
   ripple the PRBS7 jitter is 91.1 ps at tt and 79.4 ps at ss_hot_bcs, and the eye height 327.5 and
   174.7 mV (eye_ripple, worse of both swings), as without ripple (eye, 91.4 ps and 327.6 mV at tt,
   79.1 ps and 174.4 mV at ss_hot_bcs).

Drop that followed the corner
   A single 5/4 um sink under the vref resistor drew 11.7 to 19.0 uA over the corners (a hand deck of
   the sink alone). At ss_cold vref fell to 0.66 V and left the inject tail 142 mV (offset_loop).
   Four 5/0.5 um unit fingers in series draw 13.2 to 15.0 uA in the same deck, because they follow
   the reference as the tails do. The inject tail keeps at least 306 mV at ss_cold over 30 mismatch
   samples (offset).

Gate filters that differed
   With 120 kohm and 1.35 pF on ctrl but 1.5 Mohm and 11.3 pF on vref, the gate capacitance to the
   tail divided vdd differently on the two gates, and the supply gain reached -12.2 dB at 63 MHz at
   tt (a hand run of supply_ac). Both gates now have the same capacitance to vdd.

Gate filter pole in the offset loop
   With ctrl's gate filter at 1 MHz, the offset loop's phase margin fell from 89.5 to 84.9 deg at tt
   and to 80.2 deg at ss_cold (offset_loop), and la1's response through the closed loop peaked 4 %
   near 300 kHz. A resistor in series with the integrator's 17 pF gave the zero that cancels the
   pole, but it formed a pole near 1.7 MHz with the op-amp's input capacitance, and opamp_pm fell to
   26 to 37 deg. The zero now comes from the input network instead. 5 kohm and 1.31 pF beside each
   1.2 Mohm put a zero at 100 kHz onto the gate filter's pole, and a pole at 24 MHz. Both the gate
   filter and the lead are rhigh with cap_cmim, so they move together over the corners. A 20 kohm
   lead, with its pole at 6 MHz, left 19 deg of extra phase in the loop at 1 MHz, and la1's response
   through the closed loop stood 1.9 % above the open loop near 1.4 MHz (channel AC runs, tt).

la1's shelf lost with the gates held
   The inject gates used to follow la1's outputs through their gate-drain capacitance, which gives la1
   the shelf that the channel model carries, and the codes of every corner were chosen with it. With
   both gates held to vdd, la1's gain stayed at 2.44 up to 188 MHz instead of falling to 2.25 (channel
   AC run, tt), and the PRBS7 jitter at tt rose from 87.6 to 110.1 ps (eye, source_vpp 0.2 V). A 5 kohm
   rhigh between each gate filter and its gate brings the shelf back (2.23 at 188 MHz) and the jitter
   to 90.8 ps, against 100.3 ps with 3 kohm and 92.3 ps with 7 kohm (eye, tt, with a 20 kohm lead). The
   supply error that these resistors add is the same on both gates. Both gates now shape the shelf,
   where vref's divider used to shape most of it, so the shelf is deeper and higher than before. The
   model fits it with a zero at 212 MHz over a pole at 170 MHz, against 110 over 95 MHz before, and the
   model gap at tt grew from 3.9 to 12.9 ps (model).

Supply ripple through the drawn core
   At ss_cold the worst supply gain is -17.1 dB at 661 MHz, and at ff_cold -21.1 dB at 794 MHz
   (supply_ac). Both come from the extracted equalizer core. With the schematic core the worst is
   -26.1 dB between 80 and 140 kHz at both corners (hand runs of supply_ac). In the drawn core midn
   and outn couple 0.65 and 0.39 fF to vdd against 0.30 and 0.17 fF on midp and outp, and vdd reaches
   eqp - eqn with -43 dB at 631 MHz at ss_cold. Because of this, no row judges supply_ac yet.
   The drawn core now gives the schematic core's figures at every corner (Layout of the equalizer
   core, from "PMOS body on one side of each transmission gate" on).

Supply ripple with mismatch
   Over 10 mismatch samples at tt the worst supply gain spreads from -23.6 to -14.2 dB (supply_ac).
   In the worst sample la1's output carries -39 dB of vdd from 100 kHz to 10 MHz, while the inject
   gates differ by only -51 dB. la1 and the inject pair run unbalanced there to cancel an 8.8 mV
   offset at the equalizer output, so each splits the supply dependence of its tail current
   unequally. Above 100 MHz the equalizer output's own -37 dB takes over. This is open.

Channel model
-------------

Each failure below was met while model/characterise.py was fitted at tt with the extracted core, by
running its decks by hand and comparing each stage's crossings with the transistors' own
(`v(xdut.eqp)`, `v(xdut.la1p)` and so on, saved from a copy of the eye deck).

la1's shelf left out
   With every limiting stage as a tanh and one pole, the model gave 112.3 ps of PRBS7 jitter against
   87.6 ps on transistors, 24.7 ps apart. The CTLE stages matched to 0.4 ps at their output, and the
   error arose in la1: on transistors la1 takes the jitter from 102.7 ps at its input to 81.7 ps at
   its output, and the one-pole model gave 106.3 ps. la1's output swings only about 100 mV and crosses
   at 0.2 to 0.25 mV/ps, so 1 mV of error moves a crossing by 4 to 5 ps. Its AC response falls from
   2.53 at 5 MHz to 2.24 at 200 MHz before its main pole. The inject pair's gates (the op-amp output
   ctrl and vref) follow la1's output through their gate-drain capacitance, and an AC run with 1 nF
   on both nodes took the shelf away (2.51 flat to 100 MHz). The model now carries the shelf as a
   zero over a pole on la1's output, fitted with the band below 300 MHz weighted tenfold. The gap is
   3.9 ps (91.5 ps against 87.6 ps).

A shelf stage that one zero and two poles do not follow
   Once ctle_mf carried the low shelf, the model with one zero and two poles a stage gave 24.9 ps of
   PRBS7 jitter at tt against 40.1 ps on transistors. Played through the measured AC response of the
   equalizer in place of the fitted one, the same model gave 39.4 ps, and the difference came from
   100 to 300 MHz, where ctle_mf rises about 0.3 dB above the fit because its source nodes'
   capacitance bypasses the shelf branch. Each CTLE stage of the model now has a second zero and pole,
   fitted with that band weighted threefold and kept only where it cuts the fit error by 30 %
   (ctle_mf here, not ctle_hf). The gap at tt became 6.1 ps on PRBS7.

A second pair held to a 30 % bar
   At codes 4/5 at tt with the extracted core (`signoff sim signoff/channel.toml model --corner tt` at
   1e1210d), ctle_mf's second pair cut its fit error from 3.2 % to 2.4 %, short of the bar, and the
   one-pair fit stood 0.2 dB under the circuit from 100 to 200 MHz and 0.3 to 0.5 dB over it from 600
   MHz to 1 GHz. The model gave 61.5 ps of PRBS7 jitter against 89.2 ps on transistors (27.7 ps apart)
   and 78.1 ps against 123.1 ps on the PRBS15 piece. The transistors' ctle_hf output played through
   ctle_mf's measured AC response gave 96.0 ps at ctle_mf's output (96.2 ps in the transient), through
   the one-pair fit 82.4 ps and through the two-pair fit 95.4 ps. The second pair is now kept wherever
   it lowers the fit error, the lower zero's pair named first. Refitted from the same decks, the model
   gives 104.8 ps against 89.2 ps (15.6 ps apart) and 122.6 ps against 123.0 ps on the piece. Most of
   what is left arises in la1: the transistors' la1 output sits about 1 mV below what its measured AC
   response gives from ctle_mf's output over the compared bits, and that shift alone takes the linear
   la1 from 88.5 to 75.2 ps (77.3 ps in the transient). The shift comes with the offset loop. In the
   same transient (a copy of the eye deck saving the loop's nodes) the 10 ns means of the op-amp output
   ctrl run between 937 and 964 mV, so the correction follows the pattern at MHz rates, and 1 to 1.5 mV
   of it is left between the inject gates after the 100 kHz gate filter, which the inject pair puts on
   la1's output. Which path carries it, the op-amp's feedthrough above its bandwidth or the
   integrator's lead, was not separated. The model's loop is an integrator alone, whose correction
   moves by 0.08 mV over the record; it stays so for now, since both gaps are within their rows.

Limiter forms that fit AC better but cross worse
   Giving la2 and the driver a zero and two poles lowered their AC fit error, but it raised their
   one-stage jitter from 85.4 to 91.3 ps (la2) against 86.5 ps on transistors. Both stages are driven
   into limiting, where a zero placed after the tanh shapes a clipped wave that the circuit never
   makes. They keep one pole each.

Model record short of the transient
   The model's record ends on the last bit, at 235.156 ns for PRBS7, and eye.py refused it against
   the eye bench's 235.2 ns stop. The model bench measures the model with the stop at its own record
   end and the same lag window of 40 to 44 bits, so that both eyes compare the same 254 bits.

la3 lumped into the driver
   Once la3 was in the channel, the model's driver stage took la3 and the driver together. Its one
   pole missed their AC response by 33 %, and the model gave 61.8 ps of PRBS7 jitter against 57.2 ps
   on transistors, with 248 mV of eye height against 323 mV (`signoff sim signoff/channel.toml model
   --corner tt` at 7ea13bc). la3 is now a limiter of its own between la2 and the driver, fitted from
   la3p and la3n as la2 is, and the offset loop's forward gain is la2_gain la3_gain drv_gain. The
   same command at cb2257f gives the figures below.

   ===========================  ===========  =====
   Figure                       Transistors  Model
   ===========================  ===========  =====
   PRBS7 jitter (ps)            57.2         50.1
   PRBS15 piece jitter (ps)     77.7         71.8
   PRBS7 eye height (mV)        322.7        303.2
   Whole PRBS15 jitter (ps)                  78.6
   ===========================  ===========  =====

   The AC fit errors are 5.2 % (ctle_hf), 2.5 % (ctle_mf), 0.8 % (la1), 3.1 % (la2), 2.5 % (la3)
   and 9.5 % (driver), and the large-signal curves miss by 4.4, 16.8, 6.2 and 3.5 mV rms (la1, la2,
   la3, driver).

   A copy of the eye deck that saved the inner nodes (tt, codes 4/3) gave the PRBS7 jitter below,
   against the model's trace from the fits of cb2257f. For la1 both columns are taken after the
   inject shelf.

   =======  ===========  =====
   Node     Transistors  Model
   =======  ===========  =====
   hf       114.5        108.4
   mf       72.4         69.8
   la1      50.1         43.9
   la2      56.1         47.5
   la3      57.9         49.3
   output   57.2         50.1
   =======  ===========  =====

   Each fitted stage played alone from the transistors' own input wave gives 107.7 ps against 114.5 ps
   (ctle_hf), 72.0 against 72.4 (ctle_mf), 53.9 against 50.1 (la1 with its shelf), 54.3 against 56.1
   (la2), 58.2 against 57.9 (la3) and 58.3 against 57.2 (driver). The gap therefore arises in
   ctle_hf and la1, with opposite signs. ctle_hf keeps one pair, because a second pair cuts its error
   from 0.43 to 0.03 dB between 0.5 and 1 GHz but raises it above 2 GHz, so the error over the whole
   band does not fall. With that pair the hf node matches (115.1 ps), but the model's output then
   gives 70.4 ps, 13.2 ps over the transistors (6.5 ps over on the piece), since la1's error is left
   alone. The fit rule is kept while both gaps are within their rows. la1 must be brought closer
   before ctle_hf is.

Driver as one stage
   The pre-driver's output (prep, pren) is a net of the channel, so the driver could be modelled as
   two limiters. Fitted from a run of the model bench's own AC and ramp decks with prep and pren
   probed, the pre-driver has a gain of 2.37, a clip level of 0.488 V and a pole at 1.29 GHz, and
   the output pair 0.735, 0.172 V and 12.2 GHz. Played from the transistors' own waves of the eye
   with saved nodes, the two forms give the figures below.

   ===================  ==========  ===========  =================
   Driver model         Input       Jitter (ps)  Eye height (mV)
   ===================  ==========  ===========  =================
   Transistors                      57.2         322.7
   One stage            la3         58.3         301.1
   Two stages           la3         60.8         312.5
   Pre-driver alone     la3         60.7
   Output pair alone    pre-driver  57.4         321.0
   ===================  ==========  ===========  =================

   The output pair is followed closely, but one pole misses the pre-driver's crossings by 3.4 ps
   (60.7 against 57.3 ps at prep and pren), more than the whole driver as one stage misses by. In the whole model two stages give 52.1 ps
   and 316 mV, nearer the transistors only because the pre-driver's error offsets that of the stages
   before it. The driver stays one stage from la3's output. Its AC error lies mostly above 2 GHz,
   where the circuit lags the one pole by up to 28 deg at 5 GHz, and its DC gain is fitted 3 % high.

Layout of the equalizer core
----------------------------

Each failure below was met while layout/eq_core.tcl was written, with `signoff run signoff/eq_core.toml`
(DRC and LVS) on the block.

Gate pads off by half their width
   Tcl divides integers to an integer, so half of a 1 um pad width came out as 0 and the inverter gate
   pads broke M1.b and M1.d. The size table is made of reals, and every half is taken with / 2.0.

Gate contacts from the generator
   With the generator's own gate vias, the 5/0.5 um tail fingers broke M2.b and one-finger devices
   broke M2.d. Gate vias are now off everywhere, gates are joined on metal1 by conn_gates or by pads
   of the script's own, and lone gate contacts get a 0.26 x 0.41 um metal1 pad (M1.d).

Zero-length jog at a gate via
   S0's gate line sits on the pair's axis, so its metal2 jog had no length and left a 0.12 um2 pad
   (M2.d). The jog is now 0.5 um wide.

PMOS alone in the substrate
   A lone code-inverter PMOS broke LU.a. One nwell now covers the three inverter PMOS, with an ntap
   strip tied to vdd.

Resistors without EXTBlock
   Magic writes rppd without the EXTBlock layer. The DRC deck passed, but LVS found none of the 18
   rppd. layout/add_extblock.py adds EXTBlock 0.18 um around each resistor body after Magic writes
   the GDS.

Magic's exit status
   Magic exits with 0 after an error in its script. make layout deletes the GDS first, then fails when
   the log holds an error or the GDS is missing.

Device origin
   gencell places a device by the corner of its bounding box, which moves when one gate contact is
   left off. Devices are placed by their centre instead.

Switches far from a tie
   Once the hf branches were resized, seven 10 um switch fingers stood in one column about 82 um tall,
   and the middle ones were more than 20 um from a substrate tie (LU.b). A ptap column now runs on
   each side of every switch column.

Long mf branches
   The 15.5 um mf branch halves stretched the array and left empty area. Halves longer than 10 um are
   folded into two series segments, and the mf capacitor halves sit above their array. The block went
   from 180.5 x 124.8 um to 141.6 x 124.8 um. The folded halves extract about 70 ohm (1.7 %) higher,
   because each segment has its own end contacts.

The core was redrawn for the re-planned stages (transmission-gate branches in ctle_hf, the shelf and
the Rs string in ctle_mf). It measures 196.2 x 132.9 um (26,100 um2), against 139.4 x 124.8 um
before, most of the growth being the 8 pF of the shelf, and holds 1129 fF of extracted wiring. The
notes below were met while it was redrawn. The wiring resistances come from `signoff extract
sweeps/rc_extraction.toml eq_core` and `python3 layout/wire_resistance.py
build/extracted/eq_core.spice`, and the figures before the redraw from the same two commands on the
drawing and schematics of commit a438c10.

Degeneration behind thin trunks and single vias
   The old drawing reached Rs, Cs and the branches from a 1 um metal4 trunk a side, through one or two
   cuts at each via level. Between the pair's sources and each degeneration element an R+C
   extraction found 16.1 to 30.6 ohm a side. Each rppd head holds part of that in its own contacts
   and via1 (10.2 ohm for w = 1 um, 4.7 ohm for w = 2 um and 1.5 ohm for w = 8 um, from a lone
   resistor with plates over its heads), which leaves 14.2 to 20.5 ohm of wiring. The sources now
   run on wide trunks. Each pair's source bands carry metal2 over the pair, then metal3 and metal4
   out to a 3 um trunk of metal4 under metal5 on each side. Every element reaches its trunk through
   via arrays, the Cs halves take their bottom plates into the trunks on metal5 and land their top
   plates through TopVia1 arrays, and the Rs string of ctle_mf runs between node bars of metal2 under
   metal3 with a bus of metal3 and metal4 to the trunks. The wiring left is 1.1 to 2.8 ohm a side.

   .. list-table::
      :header-rows: 1

      * - Element, pair sources to its terminal
        - Before (ohm)
        - After (ohm)
      * - ctle_hf Cs halves
        - 18.1 to 20.3
        - 1.1 to 1.4
      * - ctle_hf Rs (heads 4.7 ohm)
        - 18.9 to 19.0
        - 7.4
      * - ctle_hf branches (heads 1.5 ohm before, 10.2 and 4.7 ohm after)
        - 16.2 to 20.9
        - 7.1 to 13.0
      * - ctle_mf Cs halves
        - 16.1 to 20.5
        - (now the shelf)
      * - ctle_mf Rs, now the string's end segment R0 (heads 4.7 and 1.5 ohm)
        - 24.1 to 24.2
        - 3.3
      * - ctle_mf branches, now the shelf resistors (heads 10.2 and 1.5 ohm)
        - 29.8 to 30.6
        - 3.2

   Inside the string, two neighbouring segments see 2.8 ohm between their terminals, about what
   their two heads hold alone (3.0 ohm), and a segment sees 1.9 to 2.2 ohm to its switch. Each shelf
   unit sees 2.2 to 2.6 ohm to its shelf resistor's terminal.

Boost lost to the wiring resistance
   With the old drawing extracted with resistance as well as capacitance, the boost at code 7/7 fell
   from 23.59 to 22.00 dB at tt (ctle_ac, `signoff sim ... ctle_ac --corner tt` on commit a438c10
   with capacitance only and with parasitics = "rc"). The redrawn core loses 0.27 dB at tt and
   0.25 dB at ss_hot_bcs, and 4.1 ps of eye jitter at tt (`make rc-extraction` on commit 070af0a,
   source_vpp 0.2 V; the table of runs/rc_extraction_2026-12-22.csv as committed there).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, C
        - tt, R+C
        - ss_hot_bcs, C
        - ss_hot_bcs, R+C
      * - Boost at code 7/7 (dB)
        - 19.05
        - 18.78
        - 18.14
        - 17.89
      * - Bit errors
        - 0
        - 0
        - 0
        - 0
      * - Peak-to-peak jitter (ps)
        - 70.75
        - 74.82
        - 71.79
        - 69.91
      * - Eye height at the slicing phase (mV)
        - 373.2
        - 367.8
        - 176.6
        - 172.9

   An eye run with the R+C netlist took 50 to 60 min against about 4 min with capacitance only, so
   the eye bench of sweeps/rc_extraction.toml allows 90 min.

Tail return through a thin strap
   The old tails returned to the vss label at the block's corner through the ring's 0.76 um metal1
   columns. With every tail at 0.6 mA, their sources rose 6.4 mV above the vss port (the same
   extraction). The tails now sit on a vss strap across the block: a tap strip under metal1, a 2 um
   metal2 strap and 4.75 um of metal3, joined by via arrays, with each source strip on metal2 and
   via2 into it, and vss is labelled on the strap between the stages. The rise is 0.8 to 0.9 mV in
   ctle_hf and 1.3 to 1.4 mV in ctle_mf, whose tails lie farther from the label.

Load heads under the vdd rail
   The loads of both stages hung from one row set by the longer mf load, so the shorter hf load's top
   via2 sat 0.125 um below the vdd rail (M3.b). Each stage's loads now hang from the rail by their
   top heads.

Notch between the shelf lanes and the top plates
   The TopMetal1 lane under a shelf row sat 0.62 um below the MIM, 0.82 um from the units' own top
   plates, a notch under TM1.b. The lanes now keep 1.64 um from the plates.

Contacts where the vss tap meets the ring
   A 1.8 um tap strip under the tails falls under Magic's large contact arrays, at a wider pitch than
   the ring's narrow columns, and the two grids met 0.1 um apart where they join (Cnt.b). The strip
   is 1.4 um high.

SalBlock of the string over the switch gates
   The string segments sat 7.2 um above their switches, and their SalBlock came 0.13 um from the
   switch gates (Sal.d). They now sit 7.5 um above.

Shelf lane against the riser
   The ca lane of TopMetal1 ended 1.5 um from the cb riser at the right end (TM1.b). Both TopMetal1
   lanes now end 1.8 um from the other net's riser.

One via on a drain column
   Each pair's drain column met its load strap through one via3, which would carry the stage's
   0.6 mA against the 0.4 mA of one cut. The columns are 0.72 um wide with two cuts at the strap and
   four at the band.

Shelf capacitor fault no longer caught
   The planted fault tests/faults/ctle_mf_cap_size.patch sizes the shelf units at a tenth of their
   area. On the re-planned core it lowers the boost at code 7/7 only from 18.14 to 17.11 dB at
   ss_hot_bcs, and it leaves 17.11 to 18.68 dB over the channel's seven corners, because most of the
   boost at 640 MHz now comes from ctle_hf (13.3 to 14.8 dB), and the fault takes only 0.7 to 1.5 dB
   of ctle_mf's 4.3 to 5.1 dB. The ctle_boost row (at least 16 dB) does not catch it (`signoff sim
   signoff/channel.toml ctle_ac` at each corner, on a copy with the patch applied and `make layout`
   rerun).

PMOS body on one side of each transmission gate
   The drawing kept each transmission gate's PMOS in one well tied to the branch's a node, while
   circuits/ctle_hf.sp now splits it into two halves with their bodies on a and on b. LVS found 12
   sg13_lv_pmos in the layout against 15 in the schematic, and with that drawing extracted the worst
   supply gain was -4.46 dB at ss_cold (302 MHz) and -9.48 dB at tt (347 MHz) (`signoff sim
   signoff/channel.toml supply_ac` at each corner, drawing of commit 1e1210d). Each gate is now drawn
   as two mirrored halves either side of the stage axis, the NMOS and the PMOS of each half at half
   the width and fingers, and each PMOS half sits in a well of its own, tied on its outer side to its
   own node (a on the left, b on the right). The a and b bands run from bar to bar, so that the code
   lines between the bars cross both nodes alike. LVS matches, and the worst supply gain became
   -12.37 dB at ss_cold (417 MHz) and -18.44 dB at tt (457 MHz) (same runs, commit 2645982), against
   -25.10 and -27.43 dB with the schematic core. The rest of the gap came from the wiring, as the
   notes below describe.

Source beside one drain only
   Each input pair's bands ran sn, sp, outp, outn from the bottom, so sp lay beside outp over the
   whole pair and sn beside no drain. In the extracted core midp coupled 4.87 fF to ctle_hf's sp and
   midn 1.60 fF to its sn, and ctle_mf's outp 2.17 fF to its sp against 0.68 fF on outn and sn
   (`signoff extract signoff/eq_core.toml`, commit 2645982). The loads carry vdd onto both drains as
   common mode, and the unequal coupling feeds it into the sources as a differential current. With
   only the midp-sp capacitor set to the mean of the pair in the extracted netlist, the worst supply
   gain at ss_cold went from -12.37 to -25.09 dB, the schematic's figure (a hand copy of the
   supply_ac deck and its netlist). The right half of each pair now holds the left half's mirror
   image with every net swapped for its partner (sp, sn, outn, outp from the bottom), and the bands
   cross over in the gap on the axis. sp crosses on metal3 and sn on metal4 over a 2.4 um jog, outn
   on metal3 and outp through a metal4 bridge, and both source trunks now leave from the second row.
   midn and midp couple 3.42 and 3.51 fF to sn and sp.

Lines beside one partner only
   The gate lines and output straps of both stages lay in rows inn, inp, outp, outn from the bottom,
   so that inp ran beside outp and inn beside no strap. With the pairs crossed over, midn coupled
   0.76 fF to inn against 2.04 fF from midp to inp, and the mf outputs 0.40 and 1.33 fF to the
   opposite inputs. These rows now cross over on each stage's axis as the bands do, with the lines
   and the straps reaching equally far from the axis (the pair's or the loads' edge, whichever is
   farther), and the loads are placed Rp Rn Rn Rp. The lines from a stage to the block edge (inp and
   inn at the left, outp and outn at the right) cross over halfway, so that each line runs half its
   length in each row. midn and midp now couple 1.93 and 1.86 fF to inn and inp, and inp and inn
   7.44 and 7.30 fF to vss, against 7.60 and 6.90 fF before. A crossing halfway along the lines from
   ctle_hf to ctle_mf was also tried. It raised midn's coupling to vss to 9.23 fF against 8.89 fF on
   midp, and it was taken out.

Source trunk beside the shelf
   ctle_hf's sn trunk faces the ca end of ctle_mf's shelf across the tap column between the stages,
   and coupled 0.35 fF to ca, which sp had no counterpart for. With the notes above applied, this
   left a peak of -33.0 dB at 457 MHz in the supply gain at ss_cold, against -36.5 dB with ca and cb
   made symmetric in the netlist (hand copies of the supply_ac deck, worst from 100 MHz to 1 GHz). A
   vss shield of metal5 under TopMetal1 now stands in that tap column, joined to the vss strap, and
   its mirror image stands in the left edge column beside the sp trunk, so that both trunks see the
   same shield. The shelf no longer couples to ctle_hf's sources.

   With the drawing of commit 095e7af the worst supply gain from 10 kHz to 1 GHz equals the
   schematic core's at every corner of the channel, because the worst lies between 69 and 158 kHz,
   below the equalizer's band (`signoff sim signoff/channel.toml supply_ac --corner CORNER`, with
   --schematic for the schematic column). Above 100 MHz the extracted core stays below the schematic
   core's own figure (the same decks by hand, worst from 100 MHz to 1 GHz).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Schematic (dB)
        - Body on a alone (dB)
        - Halves drawn (dB)
        - Wiring mirrored (dB)
        - Above 100 MHz, schematic (dB)
        - Above 100 MHz, drawn (dB)
      * - tt
        - -27.43
        - -9.48
        - -18.44
        - -27.42
        - -36.2
        - -40.2
      * - ss_cold
        - -25.10
        - -4.46
        - -12.37
        - -25.09
        - -31.4
        - -34.5
      * - ss_hot
        - -30.14
        - -13.04
        - -20.93
        - -30.14
        - -38.6
        - -42.7
      * - ff_cold
        - -25.10
        - -4.63
        - -16.54
        - -25.09
        - -32.4
        - -35.7
      * - ss_hot_bcs
        - -33.20
        - -17.74
        - -26.36
        - -33.19
        - -38.7
        - -43.6
      * - ff_hot_wcs
        - -27.95
        - -12.55
        - -20.51
        - -27.95
        - -39.4
        - -41.5
      * - ff_hot
        - -29.97
        - -13.63
        - -25.04
        - -29.97
        - -39.2
        - -42.7

   Every signal net now couples to vdd, vss and the code lines within 0.15 fF of its partner, except
   for the following, which are left as they are (`signoff extract signoff/eq_core.toml`, commit
   095e7af, floating metal left out).

   .. list-table::
      :header-rows: 1

      * - Nets
        - Coupled to
        - First (fF)
        - Second (fF)
      * - ca, cb
        - vss
        - 45.28
        - 48.30
      * - ca, cb
        - g0 of ctle_mf
        - 1.76
        - 2.61
      * - ca, cb
        - vdd
        - 0.78
        - 0.16
      * - sp, sn of ctle_hf
        - vss
        - 48.22
        - 48.97
      * - outn, outp
        - vss
        - 5.26
        - 4.86
      * - midn, midp
        - vss
        - 8.89
        - 8.63
      * - a0, b0
        - g0, g2
        - 1.22, 0.41
        - 0.99, 0.62
      * - a1, b1
        - g2
        - 0.41
        - 0.63
      * - a0, b0
        - vdd
        - 0.02
        - 0.21
      * - a2, b2
        - vss
        - 2.33
        - 2.14

Resistance added by the crossing
   With the first crossover, 0.4 um jogs of metal3 and metal4 and the sn trunk now reaching the second
   row, the R+C extraction found 0.04 to 0.09 ohm more between ctle_hf's pair sources and its
   elements, and 0.08 to 0.09 ohm more to ctle_mf's shelf resistors (`signoff extract
   sweeps/rc_extraction.toml eq_core` and `python3 layout/wire_resistance.py
   build/extracted/eq_core.spice`). Metal5 now lies
   over the metal4 of both sources, joined by via4 arrays, and the source jog is 2.4 um wide, a width
   that keeps both ctle_mf sides at or below their earlier values (1.2, 1.8, 2.0, 2.2, 2.4, 2.6 and
   3.0 um were tried). The tail returns did not change (0.82 to 0.89 mV in ctle_hf and 1.32 to 1.39 mV
   in ctle_mf).

   .. list-table::
      :header-rows: 1

      * - Element, pair sources to its terminal
        - Before, commit 2645982 (ohm)
        - After, commit 095e7af (ohm)
      * - ctle_hf Cs halves
        - 1.11 to 1.45
        - 1.01 to 1.34
      * - ctle_hf Rs
        - 7.36 to 7.39
        - 7.27 to 7.29
      * - ctle_hf branches
        - 7.10 to 13.02
        - 7.01 to 12.93
      * - ctle_mf shelf resistors
        - 3.210 and 3.222
        - 3.210 and 3.221
      * - ctle_mf string end segments R0
        - 3.252 and 3.264
        - 3.252 and 3.263

Eye and boost with the mirrored wiring
   The crossovers, the metal5 over the source bands and the shields add wiring capacitance. Against
   the drawing with the halves alone (commit 2645982), midp and midn carry 1.8 and 5.2 fF more (75.8
   and 75.9 fF in all), outp and outn 1.2 and 2.5 fF more, and the sources of both stages 6 to 13 fF
   more (`signoff extract signoff/eq_core.toml`). With capacitance only, the PRBS7 jitter rose from
   90.18 to 91.81 ps at tt and from 85.23 to 87.62 ps at ss_hot_bcs, and the eye height fell from
   364.7 to 363.4 mV and from 167.7 to 166.9 mV (`signoff sim signoff/channel.toml eye --corner
   tt,ss_hot_bcs --at source_vpp=0.2` on both drawings). The boost at code 7/7 is 19.03 dB at tt,
   against 19.04 dB before. With resistance extracted as well, the core loses 0.30 dB of boost at tt
   and 0.27 dB at ss_hot_bcs, and the jitter rises by 5.1 and 2.5 ps (`make rc-extraction` at
   1a49d4d, with the codes of then, 4/5 at tt and 5/4 at ss_hot_bcs, source_vpp 0.2 V; the table of
   runs/rc_extraction_2026-12-22.csv as committed there). At the codes chosen since (4/3 and 4/4, a
   clean clone of b5bd543), the jitter rises from 60.8 to 64.2 ps at tt and from 72.2 to 75.2 ps at
   ss_hot_bcs, and the eye falls from 382.9 to 375.4 mV and from 177.7 to 171.9 mV
   (runs/rc_extraction_2026-12-22.csv). The capacitance-only figures differ from
   those of the note "Boost lost to the wiring resistance" mainly because the channel changed in
   between (the inject gates and the 20 ps step of the eye transient), which was not run apart.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, C
        - tt, R+C
        - ss_hot_bcs, C
        - ss_hot_bcs, R+C
      * - Boost at code 7/7 (dB)
        - 19.03
        - 18.73
        - 18.13
        - 17.86
      * - Bit errors
        - 0
        - 0
        - 0
        - 0
      * - Peak-to-peak jitter (ps)
        - 91.81
        - 96.96
        - 87.62
        - 90.10
      * - Eye height at the slicing phase (mV)
        - 363.4
        - 354.7
        - 166.9
        - 160.8

   The eye runs with the R+C netlist took 14 min at tt and 23 min at ss_hot_bcs, two at a time.

Drain bands beside the crossover jog
   Where each stage's drain bands cross over on its axis, the two outp band ends faced the 0.4 um
   metal3 jog of outn from 0.21 um over their full 1.2 um, under the 0.24 um that M3.e asks beside a
   line wider than 0.39 um over a run of more than 1.0 um (four places in the two stages). Neither
   the kit's KLayout deck (run_drc.py on the whole deck, density aside) nor the sign-off's drc check
   flagged them; a space check with projection metrics on the merged metal3, with the 0.39 um line
   found by sizing down and up, finds the four. The band ends now stand 0.25 um off the jog, and the
   same check finds none.

Driver and bias
---------------

Reference Vds against the tails
   A fixed 2 kohm drop under the reference gave a reference Vds of 0.22 to 0.31 V, because Vgs spreads
   from 0.42 to 0.52 V over the corners, and tail ratios of 0.93 to 1.05. An rhigh in series with a
   triode NMOS follows Vgs and holds 0.235 to 0.249 V, and the ratio stays within 4.7 % at the four
   corners.

Floating ibias port
   The first bias draft tied its chain to nbias and left the ibias port open, so the tails carried
   almost nothing. A small rppd strap joins the two.

Driver pair too slow or too short of headroom
   With 0.13 um pairs, 3 mA needed 0.87 V on the gate at ss_cold and left the tail about 0.08 V. 0.2 um
   pairs have a lower threshold. Wider pairs (240/0.3 um) slowed the edges to 196 to 244 ps.

Tail kick on nbias
   The driver's 120-finger tail coupled 15.6 mVpp onto the shared nbias. A local 5 kohm and 1.35 pF
   filter on its gate cuts that to 0.3 to 0.5 mV. The output stage's tail now has a servo and a gate
   of its own (Bias re-plan), and the filter is gone, since inside the servo's loop it would have cost
   its phase margin.

Driver current above 6 mA
   Once switched, the driver's tail sits at 0.35 to 0.65 V, above the 0.25 V at which the reference is
   matched, so it draws 6.4 to 7.3 mA and swings 342 to 353 mVpp. The extra swing is kept, since the
   eye height gains from it and power stays inside its limit. The re-plan holds the stage at 5.6 mA
   by a servo at every corner (Bias re-plan).

Bias re-plan
------------

Tails that followed their own Vds
   Every tail mirrored one diode whose drain was held near 0.25 V while the tails sat at 0.36 to
   0.51 V at tt, and the channel drew 15.65 mA at tt, 7.9 % above its fingers' sum, with the op-amp
   16 % and the inject pair 14 % high (block_current on the landed channel). Longer tails do not cure
   it in this kit: a 4 um NMOS still gains 2 % per 0.1 V of Vds in weak inversion (single-device dc
   sweeps). Each tail is now held by a servo of its own (circuits/tail_servo.sp) against a 50 uA
   replica of its stage, whose input device sits at the stage's input common mode, so its tail
   runs at the real tails' Vds.

Narrow replica fingers
   Replica tails of two 1.25 um fingers set the channel to 16.8 mA at tt. At the same Vgs a 1.25 um
   finger carries 18 % less than a 5 um one and a 2.5 um finger 12 % less (single-device op, tt). The
   replica tail is one whole 5 um finger at 50 uA, as every tail finger is, which costs 25 uA more a
   servo.

Gate out of the amplifier's reach
   The servo compares voltages near vdd - 0.25 V and must drive a gate near 0.36 to 0.53 V. A plain
   NMOS pair with a mirror load cannot pull its output below its own sources, so the gates stuck at
   0.46 V and the replicas ran unregulated. NMOS followers now bring both inputs down to a PMOS pair
   with an NMOS mirror load, whose output spans the gate's range at every corner.

Servo latched through the stage
   A servo that held its replica drain at its own stage's output common mode closed a second loop:
   more tail current lowers that common mode and asks for still more. At ff_hot_wcs the channel
   latched at 39.8 mA. Each servo now holds its drain at a target of its own, 0.79 vdd from a rhigh
   divider, near every stage's output common mode.

Newton failure with a shared target
   With every replica drain returned to vref through 20 kohm, the operating point failed at ss_cold
   and ngspice fell back to a transient one, which stopped with the offset loop unsettled (op-amp
   output 1.01 V against 0.78 V settled, 172 mV of output offset). An eye started there would carry
   that offset. Giving each servo its own target removed the coupling between the seven loops, and
   the operating point converges at every corner and at 1.08 and 1.32 V.

Supply coupled through the Miller capacitor
   A Miller capacitor from the gate to the replica drain compensates the servo well, but the drain
   follows vdd through the PMOS copies near 200 MHz, and the gates picked up vdd at -18 dB there. Over
   ten mismatch samples the supply gain reached -5.4 dB (supply_ac at tt). A resistor from the drain
   to the target instead made the target follow the drain, so the loop lost most of its gain. The
   servo now has both the Miller capacitor (1 pF) and 2 pF from the gate to vss: phase margin 79 to
   84 deg and a crossover near 2 MHz with the smallest and largest gate loads at every corner
   (servo_loop).

PMOS copies at less Vsd than their reference
   The copies that feed the replicas sit at 0.23 to 0.28 V of Vsd, their reference at 0.31 to 0.69 V,
   and every tail ran 3 to 5 % low. The reference is set 4 % above a quarter of ibias (26 uA, by its
   resistor ratio), which centres the tails: -4.9 to +4.4 % over every corner at 1.08 and 1.32 V
   (block_current).

The inject pair's own tail
   Sharing la1's gate, the inject tail ran 8 % high at ss_cold, because its Vds follows vref rather
   than la1's input. It has a servo of its own against a replica of its pair, on the same 50 uA law
   and finger as la1.

The op-amp's sinks
   The op-amp's 0.5 um unit fingers sit at 0.5 to 0.9 V of Vds and ran 25 to 40 % high against their
   diode. At 2 um and 2.6 uA/um they ran up to 60 % high, because weak inversion makes the drain
   pull harder. The op-amp now has its own reference, two PMOS copies into a 2 um diode, and its sinks
   are 1 um fingers at 12.5 uA/um, as the diode's are: within 4.4 % at every corner and supply
   (block_current), phase margin 71.6 to 88.2 deg (opamp_loop).

Gain for the eye at the low-value resistor corners
   With every tail at its design value the output stage is not fully switched at ss_hot_bcs, where
   every stage is linear. A third limiting stage (la3, 1.0 mA) ahead of the pre-driver raises the
   gain from the equalizer output to the channel output at 320 MHz to 21.3 dB there (gain_ac, 18.44 dB
   landed), and the output stage runs at 5.6 mA instead of 8.06 mA. Its pair is 140 um, narrower than
   its density alone asks, so that the pre-driver charges its gates faster.

Supply ripple through the inject pair
   With three limiting stages after it, the inject pair turned supply ripple differential at -17.5 dB
   near 0.9 MHz at ss_cold (supply_ac, nominal). The pair's ripple came from its gates steering
   against each other. Each side is now degenerated by about 300 ohm, which halves its gm: -23.3 dB
   worst over the corners, and the offset loop's cut-off falls to 30 to 85 kHz.

Supply ripple with mismatch
   Over ten mismatch samples at tt the worst gain from vdd to the output stays above -20 dB in five
   of ten samples (-29.6 to -12.5 dB, supply_ac), much as on the landed channel (-26.7 to -13.2 dB).
   Mismatch unbalances the per-side tails of the CTLE stages and the limiting pairs, which then turn
   the common-mode ripple that every resistor-loaded stage passes on into a differential one, and 31
   dB of gain after the equalizer carries it to the output. Five attempts are recorded in
   runs/supply_gain_mismatch_2026-12-23.csv, and signoff/pending lists the row.

Top of the common-mode range at ff_hot_wcs
   At 1.1 V of input common mode and ff_hot_wcs ctle_hf's tails sat at 0.65 V of Vds, ran about 30 %
   above 0.6 mA a side, and dropped enough on their wcs loads to put the input pair in triode (264.5 ps
   and 101.8 mV). Held at 0.6 mA by their servo they leave the pair saturated: 140.2 ps and 254.0 mV
   there in the CI run of fb66451.

Block bench from one deck at three supplies
   The block-current bench first stepped its supply inside one run. After the step to 1.32 V at
   ss_cold Newton failed from the 1.08 V solution, and the transient fallback left the equalizer at
   5.4 mA. Each supply is now its own run, from a fresh operating point.

Pad network
-----------

Each of the four pads has the kit's primary diodes, diodevdd_2kv to vdd and diodevss_2kv to vss, and one
nmoscl_2 rail clamp sits between vdd and vss, in the arrangement of the kit's I/O cells. At the two
inputs a secondary stage protects ctle_hf's 240/0.13 um thin-oxide gates: a 152 ohm rppd from the pad to
the gate, and at the gate a dantenna to vss and a dpantenna to vdd. The 100 ohm termination stays at the
pad, so the line still sees 100 ohm.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Placed at
   * - pad_in
     - diodevdd_2kv, diodevss_2kv, rppd 2 x 0.9 um, dantenna 3.1 x 0.64 um, dpantenna 0.64 x 4.98 um
     - inp, inn
   * - pad_out
     - diodevdd_2kv, diodevss_2kv
     - outp, outn
   * - rail_clamp
     - nmoscl_2
     - vdd to vss

The kit models the clamp as a grounded-gate NMOS without snapback, so no ngspice transient can judge
a strike. You judge the network by its structure, by what it costs the boost, the return loss and the
eye, and by its leakage. The pads load the line through their diodes, so the cparasitic estimates
left in the channel are routes alone: 20 fF a side from each input pad cell to ctle_hf's gates and
from the driver to each output pad cell. The kit's bondpad model is empty, so the pad metal's own
capacitance will appear only once the pads are drawn and extracted.

The figures below come from runs/pad_network_2026-12-23.csv, which names the runs and holds the
same rows before the network (commit 0a6d6d1). The core is extracted and the other blocks are
schematics. The stability rows take 1 nH of bond wire in series with each input.

.. list-table::
   :header-rows: 1

   * - Corner
     - ctle_boost at 7/7 (dB), before / after
     - Worst S11 to 1 GHz (dB), before / after
     - input_peaking (dB)
     - input_passivity (ohm)
   * - tt
     - 19.03 / 18.95
     - -22.45 / -22.61
     - 0.27
     - 69.6
   * - ss_cold
     - 19.26 / 19.07
     - -20.53 / -22.91
     - 0.32
     - 75.0
   * - ss_hot
     - 18.83 / 18.58
     - -21.18 / -23.26
     - 0.25
     - 73.7
   * - ff_cold
     - 18.69 / 18.77
     - -21.63 / -20.39
     - 0.32
     - 65.3
   * - ss_hot_bcs
     - 18.13 / 18.12
     - -22.06 / -20.81
     - 0.21
     - 63.9
   * - ff_hot_wcs
     - 18.75 / 18.49
     - -20.99 / -23.10
     - 0.22
     - 73.8
   * - ff_hot
     - 18.59 / 18.59
     - -21.91 / -20.69
     - 0.23
     - 64.4

Secondary resistor
   The kit's own secondary protection uses a 1 um wide rppd, which at 150 ohm would be 0.31 um long,
   under rppd's 0.5 um minimum. The secondary is therefore 2 um wide and 0.9 um long: 152 ohm at tt,
   140 ohm with bcs and 163 ohm with wcs passives, from the kit model's sheet and head resistance.
   ctle_hf's input has a negative real part around 640 MHz, so the secondary does not roll the input
   off. It lifts the gain from the source to the gates by 0.21 to 0.32 dB over its 10 MHz value near
   400 MHz, against 0.06 to 0.07 dB with the secondary shorted (tt and ff_cold). It also hides part of
   ctle_hf's capacitance from the line, which raises input_passivity, read at the top of its band,
   from 24 to 70 ohm at tt.

Secondary diodes
   The diodes at the gate are the kit's antenna diodes at the sizes of the kit's own secondary
   protection in its I/O library. ngspice models both (the kit's diode library, which signoff loads
   with each corner), and by the kit's junction parameters each adds 2 to 3 fF at zero bias. At 105 C
   one input pad draws 0.43 nA from the line at 0.9 V (input_pad_leakage).

Rail clamp
   In the kit's model nmoscl_2 and nmoscl_4 are the same 168/0.36 um channel, and nmoscl_4 only doubles
   the junction area. In ngspice nmoscl_4 would leak as much and clamp no harder, on 1.9 times the
   drawn area (69.1 x 23.7 um against 37.2 x 23.7 um in the kit's GDS), so nmoscl_2 is placed. It is
   almost all of the network's leakage: esd_supply_leakage is 2.0 uA at ss_hot and ss_hot_bcs, 23.1 uA
   at ff_hot_wcs and 25.4 uA at ff_hot.

Jitter lowered by the secondary
   With the network, the eye at source_vpp 0.2 V gives 51.0 ps and 379.9 mV at tt (60.8 ps and
   382.9 mV before) and 64.5 ps and 176.2 mV at ss_hot_bcs (72.2 ps and 177.7 mV). Cuts of the
   network at tt show that the secondary alone makes the change: the input pads alone give 51.0 ps,
   the same pads with the secondary shorted 60.8 ps, and the output pads alone 60.8 ps. Its peaking
   adds equalization near 400 MHz at the codes chosen per corner, which were chosen without it and
   have not been chosen again. The resistor's noise raises the random-jitter estimate at tt from 6.58
   to 7.08 ps.

Model input moved to the gates
   The model bench first took the CTLE input at the pads. The secondary's pole then fell inside the hf
   fit, whose poles collapsed onto one frequency, and the model gave 97.1 ps against 51.0 ps at tt
   (gap 46.1 ps). The pulse response and the hf fit now start at ctle_hf's gates, so the pulse carries
   the pad network. The model gives 66.9 ps against 51.0 ps (gap 15.8 ps, limit 20), the gap on the
   PRBS15 piece is 10.3 ps, and a whole PRBS15 period gives 93.0 ps.

Bench cable
-----------

64 line segments too slow
   A cable of 64 lossless line segments a side had not finished a 300-bit transient after 15 min of
   CPU. Six constant-resistance bridged-T sections a side with one lossless line carry the same loss
   and dispersion and run the same transient in 2.8 s.

Cable common mode pulled down
   With the DC resistance inside the sections, each section's shunt arm leaked to ground and pulled
   the 0.9 V input common mode down. The DC resistance is now one series resistor a side, and the
   receiver's input common mode stays at 0.900 V.

Fit weighting and phase unwrap
   Weighting the fit by the inverse magnitude of the target left 1.4 dB errors, and unwrapping the
   target phase on the coarse fit grid produced a wrong target. The fit is weighted by 1/(Z0 + Za)
   with the phase at a quarter weight, and the phase is unwrapped on a 1 MHz grid. The worst loss
   error from 10 MHz to 2 GHz is 0.14 dB.

Lumped ladder late at high frequencies
   The first RLGC ladder had 332 plain LC sections a side (cut-off 3.90 GHz), each with four
   skin-effect R-L cells and one dielectric R-C branch. It met every loss, dispersion and impedance
   row of the ladder bench, but its phase delay at 1 GHz was 162 ps longer than the line's, and on the
   eye at tt (source_vpp 0.2 V) it gave 118.8 ps of jitter against 87.6 ps on the bridged-T. The
   phase of a lumped LC section grows as 2 asin(f/fc), not in proportion to f, so the lumping alone
   delays 1 GHz by 0.32 ns over the full length. The fit cannot take this back, because a passive
   cell lowers the inductance at high frequency only by adding far more resistance than the line
   has. Each coil is now coupled to the next with k = 0.1. This puts -M in series with every shunt
   arm, makes the phase of the chain linear up to the fourth order in frequency, and raises the
   chain's own cut-off to 4.80 GHz (3.92 GHz as a lumped LC section), with no added unknowns. The
   phase delay error is now -8 ps at 100 MHz and -40 ps at 1 GHz. Through an ideal equalizer, a
   PRBS7 wave differs from the line's by 0.67 % RMS of its swing, against 3.78 % for the first
   ladder and 0.72 % for the bridged-T (benches/ladder_fit.py). On the eye of the equalizer of then
   the ladder differed from the bridged-T by 3.1 ps of jitter and 1.0 mV of eye height at most, at tt,
   ss_cold and ss_hot_bcs (runs/cable_comparison_2026-12-22.csv), so the eye rows stayed on the
   bridged-T. A ladder run took 342 to 353 s against 93 to 94 s on the bridged-T (two runs at a time).

Dielectric branch turned into a capacitor
   With its corner free, the cascade fit drove the dielectric R-C branch's corner above 1e170 Hz,
   so the branch became a plain capacitor and the skin cells carried the dielectric loss. Every
   corner is now held between 0.1 MHz and 5 GHz, and the cascade fit moves only L, C and the skin
   cells, so the dielectric branch keeps its own fit to w C tan_d.

Inductance traded for capacitance
   The first element fit scored the series and shunt errors together against the propagation
   constant, which leaves the split between L and C free, and it returned 0.25 times the line's
   inductance with 1.74 times its capacitance. The series and shunt elements are now scored each
   against its own element of the line.

Four skin cells short at 320 MHz
   Once the coils were coupled, four skin cells a section gave 13.28 dB at 320 MHz, below the row's
   13.35 dB. The ladder has five cells, which keeps every loss point within 0.09 dB of the line's.

Benches
-------

Noise analysis with no input
   The eye bench's .noise found no AC value on the pattern source and aborted. The pattern source now
   carries ac 1.

Noise data not saved
   A save command placed ahead of the .noise run limited the saved vectors, and the noise plot was left
   empty. The save now sits just before the transient.

Eye height at the best phase
   eye.py first took the inner eye height at the best of 64 phases across the unit interval, but the
   serializer samples midway between the mean crossings, where eye.py also counts bit errors. For a
   177 mVpp NRZ wave through a 250 ps pole the best phase reads 161.1 mV and the slicing phase 139.1 mV
   (test_height_at_slicing_phase_through_pole in tests/test_eye.py). The eye_height row now reads the
   slicing phase, and the best phase is printed beside it as eye_height_best_mv.

Record cut short
   eye.py compares the last 254 bits of whatever record it is given, so a record that stopped early
   still gave figures, with the compared window moved back into the start-up. The eye benches now pass
   the transient's stop time and the allowed pattern lag of 40 to 44 bits to eye.py, which fails the
   run when the record stops short or the lag leaves that range. The lag is 42 bits at every corner
   and swing (runs/eye_robustness_2026-12-22.csv).

Eye transient stopped by the cable's lossless line
   A 600-bit piece of PRBS15 holding its runs of 15 ones and 14 zeros (bench eye_prbs15) stopped at
   ss_cold with "Timestep too small" at 267.52 ns, in a run of zeros, and at tt it had reached only
   292 ns after 25 min of CPU. An earlier PRBS7 eye run at tt with codes 7/6 had also run for 17 min
   of CPU without finishing.

   The cause is the lossless line T1 in the bench cable. When a 5 ps step ends a few 1e-20 s short of
   a source corner, ngspice reaches the corner with a step of that size and then doubles its steps
   back up. T1 tests every accepted point for a change of slope in its incident waves. It divides the
   Newton residue by these tiny steps, reads an edge, and sets a breakpoint one line delay (2.046 ns)
   later. The steps are cut again at that breakpoint, so the breakpoints repeat every delay and
   multiply. At ss_cold the tiny steps began at the source corner at 259.34 ns and numbered 24, 42,
   49 and 81 at the next delays, and at 267.52 ns Newton failed on the vdd branch until the step fell
   below its minimum. At tt the chain did not fail but the work at each delay roughly doubled. The
   same ss_cold run with trapezoidal integration stopped at 263.43 ns, and with T1's breakpoints
   turned off it finished. The kit's rppd vmax warnings are printed only at the operating point.

   T1 now carries rel=2, which its slope test can never meet, so the line sets no breakpoints. The
   waves reaching T1 have passed three bridged-T sections and have no corners to resolve, and the
   5 ps maximum step still bounds every step. The integration settings are unchanged. The PRBS15
   piece now finishes in 87 s at ss_cold and 91 s at tt, the PRBS7 eye finishes at every corner and
   both swings in 42 to 55 s, and at ss_cold it gives the same jitter and eye height as before the
   change. The 17 min run at tt with codes 7/6 was not repeated without the change, and with it
   that run takes 55 s. The cable bench's figures are unchanged. Every run is listed in
   runs/eye_robustness_2026-12-22.csv.

   The eye decks write the wave's times with 17 digits, because the tiny steps leave points that
   11 digits print as one time, which eye.py refuses.

Capacitor fault after the core was drawn
   The planted ctle_mf capacitor fault patched only the schematic, which the channel no longer
   simulates once the core is extracted, and the reworked codes moved the lines it patched. The patch
   now sizes the capacitor at a tenth in both the schematic and the layout's size table, as a sizing
   slip would reach both views, and make layout redraws the core for it. LVS still matches, and
   ctle_boost fails at every corner (12.0 to 14.7 dB on the extracted core).

Eye transient stopped at a source corner on a code pin
   Once the pre-driver and the extracted core were in, the PRBS15 piece stopped again at ss_cold and
   at tt, both at 259.34 ns, the start of a falling edge, with "Timestep too small" and trouble at
   vmf2#branch (make prbs15). Moving every source corner by 0.1 ps or integrating with trap stopped it
   at the same edge. The code pins were ideal sources straight onto the code inverters' gates, so the
   only current in their branches was gate charge, about 1e-11 A, and after the breakpoint Newton could
   not bring that current within its tolerance at any step. With each pin driven through 1 kohm, as a
   logic output would drive it, the piece finishes at both corners, and the PRBS7 eye at tt gives the
   same 87.62 ps and 330.4 mV as before. benches/code_pins.sp holds the resistors. Every run is in
   runs/eye_robustness_2026-12-22.csv.

Offset eye at twice the cost of the eye
   The eye_offset bench finds the operating point, runs two transients of one pattern period from two
   integrator states to find the state at which the mean output with data equals the no-signal
   offset, and then runs the 235.2 ns eye from that state. With a 5 ps maximum step a run took 191 s
   of CPU with the op-amp offset and about 234 s with mismatch, against 99 s for the eye bench at tt.
   Its twelve runs (two op-amp offsets and ten samples) came to about 2700 s of the 4600 CPU-seconds
   that the single runs of CI add up to, each timed alone (`signoff sim signoff/channel.toml BENCH
   --corner tt`).

   Every transient of the channel is held by its maximum step, not by its truncation error: 110 ns
   take 22,402 time points at 5 ps. The bench now steps at most 20 ps. At that step meas avg moved
   the mean of the first transient by 53 uV, because it ends its window on a time point and not at
   107.2 ns, and the eye then started 53 uV off the no-signal offset although the bench printed an
   error of 0.2 uV. The means now come from meas integ, which interpolates both ends of its window.
   The second transient now steps 2 mV towards the settled state, so that the state is mostly
   interpolated, and the state reaches alterparam as a step from the no-signal point, because a
   vector substituted into a command keeps only six digits (1 uV of state). The .noise analysis is
   gone, because no row reads this bench's random jitter, and eye.py runs with --noise none.

   The table compares both decks at tt (runs/eye_offset_step_2026-12-22.csv). The state error is the
   mean of the written eye record over 8 to 107.2 ns, by the trapezoid rule with interpolated ends,
   less the no-signal offset. It reads both decks alike. By it the old deck's states were 1.7 to
   6.2 uV off, where its own avg printed 0.03 to 8.5 uV.

   .. list-table::
      :header-rows: 1

      * - Run at tt
        - Jitter, 5 ps (ps)
        - Jitter, 20 ps (ps)
        - Eye height, 5 ps (mV)
        - Eye height, 20 ps (mV)
        - State error, 5 ps (uV)
        - State error, 20 ps (uV)
      * - No mismatch, no offset
        - 87.22
        - 87.05
        - 330.34
        - 330.20
        - -1.83
        - 0.09
      * - Op-amp offset -2 mV
        - 98.30
        - 98.36
        - 330.32
        - 330.17
        - -2.85
        - 0.99
      * - Op-amp offset 2 mV
        - 102.05
        - 101.84
        - 330.10
        - 329.96
        - -1.86
        - -0.33
      * - Mismatch sample 1
        - 87.20
        - 87.00
        - 347.35
        - 347.21
        - -1.73
        - 0.23
      * - Mismatch sample 2
        - 94.34
        - 94.21
        - 332.87
        - 332.73
        - 6.21
        - 0.52
      * - Mismatch sample 3
        - 88.08
        - 87.92
        - 328.28
        - 328.13
        - -2.24
        - 0.24

   Jitter moves by at most 0.21 ps and eye height by at most 0.15 mV, and no run has a bit error. A
   run takes 60 to 67 s, and the nominal decks run side by side under the same load took 90 s
   against 285 s. The twelve runs of CI now take about 780 s, against about 2700 s. At 40 ps the nominal run took 55 s but
   moved the eye height by 0.48 mV, and at 10 ps it took 106 s, so the step stays at 20 ps.

Model compiled twice
   The model bench compiled the real-number model with Verilator once for the PRBS7 record and again
   for the PRBS15 one, about 11 CPU-seconds each time. It now compiles once and runs the PRBS15
   record with --no-compile. All 44 figures that it prints are unchanged (`signoff sim
   signoff/channel.toml model --corner tt`, before and after).
