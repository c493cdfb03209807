acablereceiver datasheet
========================

acablereceiver is one uplink channel of a gigabit cable receiver on IHP SG13G2. It takes 1.28 Gb/s NRZ
data after 6 m of AWG34 twinax, whose loss is 25 dB at 1 GHz, restores it, and drives the CML receiver
of a serializer. The channel is made of 1.2 V sg13_lv MOS, the kit's rppd and rhigh resistors and its
cap_cmim capacitors. It draws 17.4 mW from 1.2 V at tt.

.. code-block:: text

    cable    +------+   +---------+   +---------+   +-----+   +-----+   +------------+   100 ohm
    -------->| term |-->| ctle_hf |-->| ctle_mf |-->| la1 |-->| la2 |-->| cml_driver |---+--> 200 fF/side
             +------+   +---------+   +---------+   +-----+   +-----+   +------------+   |
                         hf<2:0>       mf<2:0>        ^ offset_inject                      |
                        (eq_core, drawn)              |                                    |
                                                      +---- offset_filter (RC + op-amp) <--+
    ibias --> bias --> nbias to every tail

The input is terminated on chip in 100 ohm differential. Two CTLE stages with switched source
degeneration (ctle_hf and ctle_mf, drawn together as eq_core) undo the cable's loss, two resistively
loaded limiting stages (la1 and la2) restore the swing, and a CML driver with a pre-driver drives the
output through 50 ohm a side. An active RC integrator senses the output and steers a current pair on
la1's output, which cancels the DC offset of the chain with a low cut-off below 200 kHz.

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
     - Cable input, DC-coupled, 100 ohm differential termination with a decoupled centre tap
   * - outp, outn
     - output
     - CML output, 50 ohm back-termination a side, about 350 mVpp differential into 100 ohm
   * - hf0, hf1, hf2
     - static input
     - High-frequency degeneration code, hf2 the MSB, 0 weakest and 7 strongest
   * - mf0, mf1, mf2
     - static input
     - Mid-frequency degeneration code, mf2 the MSB, 0 weakest and 7 strongest
   * - ibias
     - input
     - 100 uA reference current from a source tied to vdd
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

You drive the code pins from logic at vdd or vss. They only set switch gates, so they take no static
current.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Data
     - 1.28 Gb/s NRZ, DC-balanced (PRBS7 in every row)
   * - Source
     - 100 ohm differential, 0.9 V common mode, 60 ps 10-90 % edges, 0.2 V or 0.4 V open-circuit swing
   * - Cable
     - 6 m AWG34 twinax, 25 dB loss at 1 GHz
   * - Load
     - 100 ohm differential and 200 fF a side
   * - Bias
     - 100 uA into ibias

Every figure below was taken under these conditions. Both readings of a 200 mVpp source are judged:
0.2 V open-circuit, which gives 100 mVpp into the matched cable, and 0.4 V, which also shows that the
CTLE is not overloaded.

Choosing the codes
------------------

Each CTLE stage degenerates its pair with Rs in parallel with three binary branches. A branch is on
when its code bit is 0, so a higher code raises the resistance and the boost. At tt the codes give
the resistances below (each branch includes its switch).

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
   * - hf (ohm)
     - 67
     - 77
     - 91
     - 111
     - 143
     - 200
     - 333
     - 1000
   * - mf (ohm)
     - 708
     - 773
     - 850
     - 944
     - 1063
     - 1214
     - 1417
     - 1700

.. image:: ctle_response.png

The equalizer's response over its codes at tt (ctle_ac, extracted core) is shown above. At code 7/7
the boost at 640 MHz is 23.6 dB, which over-equalizes this cable, so the channel runs at lower codes.
You choose the pair from the jitter map: the least jitter with no bit error and an eye of at least
150 mV. The chosen pair should lie at least one code inside both ranges, so that a shorter cable, a
different transmitter or wiring loads can be followed by moving one code.

``make jitter-map`` runs the eye bench on transistors with the extracted core for every hf and mf pair
at tt, ss_cold, ss_hot and ff_cold, at source_vpp 0.2 V, and writes runs/jitter_map_DATE.csv and one heat
map a corner. The map of this release (runs/jitter_map_2026-12-22.csv) took 4877 s with six runs at a
time on an 8-core machine that other jobs shared. All 256 pairs ran with no bit error, and 67 of them
give more than 200 ps. The least jitter at every corner is at the pair that the eye benches use.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 8 12 24

   * - Corner
     - Process, vdd, temperature, passives
     - hf
     - mf
     - Jitter (ps)
     - Neighbours, hf-1 / hf+1 / mf-1 / mf+1 (ps)
   * - tt
     - tt, 1.20 V, 27 C, typ
     - 4
     - 4
     - 87.6
     - 94.9 / 89.8 / 112.9 / 105.9
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs
     - 4
     - 3
     - 97.0
     - 107.3 / 105.9 / 120.2 / 114.1
   * - ss_hot
     - ss, 1.08 V, 105 C, wcs
     - 5
     - 3
     - 86.5
     - 106.3 / 136.9 / 96.7 / 108.9
   * - ff_cold
     - ff, 1.32 V, -40 C, bcs
     - 3
     - 5
     - 83.5
     - 84.5 / 83.6 / 114.6 / 109.1
   * - ss_hot_bcs
     - ss, 1.08 V, 105 C, bcs
     - 5
     - 5
     - 79.6
     - 90.5 / 91.7 / 84.6 / 106.5
   * - ff_hot_wcs
     - ff, 1.08 V, 105 C, wcs
     - 5
     - 3
     - 89.3
     - 103.4 / 138.0 / 95.4 / 113.7

The first four rows come from the jitter map. ss_hot_bcs and ff_hot_wcs are corners of the project's
own, the two crossings of transistors against passives, and their codes and neighbours come from the
3 x 3 neighbourhood run (runs/code_neighbourhood_2026-12-22.csv) on the same circuit. Every figure in
the table is from transistors with the extracted core, at source_vpp 0.2 V.

.. image:: jitter_map_tt.png
.. image:: jitter_map_ss_cold.png
.. image:: jitter_map_ss_hot.png
.. image:: jitter_map_ff_cold.png

Results
-------

Every row runs on transistors with the equalizer core extracted from its layout (capacitance only) and
the other blocks as schematics with junction areas and estimated wire loads. The model rows come from
the real-number model, fitted at tt by the model bench. The figures come from the ``signoff run signoff/channel.toml`` that .ci/run made on a clean clone of commit 1dc3448 on 2026-12-22 (SIGNOFF PASS). Where a row runs
at both source swings or at several codes, the worse figure is shown.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Row (source: extracted core)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_bcs
     - ff_hot_wcs
   * - Bit errors over 254 PRBS7 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Peak-to-peak jitter, PRBS7 (ps)
     - at most 200
     - 87.6
     - 97.0
     - 90.8
     - 88.2
     - 82.6
     - 94.9
   * - Random jitter, RMS, estimate from .noise (ps)
     - none
     - 5.2
     - 5.5
     - 5.5
     - 4.8
     - 6.1
     - 5.4
   * - Inner eye height at the slicing phase (mV)
     - at least 150
     - 330.4
     - 343.9
     - 311.0
     - 341.5
     - 179.7
     - 350.1
   * - CTLE boost at 640 MHz, codes 7/7 (dB)
     - at least 16
     - 23.59
     - 24.40
     - 23.25
     - 23.00
     - 21.66
     - 23.77
   * - Offset-loop phase margin, codes 0 and 7 (deg)
     - at least 60
     - 89.5
     - 89.4
     - 89.7
     - 89.3
     - 89.8
     - 89.6
   * - Offset-loop low cut-off, codes 0 and 7 (kHz)
     - at most 200
     - 63.1
     - 81.0
     - 36.2
     - 115.5
     - 41.7
     - 42.8
   * - Op-amp phase margin in its filter (deg)
     - at least 60
     - 83.9
     - 93.3
     - 82.6
     - 84.8
     - 74.9
     - 85.5

The random jitter is an estimate. ngspice's devices are silent in transient, so the bench divides the
RMS output noise from .noise (at the no-signal point, integrated to 10 GHz) by the mean crossing slope
of the eye. Read it beside the deterministic jitter above: at 5 to 6 ps RMS it adds little to the
peak-to-peak figure at the bit error rates of a link.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Row at tt
     - Limit
     - Figure
     - Source
   * - Output offset, mean and 3 sigma of 30 mismatch samples, codes 0/0
     - within 20 mV
     - -2.69 to 2.76 mV
     - extracted core
   * - Power from vdd and the bias reference, PRBS7
     - at most 20 mW
     - 17.43 mW
     - extracted core
   * - Jitter with a 2 mV op-amp offset, filter settled with data
     - at most 200 ps
     - 102.0 ps
     - extracted core
   * - Jitter over 10 mismatch samples, filter settled with data
     - at most 200 ps
     - 87.2 to 102.3 ps
     - extracted core
   * - Eye height over the same 10 samples
     - at least 150 mV
     - 320.9 to 347.3 mV
     - extracted core
   * - Model jitter against the transistors', PRBS7
     - within 20 ps
     - 3.9 ps
     - model and extracted core
   * - Model jitter, PRBS7 (row of the project's own)
     - at most 200 ps
     - 91.5 ps
     - model
   * - Model jitter over a whole PRBS15 period (stretch)
     - at most 130 ps
     - 223.1 ps, unmet
     - model

The specification judges the output offset on the schematic. The offset bench runs with the
extracted core, as every bench of the channel does, and the extracted devices take the kit's
mismatch like the schematic's.

.. image:: offset_histogram.png

.. image:: eye_tt.png
.. image:: eye_worst.png

The eyes above are at tt and at ss_hot_bcs, the corner of least eye height. ss_cold has the most
jitter (doc/eye_ss_cold.png).

Crossings
~~~~~~~~~

Each block's shortest bench also ran once at six crossings of the specification's ranges (``make
crossings``, runs/crossings_2026-12-22.csv, on commit 2c7b479 with the extracted core). Every row holds
there. The crossings take the codes of the nearest corner.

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
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Jitter (ps)
     - 97.0
     - 91.6
     - 82.6
     - 153.0
     - 94.9
     - 108.8
   * - Eye height (mV)
     - 343.9
     - 194.0
     - 179.7
     - 282.5
     - 350.1
     - 416.5
   * - CTLE boost, 7/7 (dB)
     - 24.40
     - 21.91
     - 21.66
     - 22.48
     - 23.77
     - 25.32
   * - Output offset, 3 sigma (mV)
     - -2.9 to 1.7
     - -3.5 to 6.0
     - -3.2 to 3.2
     - -2.9 to 1.7
     - -3.0 to 4.4
     - -2.8 to 3.2
   * - Loop phase margin (deg)
     - 89.4
     - 89.8
     - 89.8
     - 89.4
     - 89.6
     - 89.2
   * - Loop low cut-off (kHz)
     - 81.0
     - 46.7
     - 41.7
     - 89.5
     - 42.8
     - 107.7
   * - Op-amp phase margin (deg)
     - 93.3
     - 77.4
     - 74.9
     - 81.9
     - 85.5
     - 97.6

Channel model
-------------

model/channel.sv is a real-number SystemVerilog model sampled 64 times a unit interval. The source,
cable and termination are an FIR of their pulse response, each CTLE stage is a zero and two poles,
each limiting stage and the driver a tanh with its gain and clip level followed by a pole, and the
offset loop an integrator that starts at its no-signal state. la1's output also carries a shelf, a
zero over a pole near 100 MHz, because the inject pair's gates follow that output through their
gate-drain capacitance. model/README.md gives the equations and the runner.

The model bench (``signoff sim signoff/channel.toml model --corner tt``) fits every parameter at the
corner from its own runs of the channel with the extracted core: a pulse response of 96 unit intervals
from the eye bench's source, cable and termination, each stage's AC response, a slow ramp for the
limiters' clip levels, and the closed loop's low cut-off. It then runs the model over PRBS7 and a
whole PRBS15 period in Verilator, runs the transistor eye deck itself, and measures both with
benches/eye.py. At tt the model gives 91.5 ps and 307.8 mV against 87.6 ps and 330.4 mV on transistors
(the model bench of the same CI run, and of ``make datasheet`` on 02b161a for the plot below). The
planted fault tests/faults/la_stage_pair_length.patch, which draws the limiting pairs at 1.3 um,
moves the model's jitter to 748.6 ps, and the row model_jitter catches it.

.. image:: model_eye.png

Over a whole PRBS15 period the model gives 223.1 ps at tt, against the specification's stretch of
130 ps. The transistors give 212.9 ps on a 600-bit piece of PRBS15 with its longest runs
(runs/eye_robustness_2026-12-22.csv), so the extra jitter is the channel's, after runs of 14 and 15
bits, not the model's. The codes are chosen for PRBS7, which the binding rows judge.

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

On the eye the two cables differ by at most 3.1 ps of jitter and 1.0 mV of eye height at tt, ss_cold
and ss_hot_bcs (``make cable-compare``, runs/cable_comparison_2026-12-22.csv), within the 10 ps and
10 mV that allow the eye rows to stay on the faster bridged-T. A ladder eye run takes about 350 s
against 93 s.

Layout
------

.. image:: eq_core_layout.png

layout/eq_core.tcl draws the equalizer core with the kit's device generators in Magic. Each input pair
is placed dummy-A-B-B-A-dummy with its tails in a matched row below, the loads are interdigitated, and
each degeneration array with its switches is mirrored about its pair's axis. The core measures 139.4 x
124.8 um (17,423 um2) and holds 548 fF of extracted wiring. signoff/eq_core.toml signs it off alone:
DRC clean, LVS matched, and the boost at code 7/7 on the extracted netlist at four corners.

Changes from the published design
---------------------------------

The channel follows the uplink channel of the GBCR2 receiver (Characterization and quality control
test of a gigabit cable receiver ASIC (GBCR2) for the ATLAS Inner Tracker Detector upgrade, section
2), which is built in a 65 nm CMOS process. Three things changed on SG13G2.

* No peaking inductors. The bandwidth of each stage comes from its resistive load and its current
  alone, so the limiting stages run at 1.0 and 1.5 mA and the driver has a pre-driver. The channel
  holds no spiral, which keeps it small and keeps neighbouring channels from coupling through one.
* No retiming phase shifter. The published channel can retime the data with a DLL phase shifter, at
  18.4 mW for the shifter and 1.2 mW a channel. This channel is the non-retiming mode only, and the
  specification's 200 ps is met without retiming.
* 1.2 V sg13_lv MOS only. The kit's 1.2 V MOS are slower than the 65 nm devices of the published
  design, and its SiGe HBTs and thick-oxide MOS are not used, so every tail, pair and switch must keep
  its headroom at 1.08 V on 0.13 um devices. The published equalizer has three high-frequency CTLE
  stages, a mid-frequency one and a low-frequency one. Here two stages with wider code ranges reach
  23.6 dB at 640 MHz, and the limiting chain is two stages as in the published one.

Files
-----

Each block is one SPICE subcircuit under circuits/. The benches are plain ngspice decks under
benches/, the configurations for sign-off are under signoff/, and the runs recorded outside CI are
under runs/. ``make datasheet`` redraws the plots of this document from runs that it makes and names
in each plot's footer. Only the last line of ``signoff run``, SIGNOFF PASS, signs a configuration off.
