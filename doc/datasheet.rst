acablereceiver datasheet
========================

acablereceiver is one uplink channel of a gigabit cable receiver on IHP SG13G2. It takes 1.28 Gb/s NRZ
data after 6 m of AWG34 twinax, whose loss is 25 dB at 1 GHz, restores it, and drives the CML receiver
of a serializer. The channel is made of 1.2 V sg13_lv MOS, the kit's rppd and rhigh resistors, its
cap_cmim capacitors and its ESD devices. It draws 17.2 mW from 1.2 V at tt with data (the CI run of
the results below, extracted core).

.. code-block:: text

             +--------+   +---------+   +---------+   +-----+   +-----+   +-----+   +------------+   +--------+
    cable -->| pad_in |-->| ctle_hf |-->| ctle_mf |-->| la1 |-->| la2 |-->| la3 |-->| cml_driver |-->| pad_out |--> 100 ohm
             | + term |   +---------+   +---------+   +-----+   +-----+   +-----+   +------------+   +--------+    200 fF/side
             +--------+    hf<2:0>       mf<2:0>        ^ offset_inject                    |
                          (eq_core, drawn)              |                                  |
                                                        +---- offset_filter (RC + op-amp) <+
    ibias --> bias --> one tail_servo for each stage's tail; rail_clamp between vdd and vss

The input is terminated on chip in 100 ohm differential at the pads, each of which has the kit's
primary diodes, and a 152 ohm secondary resistor with small diodes keeps the pads off ctle_hf's
thin-oxide gates. Two CTLE stages with switched source degeneration (ctle_hf and ctle_mf, drawn
together as eq_core) undo the whole cable response: ctle_hf is a high shelf from a zero near 70 to 200
MHz, and ctle_mf a low shelf from a zero near 20 to 30 MHz, which takes out the skin-effect tail that
long runs of one bit expose. Three resistively loaded limiting stages (la1, la2 and la3) restore the
swing, and a CML driver with a pre-driver drives the output through 50 ohm a side, fully switched at
every corner. An active RC integrator senses the output and steers a degenerated current pair on
la1's output, which cancels the DC offset of the chain with a low cut-off below 100 kHz. Both inputs
of that pair follow vdd, so supply ripple stays common mode. An operating point whose op-amp inputs sit
off the outputs that feed them is not the loop's settled point, however latched it looks: where
ngspice's .op stops short of it, a .nodeset of the channel's node ctrl at the voltage of its node vref,
or a transient run until the output offset stops moving, reaches the settled point. Every tail is held
at its design current by a servo of its own (Bias and power).

Ports and pins
--------------

The channel is the subcircuit ``channel`` in circuits/channel.sp.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - Cable input, DC-coupled, 100 ohm differential termination with a decoupled centre tap at the
       pads, kit ESD diodes, common mode 0.7 to 1.1 V at every corner
   * - outp, outn
     - output
     - CML output, 50 ohm back-termination a side and kit ESD diodes, about 300 mVpp differential into
       100 ohm
   * - hf0, hf1, hf2
     - static input
     - High-shelf code of ctle_hf, hf2 the MSB, 0 weakest and 7 strongest
   * - mf0, mf1, mf2
     - static input
     - Low-shelf code of ctle_mf, mf2 the MSB, 0 weakest and 7 strongest
   * - ibias
     - input
     - 100 uA reference current from a source tied to vdd
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

You drive the code pins from logic at vdd or vss. They only set switch gates through small buffers, so
they take no static current.


Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V, with 20 mVpp of ripple at 10 MHz judged at tt and ss_hot_bcs
   * - Temperature
     - -40 to 105 C
   * - Data
     - 1.28 Gb/s NRZ, DC-balanced; PRBS7 in the specification's rows, a 600-bit piece of PRBS15 with
       its runs of 15 ones and 14 zeros in rows of the project's own
   * - Source
     - 100 ohm differential, 60 ps 10-90 % edges, 0.2 V or 0.4 V open-circuit swing, common mode 0.9 V,
       judged at 0.7 and 1.1 V
   * - Cable
     - 6 m AWG34 twinax, 25 dB loss at 1 GHz; codes are given for 1 to 8 m
   * - Load
     - 100 ohm differential and 200 fF a side
   * - Bias
     - 100 uA into ibias

Every figure below was taken under these conditions. Both readings of a 200 mVpp source are judged: 0.2
V open-circuit, which gives 100 mVpp into the matched cable, and 0.4 V, which also shows that the CTLE
is not overloaded. A CML transmitter with 50 ohm pull-ups sits between about 0.7 and 1.1 V of common
mode, depending on its tail current. The eye holds its rows at 0.7 and 1.1 V at every corner (rows
function_cm, jitter_cm and eye_height_cm).

Bias and power
--------------

Every tail current is a multiple of a 50 uA unit set by ibias. The bias block drives 100 uA of ibias
into a resistor and servoes a PMOS reference until it drives the same voltage onto a resistor four
times larger (slightly less, 26 uA), so the unit follows ibias whatever the resistor corner. Each
stage has a tail servo of its own (circuits/tail_servo.sp): a 50 uA slice of the stage, fed from a
copy of that PMOS reference, whose input device sits at the stage's input common mode so that its
tail finger runs at the real tails' Vds. The servo moves the stage's tail gate until the slice
carries exactly the unit current, so every tail holds its design value over its own Vds, the corners
and the supply. la1 and the inject pair each have a servo on the same law and the same unit finger,
so supply ripple moves neither against the other. The op-amp has a reference of its own, two PMOS
copies into a 2 um diode, and runs its sinks at the diode's density. No tail follows vdd, and no
block needs a start-up circuit beyond the reference's own: each servo starts from a supply ramp and
holds its replica within 2.1 mV of its target at every corner (row servo_startup).

The currents at tt, idle, from ``signoff sim signoff/channel.toml block_current --corner tt --at
vdd=1.2`` on the circuits of commit fb66451:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Block
     - Design (mA)
     - At tt (mA)
     - Made of
   * - ctle_hf and ctle_mf (eq_core)
     - 2.4
     - 2.423
     - 48 unit fingers
   * - la1
     - 0.9
     - 0.910
     - 18 fingers
   * - offset_inject
     - 0.5
     - 0.484
     - 10 fingers, pair degenerated by 300 ohm a side
   * - la2
     - 1.4
     - 1.415
     - 28 fingers
   * - la3
     - 1.0
     - 1.013
     - 20 fingers
   * - cml_driver
     - 6.8
     - 6.972
     - pre-driver 24 fingers, output stage 112
   * - opamp (offset_filter)
     - 0.13
     - 0.132
     - its reference 26 uA, tail 26, followers 13 each, output sink 52
   * - Tail servos, eight
     - 0.49
     - 0.495
     - each a 50 uA replica, 7.5 uA of level shifters and amplifier, 1.3 uA of target divider
   * - bias, with ibias
     - 0.17
     - 0.172
     - ibias 100 uA, PMOS reference 26 uA, nbias 26 uA, its amplifier 5 uA, vref 14 uA
   * - Total from vdd
     -
     - 14.02
     - 16.82 mW at 1.2 V

Over every corner at 1.08 V and at 1.32 V each designed block stays within -4.9 to +4.4 % of its
design value (row block_current_spread). The idle power at 1.32 V is given with the results below.
The pads draw only leakage (input pads below 1 nA at 105 C, the rail clamp 25 uA at ff, 1.32 V,
105 C; rows esd_supply_leakage and input_pad_leakage).

Choosing the codes
------------------

The codes below were chosen on the channel before its bias was re-planned, with two limiting stages
and every tail on one reference. They were not chosen again for the channel as it stands, and every
eye row of the results holds at them; the figures of the tables in this section are those of the
earlier channel.

ctle_hf is the high shelf. Its pair is degenerated by Rs in parallel with three binary branches, each
an rppd with a transmission gate at its middle, on when its code bit is 0, so a higher code raises the
resistance, lowers the zero and deepens the shelf. ctle_mf is the low shelf: a series 125 ohm and
8 pF branch across its sources, beside Rs, an rppd string whose three bit segments are shorted by
switches when their bit is 0. A higher mf code raises Rs, which lowers the shelf's zero and deepens
it. The drawn values, each branch with its gate's on-resistance left out, are below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - hf degeneration (ohm)
     - 839
     - 925
     - 1031
     - 1164
     - 1333
     - 1565
     - 1895
     - 2400
   * - mf Rs (ohm)
     - 300
     - 371
     - 442
     - 513
     - 584
     - 655
     - 726
     - 797

.. image:: ctle_response.png

The equalizer's response over its codes at tt (ctle_ac, extracted core) is shown above. Code 7/7
over-equalizes the 6 m cable at every corner, so the channel runs at lower codes.

The codes are chosen on the channel model and confirmed on transistors. ``make code-corners`` fits the
model at each corner from the channel's own AC responses at every code (sweeps/code_corners.toml, the
eye bench's bridged-T cable and extracted core), plays all 64 pairs over PRBS7 and over a whole PRBS15
period, and takes the pair of least jitter, the worse of the two patterns, with no bit error. It then
runs the transistor eye over PRBS7 at that pair and at its eight neighbours, and over the PRBS15 piece
at the pair. This replaces the transistor jitter map of earlier releases: the model's map over 64 pairs
with these transistor checks, at every corner of the channel's configuration. The run of this release
(runs/code_corners_2026-12-22.csv, with its model map and run record) took 4751 s with three runs at a
time, on commit 1e1210d with the model's fit of commit dcc530c in place, and on the drawing of the core
before its wiring was mirrored (the mirrored drawing moved the tt jitter by 1.6 ps at the earlier
codes; design notes, layout of the equalizer core). No pair that it ran on transistors had a bit error.

.. list-table::
   :header-rows: 1
   :widths: 14 26 6 6 12 12 12 12

   * - Corner
     - Process, vdd, temperature, passives
     - hf
     - mf
     - Model, PRBS7 / PRBS15 (ps)
     - Transistors, PRBS7 (ps / mV)
     - Transistors, PRBS15 piece (ps / mV)
     - Neighbours, worst (ps / mV)
   * - tt
     - tt, 1.20 V, 27 C, typ
     - 4
     - 3
     - 72.7 / 101.1
     - 58.4 / 384.1
     - 80.3 / 377.5
     - 99.5 / 358.1
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs
     - 4
     - 3
     - 70.8 / 86.4
     - 59.6 / 420.5
     - 82.6 / 416.7
     - 115.1 / 411.5
   * - ss_hot
     - ss, 1.08 V, 105 C, wcs
     - 4
     - 2
     - 78.7 / 100.5
     - 84.7 / 321.6
     - 109.8 / 312.6
     - 132.8 / 287.4
   * - ff_cold
     - ff, 1.32 V, -40 C, bcs
     - 6
     - 2
     - 72.9 / 106.5
     - 81.7 / 406.9
     - 97.9 / 402.1
     - 162.9 / 392.1
   * - ss_hot_bcs
     - ss, 1.08 V, 105 C, bcs
     - 4
     - 4
     - 70.8 / 101.9
     - 69.9 / 178.9
     - 88.9 / 172.9
     - 111.3 / 164.5
   * - ff_hot_wcs
     - ff, 1.08 V, 105 C, wcs
     - 3
     - 3
     - 99.8 / 121.9
     - 85.3 / 357.6
     - 106.5 / 337.7
     - 138.3 / 317.9
   * - ff_hot
     - ff, 1.32 V, 105 C, bcs
     - 4
     - 4
     - 68.8 / 103.0
     - 67.9 / 214.2
     - 79.0 / 208.4
     - 109.8 / 197.1

At the chosen pairs the model gives 1 to 15 ps more PRBS7 jitter than the transistors, except at
ss_hot and ff_cold, where it gives 6 and 9 ps less. On PRBS7 alone the transistors would take one
code less of hf or mf at every corner (for example 4/2 at tt, 55.7 ps against 58.4 ps), but the
model's PRBS15 jitter at those pairs is 97 to 149 ps against 86 to 122 ps at the chosen ones, because
the long runs need the shelves, so the pairs stay where the worse of both patterns is least.

.. image:: code_map_tt.png
.. image:: code_map_ss_cold.png
.. image:: code_map_ss_hot_bcs.png
.. image:: code_map_ff_cold.png

Codes by cable length
~~~~~~~~~~~~~~~~~~~~~

A user with a shorter or longer cable sets other codes. ``make code-table`` does the same choice on
the project's RLGC ladder cut to 1, 3, 6 and 8 m at tt and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 8 10 5 5 14 14 14 16

   * - Length
     - Corner
     - hf
     - mf
     - Model PRBS7 / PRBS15 (ps)
     - Transistors PRBS7 (ps / mV)
     - Transistors PRBS15 piece (ps / mV)
     - Neighbours on transistors (ps / mV)
   * - 1 m
     - tt
     - 0
     - 0
     - 55.1 / 67.7
     - 60.4 / 434.2
     - 71.3 / 431.5
     - 3 run, worst 75.3 / 434.2
   * - 1 m
     - ss_cold
     - 0
     - 0
     - 55.9 / 68.7
     - 53.1 / 427.9
     - 62.1 / 424.4
     - 3 run, worst 67.7 / 427.8
   * - 3 m
     - tt
     - 0
     - 0
     - 13.2 / 23.6
     - 21.9 / 434.9
     - 31.6 / 431.5
     - 3 run, worst 55.0 / 435.0
   * - 3 m
     - ss_cold
     - 0
     - 0
     - 16.5 / 24.1
     - 32.2 / 428.0
     - 36.4 / 424.2
     - 3 run, worst 62.6 / 427.9
   * - 6 m
     - tt
     - 4
     - 3
     - 83.0 / 103.7
     - 68.8 / 381.7
     - 86.7 / 374.6
     - 8 run, worst 111.9 / 353.3
   * - 6 m
     - ss_cold
     - 4
     - 3
     - 80.9 / 94.0
     - 71.9 / 419.7
     - 90.6 / 416.4
     - 8 run, worst 125.5 / 410.2
   * - 8 m
     - tt
     - 6
     - 4
     - 204.0 / 258.1
     - 199.7 / 190.6
     - not run
     - 7 run, worst 241.6 / 154.5
   * - 8 m
     - ss_cold
     - 6
     - 4
     - 202.3 / 249.0
     - 215.2 / 325.9 (by hand)
     - 260.0 / 281.9 (by hand)
     - 0 run

The table by length comes from ``make code-table`` on commit 1e1210d with the model fit of dcc530c in
place and on the core as drawn before its wiring was mirrored (runs/code_table_2026-12-22.csv, with its
model map runs/code_model_map_2026-12-22.csv and run record). It was stopped after its 6 m checks, at
11528 s with three runs at a time, so its record reads state = running and its 8 m rows read not run
yet. The 8 m figures come from a second run of the same script with --lengths 8 on the same drawing
(runs/code_table_8m_2026-12-22.csv and its model map and record, stopped after 5709 s with 8 of the 9
tt pairs run and no ss_cold check), and at ss_cold from two runs by hand at 6/4 (``signoff sim
sweeps/code_table.toml eye_8m`` and ``prbs15_8m --corner ss_cold --at hf_code=6 --at mf_code=4``). No
transistor run had a bit error. At 1 and 3 m the chosen pair 0/0 sits at the corner of both ranges, so
it has three neighbours.

The least boost, codes 0/0, still gives 8.5 dB at 640 MHz at tt (ctle_ac), which over-equalizes 1 m of
line: 1 m keeps 53 to 60 ps of jitter on transistors where 3 m gives 22 to 32 ps. At 8 m the model's
best pair, 6/4, gives 204.0 ps on PRBS7 and 258.1 ps on PRBS15 at tt, and 36 of the 64 pairs have bit
errors; on transistors the pair gives 199.7 ps at tt and 215.2 ps at ss_cold on PRBS7 and 260.0 ps on
the PRBS15 piece at ss_cold, and its best neighbour at tt, 5/5, 183.0 ps. 8 m is beyond the channel's
reach: it meets neither the specification's 200 ps on long runs nor, at ss_cold, on PRBS7.

Results
-------

Every row runs on transistors with the equalizer core extracted from its layout (capacitance only) and
the other blocks, the pads included, as schematics with junction areas and estimated wire loads. The
model rows come from the real-number model, fitted at tt by the model bench. The figures come from the
``signoff run signoff/channel.toml`` that .ci/run made on a clean clone of commit bb82663 on
2026-12-24 (runs/ci_values_2026-12-24_channel.csv). It ended SIGNOFF OPEN: every row of the
specification is met, 49 of 50 rows in all, and the open row, supply_gain_mismatch of the project's
own, is listed in signoff/pending. Where a row runs at both source swings, two common modes or several
codes, the worse figure is shown. The eyes run on the bridged-T bench cable, whose jitter reads low
against the specification's ladder (Bench cable).

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 9 9 9

   * - Row (source: extracted core)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_bcs
     - ff_hot_wcs
     - ff_hot
   * - Bit errors over 254 PRBS7 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Peak-to-peak jitter, PRBS7 after the bridged-T cable (ps)
     - at most 200
     - 63.0
     - 90.8
     - 104.7
     - 129.4
     - 68.0
     - 109.8
     - 76.2
   * - Random jitter, RMS, estimate from .noise (ps)
     - none
     - 8.0
     - 12.7
     - 8.5
     - 7.5
     - 8.0
     - 8.4
     - 7.9
   * - Inner eye height at the slicing phase (mV)
     - at least 150
     - 300.0
     - 335.1
     - 312.7
     - 282.0
     - 202.5
     - 283.8
     - 170.7
   * - CTLE boost at 640 MHz, codes 7/7 (dB)
     - at least 16
     - 19.09
     - 19.32
     - 18.85
     - 18.87
     - 18.27
     - 18.72
     - 18.57
   * - ctle_mf shelf, 100 MHz over 1 MHz, codes 7/7 (dB)
     - at least 4
     - 5.71
     - 5.99
     - 5.64
     - 5.55
     - 5.22
     - 5.72
     - 5.24
   * - Offset-loop phase margin, codes 0 and 7 (deg)
     - at least 60
     - 88.7
     - 88.4
     - 88.7
     - 88.5
     - 88.5
     - 88.8
     - 88.5
   * - Offset-loop low cut-off, codes 0 and 7 (kHz)
     - at most 200
     - 48.8
     - 85.1
     - 35.2
     - 70.2
     - 36.8
     - 30.5
     - 30.8
   * - Op-amp phase margin in its filter (deg)
     - at least 60
     - 78.9
     - 88.2
     - 78.0
     - 79.9
     - 71.6
     - 80.1
     - 75.0
   * - Worst gain from vdd to the output (dB)
     - at most -20
     - -26.8
     - -23.3
     - -28.8
     - -24.5
     - -32.8
     - -33.0
     - -32.6
   * - Worst block current from its design value, 1.08 and 1.32 V (%)
     - within 5
     - -3.7
     - -4.9
     - -4.6
     - +4.4
     - -4.1
     - +3.2
     - -3.1
   * - Power with data at the corner's supply (mW)
     - none
     - 17.22
     - 16.01
     - 15.62
     - 18.80
     - 15.24
     - 15.52
     - 18.71
   * - Power at 1.32 V, idle (mW)
     - none
     - 18.50
     - 18.50
     - 18.54
     - 18.42
     - 18.46
     - 18.60
     - 18.54
   * - Tail servo phase margin, both gate loads (deg)
     - at least 60
     - 80.4
     - 80.2
     - 82.7
     - 79.1
     - 81.8
     - 82.4
     - 79.5
   * - Tail servo start-up error (mV)
     - at most 20
     - 1.3
     - 1.6
     - 2.1
     - 1.1
     - 1.9
     - 1.9
     - 1.1
   * - Input return loss, worst to 1 GHz (dB)
     - at most -10
     - -22.7
     - -23.0
     - -23.4
     - -20.5
     - -20.8
     - -23.4
     - -20.8
   * - Input peaking with 1 nH a side (dB)
     - at most 1
     - 0.25
     - 0.31
     - 0.24
     - 0.30
     - 0.20
     - 0.20
     - 0.21
   * - Input, least real part with 1 nH a side (ohm)
     - at least 0
     - 69.6
     - 75.0
     - 73.7
     - 65.3
     - 63.8
     - 73.7
     - 64.3
   * - Common mode 0.7 and 1.1 V, jitter (ps) / eye (mV)
     - 200 / 150
     - 72.5 / 297.7
     - 118.0 / 335.1
     - 117.9 / 305.2
     - 137.3 / 280.5
     - 75.3 / 191.2
     - 140.1 / 254.0
     - 85.1 / 159.8

The rows after the offset-loop ones are the project's own. The random jitter is an estimate. ngspice's
devices are silent in transient, so the bench divides the RMS output noise from .noise (at the
no-signal point, integrated to 10 GHz) by the mean crossing slope of the eye. Read it beside the
deterministic jitter above: at 5 to 13 ps RMS it adds little to the peak-to-peak figure at the bit
error rates of a link. The power at each corner's own supply is printed by the eye bench: 17.15 to
17.15 to 17.22 mW at tt, 15.14 to 16.01 mW at the corners at 1.08 V and 18.63 to 18.80 mW at those at
1.32 V, with data (table above).

The rows below are the project's own, at source_vpp 0.2 V (the ripple rows at both swings).

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Row (project's own)
     - Limit
     - tt
     - ss_cold
     - ff_cold
     - ss_hot_bcs
   * - PRBS15 piece: bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - PRBS15 piece: jitter (ps)
     - at most 200
     - 89.9
     - 130.1
     - 147.2
     - 88.6
   * - PRBS15 piece: eye height (mV)
     - at least 150
     - 299.1
     - 334.0
     - 281.7
     - 197.7
   * - 20 mVpp of 10 MHz on vdd, jitter (ps) / eye height (mV)
     - 200 / 150
     - 62.0 / 299.1
     -
     -
     - 67.9 / 203.2

No bit error was found in any of these runs.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Row at tt
     - Limit
     - Figure
     - Source
   * - Output offset, mean and 3 sigma of 30 mismatch samples, codes 0/0
     - within 20 mV
     - -0.17 to 3.92 mV
     - extracted core
   * - Power from vdd and the bias reference, PRBS7
     - at most 20 mW
     - 17.22 mW
     - extracted core
   * - Jitter with a 2 mV op-amp offset, filter settled with data
     - at most 200 ps
     - 97.1 ps
     - extracted core
   * - Jitter over 10 mismatch samples
     - at most 200 ps
     - 64.1 to 88.6 ps
     - extracted core
   * - Eye height over the same 10 samples
     - at least 150 mV
     - 286.4 to 301.3 mV
     - extracted core
   * - Power over the same 10 samples (project's own)
     - at most 20 mW
     - 16.70 to 17.16 mW
     - extracted core
   * - Worst gain from vdd to the output over 10 mismatch samples (project's own)
     - at most -20 dB
     - -25.1 to -8.6 dB, not met
     - extracted core
   * - Gain from the equalizer output to the channel output at 320 MHz, ss_hot_bcs (project's own)
     - at least 20 dB
     - 21.24 dB
     - extracted core
   * - Model jitter against transistors, PRBS7
     - within 20 ps
     - 0.6 ps (62.3 against 63.0 ps)
     - model and extracted core
   * - Model jitter against transistors, PRBS15 piece (project's own)
     - within 20 ps
     - 18.1 ps
     - model and extracted core
   * - Model jitter over a whole PRBS15 period (stretch)
     - at most 130 ps
     - 84.2 ps
     - model

The specification judges the output offset on the schematic. The offset bench runs with the
extracted core, as every bench of the channel does, and the extracted devices take the kit's
mismatch like the schematic's.

Beyond the limits, the design aims at 130 ps of PRBS7 and PRBS15 jitter and 200 mV of eye at every
corner and crossing, and the bias re-plan at 250 mV of eye, 15.5 mW at tt and -30 dB from vdd to the
output over the mismatch samples. The jitter holds 130 ps but at ff_cold on the PRBS15 piece (147.2 ps)
and at 1.1 V common mode at ff_cold and ff_hot_wcs (137.3 and 140.1 ps). The eye holds 200 mV but at
ff_hot (170.7 mV, 159.8 mV at 1.1 V), at ss_hot_bcs at 1.1 V and on the PRBS15 piece (191.2 and 197.7
mV), and at the hot crossing of fast transistors with low-value passives (164.0 mV). signoff/pending
lists each.

.. image:: offset_histogram.png

.. image:: eye_tt.png
.. image:: eye_worst.png

The eyes above are at tt and at ss_hot_bcs at source_vpp 0.2 V, on the circuits of commit ef0206f
(the eye runs of ``make datasheet``, made with three runs at a time). ss_cold is in
doc/eye_ss_cold.png. ff_hot has the least eye height of all, 170.7 mV.

Crossings
~~~~~~~~~

Each block's shortest bench also ran once at six crossings of the specification's ranges (``make
crossings``, runs/crossings_2026-12-22.csv, on a clean clone of commit b5bd543 with the extracted
core, SIGNOFF PASS), on the channel before its bias was re-planned. The crossings have not been run
again as a whole since; the eye at the two hot crossings with low-value passives was run on the
re-planned channel (commit 916612d): 202.5 mV with slow transistors and 164.0 mV with fast ones, at
86.0 ps. Every row held there on the earlier channel. The crossings take the codes of the nearest corner, and
the worse of both source swings is shown.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - ss, wcs, 1.08 V, -40 C
     - ff, bcs, 1.08 V, 105 C
     - ss, bcs, 1.08 V, 105 C
     - ss, bcs, 1.08 V, -40 C
     - ff, wcs, 1.08 V, 105 C
     - ff, wcs, 1.32 V, -40 C
   * - Codes hf/mf (of the corner)
     - 4/3 (ss_cold)
     - 4/4 (ff_hot)
     - 4/4 (ss_hot_bcs)
     - 4/3 (ss_cold)
     - 3/3 (ff_hot_wcs)
     - 6/2 (ff_cold)
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Jitter (ps)
     - 62.8
     - 75.6
     - 72.2
     - 66.8
     - 91.6
     - 145.5
   * - Eye height (mV)
     - 419.9
     - 178.0
     - 177.7
     - 338.3
     - 354.4
     - 494.0
   * - CTLE boost, 7/7 (dB)
     - 19.26
     - 18.03
     - 18.13
     - 18.43
     - 18.75
     - 19.64
   * - Output offset, 3 sigma (mV)
     - -2.9 to 1.3
     - -2.7 to 2.6
     - -3.3 to 1.5
     - -3.2 to 1.0
     - -1.9 to 3.2
     - -2.8 to 2.2
   * - Loop phase margin (deg)
     - 88.3
     - 89.0
     - 89.1
     - 88.3
     - 88.7
     - 88.0
   * - Loop low cut-off (kHz)
     - 99.5
     - 57.3
     - 51.7
     - 110.9
     - 53.7
     - 132.5
   * - Op-amp phase margin (deg)
     - 90.6
     - 77.6
     - 74.6
     - 79.2
     - 83.4
     - 94.8

Two crossings miss the margins aimed at beyond the limits: fast transistors with high-value passives
at 1.32 V and -40 C give 145.5 ps of jitter at the codes of ff_cold, whose passives are low-value,
and both hot crossings with low-value passives give 177.7 and 178.0 mV of eye. signoff/pending
lists both.

Channel model
-------------

model/channel.sv is a real-number SystemVerilog model sampled 64 times a unit interval. The source,
cable and termination are an FIR of their pulse response, each CTLE stage is two zero-pole pairs and an
output pole, each of the three limiting stages and the driver a tanh with its gain and clip level followed by a pole,
and the offset loop an integrator that starts at its no-signal state. la1's output also carries a
shelf, a pole near 165 MHz below a zero near 205 MHz at tt, because the inject pair's gates follow that
output through their gate-drain capacitance. model/README.md gives the equations, the fit and the
runner.

The model bench (``signoff sim signoff/channel.toml model --corner tt``) fits every parameter at the
corner from its own runs of the channel with the extracted core: a pulse response of 96 unit intervals
from the eye bench's source, cable and termination, each stage's AC response, a slow ramp for the
limiters' clip levels, and the closed loop's low cut-off. It then runs the model over PRBS7, a whole
PRBS15 period and the PRBS15 piece in Verilator, runs the transistor eye decks over PRBS7 and the
piece itself, and measures all of them with benches/eye.py. The model's input is the pulse response at
ctle_hf's gates, behind the pads' secondary resistors. In the CI run the model gives 62.3 ps and 281.2
mV against 63.0 ps and 300.0 mV on transistors over PRBS7, and 71.9 ps against 89.9 ps on the piece;
over a whole PRBS15 period it gives 84.2 ps and 278.1 mV, within the specification's stretch of 130
ps. The planted fault tests/faults/la_stage_pair_length.patch, which draws the limiting pairs at 1.3
um, moves the model's jitter to 540.8 ps, and the row model_jitter catches it.

.. image:: model_eye.png

The model's remaining gap arises in ctle_hf and la1, whose errors have opposite signs on PRBS7 (design
notes, channel model). On the PRBS15 piece they no longer cancel, and the model gives 18.1 ps less
jitter than the transistors, within the 20 ps of its row.

Bench cable
-----------

The eye rows run on six constant-resistance bridged-T sections a side around one lossless line, fitted
to the full-length line and with 25 ns of pure delay removed. The specification's passive RLGC ladder
of the full 6 m is benches/cable_ladder.sp: 334 sections a side, each with five skin-effect R-L cells
and one dielectric R-C branch, each coil coupled to the next with k = 0.1, and a section cut-off of
3.92 GHz. Both forms are held to the line by rows of their own, whose figures below come from the
same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Line
     - Bridged-T
     - Ladder
   * - Loss at 10 MHz (dB)
     - 2.36
     - 2.40
     - 2.41
   * - Loss at 100 MHz (dB)
     - 7.50
     - 7.54
     - 7.42
   * - Loss at 320 MHz (dB)
     - 13.65
     - 13.66
     - 13.64
   * - Loss at 640 MHz (dB)
     - 19.67
     - 19.70
     - 19.62
   * - Loss at 1 GHz (dB)
     - 25.0
     - 25.02
     - 25.04
   * - Phase delay at 100 MHz less that at 640 MHz (ns)
     - 0.793
     - 0.844
     - 0.816
   * - Input impedance of one side at 100 MHz (ohm)
     - 52.3
     - 51.4
     - 52.41

On an earlier equalizer the two cables differed on the eye by at most 3.1 ps of jitter and 1.0 mV of
eye height at tt, ss_cold and ss_hot_bcs (runs/cable_comparison_2026-12-22.csv). On the channel as it
stands the bridged-T gives less jitter than the specification's ladder, by more than the 10 ps that
would allow the eye rows to stay on it, so the jitter rows read low against the specification's cable.
The eye height differs little. The figures below come from ``make cable-compare`` at 0.2 V of source
swing and the codes of each corner, with the equalizer core extracted and the other blocks as
schematics (runs/cable_comparison_2026-12-23.csv).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Jitter, bridged-T (ps)
     - Jitter, ladder (ps)
     - Eye, bridged-T (mV)
     - Eye, ladder (mV)
   * - tt
     - 63.0
     - 77.9
     - 300.0
     - 299.6
   * - ss_cold
     - 90.9
     - 108.5
     - 335.1
     - 335.1
   * - ss_hot_bcs
     - 68.1
     - 76.9
     - 202.5
     - 199.6

Both cables give no bit error, and every figure holds its limit on both. The eye rows still run on the
bridged-T: a ladder eye run took 973 to 1018 s against 122 to 130 s, two runs at a time.

The same ladder cut to 1, 3 and 8 m (benches/cable_ladder_lengths.sp, from benches/ladder_fit.py)
serves the code table by cable length.


Layout
------

.. image:: eq_core_layout.png

layout/eq_core.tcl draws the equalizer core with the kit's device generators in Magic. Each input pair
is placed dummy-A-B-B-A-dummy with its source and drain bands crossed over on the stage's axis, its
tails in a matched row below, the loads interdigitated, and each degeneration array with its switches
mirrored about its pair's axis. Each transmission gate of ctle_hf is drawn as two mirrored halves,
each PMOS half in an nwell of its own tied to its side, so that supply ripple stays common mode: the
drawn core gives the schematic's supply gain within 0.01 dB at every corner. The sources reach every
degeneration element over 3 um metal4 trunks under metal5 through via arrays, and the tails return on
wide straps, which leaves 1.0 to 2.8 ohm of wiring a side beyond the rppd heads. The core measures
196.2 x 132.9 um (26,100 um2). signoff/eq_core.toml signs it off alone: DRC clean, LVS matched, and
the boost at code 7/7 on the extracted netlist at four corners (18.85 to 19.32 dB in the CI run of
bb82663).

Each stage takes its tail bias from a pin of its own, so that the bias servo of each stage, outside
the core, sets its tail current. The two bias lines are parted in the tap column between the stages and
reach the west and east edges below the input and output lines, so a line from outside meets no
signal net on its way in. midp and midn, the outputs of ctle_hf, are pins for a servo that senses
their common mode through high-value resistors. They leave the lines between the stages on equal
Metal5 stubs that cross the vdd rail to the north edge. In the channel nbias_hf and nbias_mf are the
gates of the two stages' servos, and midp and midn feed ctle_mf's servo its input common mode.
Positions are in um from the core's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Layer
     - Position
   * - inp, inn
     - Metal3
     - West edge, y 117.40 to 117.90 and 118.40 to 118.90
   * - outp, outn
     - Metal3
     - East edge, y 119.40 to 119.90 and 120.40 to 120.90
   * - midp, midn
     - Metal5
     - North edge, x 111.40 to 112.00 and 112.90 to 113.50
   * - nbias_hf
     - Metal3
     - West edge, y 103.58 to 104.18
   * - nbias_mf
     - Metal3
     - East edge, y 103.58 to 104.18
   * - hf0, hf1, hf2
     - Metal3
     - South edge, x 32.15 to 32.65, 36.15 to 36.65 and 40.15 to 40.65
   * - mf0, mf1, mf2
     - Metal3
     - South edge, x 128.35 to 128.85, 132.35 to 132.85 and 136.35 to 136.85
   * - vdd
     - Metal3, Metal4
     - Rail across both stages, y 129.325 to 131.825, labelled between the stages
   * - vss
     - Metal3
     - Strap under the tails across both stages, y 95.80 to 100.55, labelled between the stages

``make rc-extraction`` runs the channel with the core extracted with wire resistance as well as
capacitance (runs/rc_extraction_2026-12-22.csv, a clean clone of b5bd543 before the bias re-plan, not run
since, source_vpp 0.2 V): at tt
the jitter goes from 60.8 to 64.2 ps and the eye from 382.9 to 375.4 mV, at ss_hot_bcs from 72.2 to
75.2 ps and from 177.7 to 171.9 mV, and the boost at 7/7 loses 0.30 and 0.27 dB, with no bit error.
The sources meet 1.0 to 2.8 ohm of wiring a side beyond the rppd heads, and the tails rise by 0.8 to
1.4 mV on their returns (design notes, layout of the equalizer core).

Changes from the published design
---------------------------------

The channel follows the uplink channel of the GBCR2 receiver (Characterization and quality control
test of a gigabit cable receiver ASIC (GBCR2) for the ATLAS Inner Tracker Detector upgrade, section
2). Four things changed on SG13G2.

* No peaking inductors. The bandwidth of each stage comes from its resistive load and its current
  alone, so the limiting chain is three stages of 0.9 to 1.4 mA and the driver has a pre-driver. The channel
  holds no spiral, which keeps it small and keeps neighbouring channels from coupling through one.
* No retiming phase shifter. The published channel can retime the data with a DLL phase shifter, at
  18.4 mW for the shifter and 1.2 mW a channel. This channel is the non-retiming mode only, and the
  specification's 200 ps is met without retiming.
* 1.2 V sg13_lv MOS only. The kit's 1.2 V MOS are slower than the devices of the published design, and
  its SiGe HBTs and thick-oxide MOS are not used, so every tail, pair and switch must keep its headroom
  at 1.08 V on 0.13 um devices. The published equalizer has three high-frequency CTLE stages, a
  mid-frequency one and a low-frequency one. Here two stages cover the whole cable response, a high
  shelf and a low shelf, with 18.3 to 19.3 dB at 640 MHz at code 7/7 in the CI run (extracted core),
  and the limiting chain has three stages where the published one has two, because at 1.08 V and 105
  C with low-value passives the 1.2 V devices give too little gain per stage.
* Every tail is held by a servo of its own against a replica of its stage, because this kit's NMOS
  change their current by several percent per 0.1 V of Vds even at long channel lengths.


Files
-----

Each block is one SPICE subcircuit under circuits/. The benches are plain ngspice decks under
benches/, the configurations for sign-off are under signoff/, and the runs recorded outside CI are
under runs/. ``make datasheet`` redraws the plots of this document from runs that it makes and names
in each plot's footer. Only the last line of ``signoff run``, SIGNOFF PASS, signs a configuration off.
