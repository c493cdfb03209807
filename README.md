# acablereceiver

acablereceiver is one uplink channel of a gigabit cable receiver on IHP SG13G2. It restores 1.28 Gb/s
NRZ data that arrives through 6 m of AWG34 twinax with 25 dB of loss at 1 GHz, and drives the
serializer's CML receiver (100 ohm differential, 200 fF per side). A two-stage CTLE with switched
source degeneration equalizes the whole cable response: ctle_hf is the high shelf, from a zero near 70
to 200 MHz, and ctle_mf a low shelf from a zero near 20 to 30 MHz, which takes out the cable's
skin-effect tail that long runs of one bit expose. Two resistively loaded limiting stages restore the
swing, an active RC offset loop cancels the DC offset, and a CML driver with a pre-driver and 50 ohm
back-termination drives the output. The input takes a common mode from 0.7 to 1.05 V at every corner,
and to 1.1 V at all but one, and supply ripple stays common mode to the output. The equalizer core is
drawn in Magic and every row runs with its extracted netlist. The channel follows the uplink channel of
the GBCR2 paper (Characterization and quality control test of a gigabit cable receiver ASIC (GBCR2) for
the ATLAS Inner Tracker Detector upgrade, section 2), without peaking inductors or a retiming phase
shifter, and with 1.2 V sg13_lv MOS only.

```
 cable    +------+   +---------+   +---------+   +-----+   +-----+   +-----------+   100 ohm
 -------->| term |-->| ctle_hf |-->| ctle_mf |-->| la1 |-->| la2 |-->| cml_driver|---+--> 200 fF/side
          +------+   +---------+   +---------+   +-----+   +-----+   +-----------+   |
                      hf<2:0>       mf<2:0>        ^ offset_inject                    |
                     (eq_core, drawn)              |                                  |
                                                   +---- offset_filter (RC + opamp) <-+
 ibias --> bias --> nbias to every tail
```

## Results

Every row runs with the equalizer core extracted from its layout (capacitance only) and the other
blocks as schematics with junction areas and estimated wire loads. The figures come from the
`signoff run signoff/channel.toml` that .ci/run made on a clean clone of commit b5bd543 on
2026-12-22, which gave SIGNOFF PASS (41 of 41 rows, 3 of 3 planted faults caught). Where a row runs
at both source swings (source_vpp 0.2 V and 0.4 V), two common modes or several codes, the worse
figure is shown. The eyes run at the codes of each corner (Equalizer codes below).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | ff_hot_wcs | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Bit errors over 254 PRBS7 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Peak-to-peak jitter, PRBS7 after the cable (ps) | at most 200 | 60.8 | 62.8 | 88.7 | 88.7 | 72.2 | 91.6 | 69.9 |
| Inner eye height at the slicing phase (mV) | at least 150 | 382.9 | 419.9 | 318.7 | 405.8 | 177.7 | 354.4 | 213.0 |
| Random jitter, RMS, estimate from .noise (ps) | none | 6.6 | 6.9 | 6.7 | 6.4 | 7.3 | 7.1 | 7.2 |
| CTLE boost at 640 MHz, codes 7/7 (dB) | at least 16 | 19.03 | 19.26 | 18.83 | 18.69 | 18.13 | 18.75 | 18.59 |
| ctle_mf low shelf, gain at 100 MHz over 1 MHz, codes 7/7 (dB) | at least 4 | 5.75 | 5.91 | 5.53 | 5.65 | 5.19 | 5.70 | 5.36 |
| Offset-loop phase margin (deg) | at least 60 | 88.5 | 88.3 | 88.9 | 88.1 | 89.1 | 88.7 | 88.9 |
| Offset-loop low cut-off (kHz) | at most 200 | 78.5 | 99.5 | 45.1 | 142.4 | 51.7 | 53.7 | 62.7 |
| Op-amp phase margin in its filter (deg) | at least 60 | 81.1 | 90.6 | 80.1 | 82.1 | 74.6 | 83.4 | 77.1 |
| Worst gain from vdd to the output, 10 kHz to 1 GHz (dB) | at most -20 | -27.4 | -25.1 | -30.1 | -25.1 | -33.2 | -28.0 | -30.0 |

The rows of the project's own on long runs, the input common mode and supply ripple run where they
judge most: the PRBS15 piece at typical and at the corners of worst jitter, least eye and most
boost, the common mode where the first stage has least headroom (ss_cold) and least gain
(ss_hot_bcs), and the ripple at typical and at the corner of least eye. Each runs at source_vpp
0.2 V, the ripple rows at both swings.

| Row (project's own) | Limit | tt | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| PRBS15 piece of 600 bits with its runs of 15 and 14: bit errors | 0 | 0 | 0 | 0 | 0 |
| PRBS15 piece: jitter (ps) | at most 200 | 82.4 | 85.9 | 104.1 | 91.1 |
| PRBS15 piece: eye height (mV) | at least 150 | 376.8 | 415.9 | 401.2 | 172.6 |
| Input common mode 0.7 V: jitter (ps) / eye height (mV), no bit error | 200 / 150 | | 58.1 / 422.7 | | 69.7 / 187.8 |
| Input common mode 1.1 V: jitter (ps) / eye height (mV), no bit error | 200 / 150 | | 68.8 / 416.9 | | 76.1 / 167.8 |
| 20 mVpp of 10 MHz on vdd: jitter (ps) / eye height (mV) | 200 / 150 | 60.3 / 383.9 | | | 71.5 / 178.9 |

At the other corners the same common-mode eyes ran outside CI (runs/cm_corners_2026-12-22.csv): 0.7
and 1.1 V hold at tt, ss_hot, ff_cold and ff_hot, but at ff_hot_wcs 1.1 V gives 264.5 ps and 101.8 mV,
over both limits, because ctle_hf's input pair falls into triode there; 1.05 V gives 123.3 ps and
248.2 mV. signoff/pending lists it (design notes, top of the common-mode range at the fast corner).

| Row at tt | Limit | Figure |
|---|---|---|
| Output offset, mean and 3 sigma of 30 samples, codes 0/0 | within 20 mV | -2.86 to 1.77 mV |
| Power from vdd and the bias reference | at most 20 mW | 19.44 mW |
| Jitter with a 2 mV op-amp offset, filter settled with data | at most 200 ps | 74.0 ps |
| Jitter over 10 mismatch samples, filter settled with data | at most 200 ps | 59.8 to 66.7 ps |
| Eye height over the same 10 samples | at least 150 mV | 375.2 to 401.4 mV |
| Model jitter against transistors, PRBS7 | within 20 ps | 15.1 ps (75.9 against 60.8 ps) |
| Model jitter against transistors, PRBS15 piece (project's own) | within 20 ps | 10.2 ps (92.6 against 82.4 ps) |
| Model jitter, PRBS7 (project's own) | at most 200 ps | 75.9 ps |
| Model jitter over a whole PRBS15 period (stretch, gates nothing) | at most 130 ps | 102.2 ps, met |

signoff/eq_core.toml signs the drawn core off alone (SIGNOFF PASS in the same CI run): DRC finds
nothing, LVS matches, and the boost at codes 7/7 is 18.69 to 19.26 dB over tt, ss_cold, ss_hot and
ff_cold. The planted faults were caught: the small shelf capacitor of ctle_mf by ctle_shelf
(0.51 dB at ff_cold), the inject reference's filter on vss by supply_gain (+26.4 dB at ss_cold), the
1.3 um limiting pairs by model_jitter (457.1 ps), and the short across a source trunk of the drawn
core by LVS.

The same CI run took 21 min 34 s of wall time on an 8-core machine and 98.6 CPU-min (5875.9 s user and
39.0 s system, from `/usr/bin/time -v bash .ci/run` with an empty HOME); the channel's configuration
took 1234 s, of which 218 s were the three planted faults, and the core's 13 s. A sweep of three
ngspice runs shared the machine through the whole run. A second clean-clone run, of commit c0c0cf3 (the
model fit simplified, figures the same: model gaps 15.1 and 10.2 ps), with the machine otherwise idle,
gave SIGNOFF PASS on both configurations in 15 min 12 s and 91.0 CPU-min (5420.1 s user and 36.5 s
system).

The jitter rows are deterministic jitter over every crossing of the compared record. The random
jitter is an estimate, the RMS output noise from .noise at the no-signal point divided by the mean
crossing slope, because ngspice's devices are silent in transient. The eye height is read at the
slicing phase, midway between the mean crossings.

Each block's shortest bench also ran at six crossings of the specification's ranges (`make
crossings`, runs/crossings_2026-12-22.csv, a clean clone of b5bd543): every row holds there, with at
worst 145.5 ps of jitter (ff, wcs passives, 1.32 V, -40 C, at the codes of ff_cold) and 177.7 mV of
eye height (ss, bcs passives, 1.08 V, 105 C).

The margins aimed at beyond the limits, at most 130 ps of PRBS7 and PRBS15 jitter and at least
200 mV of eye at every corner and crossing, hold for the jitter at every corner (at most 91.6 ps on
PRBS7 and 104.1 ps on the piece). They do not hold for the eye at ss_hot_bcs, where slow transistors
with low-value passives at 1.08 V and 105 C give 167.8 to 187.8 mV over its eye rows at source_vpp
0.2 V, nor for the eye at the hot crossing of fast transistors with low-value passives (178.0 mV) and
the jitter at the cold crossing named above. signoff/pending lists them.

The bench cable is held to the full-length line at 10 MHz to 1 GHz by rows of the project's own, with
25.02 dB of loss at 1 GHz (limit 24.5 to 25.5 dB). The specification's RLGC ladder of the full 6 m
(benches/cable_ladder.sp, 334 sections a side) has rows of its own too, with 25.04 dB at 1 GHz. On the
eye it stayed within 3.1 ps and 1.0 mV of the bridged-T at tt, ss_cold and ss_hot_bcs on the earlier
equalizer (`make cable-compare`, runs/cable_comparison_2026-12-22.csv), so the eye rows run on the
faster bridged-T.

The model bench fits the real-number model at tt from its own runs of the channel, then runs the
model and the transistor eye decks over PRBS7 and the PRBS15 piece and measures both with
benches/eye.py. doc/datasheet.rst is the user guide, with the codes per corner and per cable length,
every figure and the plots.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Cable input, DC-coupled, 100 ohm differential termination on chip, common mode 0.7 to 1.05 V (to 1.1 V at every corner but ff_hot_wcs) |
| outp, outn | output | CML output, 50 ohm back-termination per side, about 440 mVpp differential into 100 ohm |
| hf0, hf1, hf2 | static input | High-shelf code of ctle_hf, hf2 the MSB, 0 weakest, 7 strongest |
| mf0, mf1, mf2 | static input | Low-shelf code of ctle_mf, mf2 the MSB, 0 weakest, 7 strongest |
| ibias | input | 100 uA reference current from a source tied to vdd |
| vdd, vss | supply | 1.08 V to 1.32 V, -40 C to 105 C |

## Equalizer codes

ctle_hf is the high shelf: Rs in parallel with three binary branches, each an rppd with a transmission
gate at its middle, on when its code bit is 0. ctle_mf is the low shelf: a series 125 ohm and 8 pF
branch across its sources beside Rs, an rppd string whose bit segments are shorted when their bit is
0. In both a higher code raises the resistance, lowers the zero and deepens the shelf. The drawn
values, with the switches' on-resistance left out, are below.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| hf degeneration (ohm) | 839 | 925 | 1031 | 1164 | 1333 | 1565 | 1895 | 2400 |
| mf Rs (ohm) | 300 | 371 | 442 | 513 | 584 | 655 | 726 | 797 |

The eye benches run at the codes below. `make code-corners` fits the channel model at each corner
from the channel's own AC responses at every code, plays all 64 pairs over PRBS7 and a whole PRBS15
period on the bridged-T cable, and takes the pair of least jitter, the worse of the two patterns. It
then runs transistor eyes at the pair and its eight neighbours over PRBS7, and at the pair over the
PRBS15 piece (runs/code_corners_2026-12-22.csv, 4751 s with three runs at a time, on commit 1e1210d
with the model fit of dcc530c, and on the core as drawn before its wiring was mirrored). This model
map with its transistor checks replaces the 64-pair transistor jitter map of the earlier equalizer.
No pair run on transistors had a bit error, and every neighbour stays at or below 162.9 ps.

| Corner | Process, vdd, temperature, passives | hf | mf | Model PRBS7 / PRBS15 (ps) | Transistors PRBS7 (ps / mV) | Transistors PRBS15 piece (ps / mV) | Neighbours, worst (ps / mV) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C, typ | 4 | 3 | 72.7 / 101.1 | 58.4 / 384.1 | 80.3 / 377.5 | 99.5 / 358.1 |
| ss_cold | ss, 1.08 V, -40 C, wcs | 4 | 3 | 70.8 / 86.4 | 59.6 / 420.5 | 82.6 / 416.7 | 115.1 / 411.5 |
| ss_hot | ss, 1.08 V, 105 C, wcs | 4 | 2 | 78.7 / 100.5 | 84.7 / 321.6 | 109.8 / 312.6 | 132.8 / 287.4 |
| ff_cold | ff, 1.32 V, -40 C, bcs | 6 | 2 | 72.9 / 106.5 | 81.7 / 406.9 | 97.9 / 402.1 | 162.9 / 392.1 |
| ss_hot_bcs | ss, 1.08 V, 105 C, bcs | 4 | 4 | 70.8 / 101.9 | 69.9 / 178.9 | 88.9 / 172.9 | 111.3 / 164.5 |
| ff_hot_wcs | ff, 1.08 V, 105 C, wcs | 3 | 3 | 99.8 / 121.9 | 85.3 / 357.6 | 106.5 / 337.7 | 138.3 / 317.9 |
| ff_hot | ff, 1.32 V, 105 C, bcs | 4 | 4 | 68.8 / 103.0 | 67.9 / 214.2 | 79.0 / 208.4 | 109.8 / 197.1 |

On PRBS7 alone the transistors would take one code less of hf or mf at every corner (4/2 at tt,
55.7 ps), but there the model's PRBS15 jitter is 97 to 149 ps against 86 to 122 ps at the chosen
pairs, because the long runs need the shelves. ss_hot_bcs, ff_hot_wcs and ff_hot are corners of the
project's own: the two crossings of transistors against passives, and the top of the supply when hot.

Codes by cable length, on the project's RLGC ladder cut to 1, 3, 6 and 8 m (`make code-table`, the same
choice at tt and ss_cold; runs/code_table_2026-12-22.csv, runs/code_table_8m_2026-12-22.csv and two
runs by hand at 8 m and ss_cold, on the core as drawn before its wiring was mirrored; doc/datasheet.rst
says how each was stopped):

| Length | Corner | hf | mf | Model PRBS7 / PRBS15 (ps) | Transistors PRBS7 (ps / mV) | Transistors PRBS15 piece (ps / mV) | Neighbours on transistors (ps / mV) |
|---|---|---|---|---|---|---|---|
| 1 m | tt | 0 | 0 | 55.1 / 67.7 | 60.4 / 434.2 | 71.3 / 431.5 | 3 run, worst 75.3 / 434.2 |
| 1 m | ss_cold | 0 | 0 | 55.9 / 68.7 | 53.1 / 427.9 | 62.1 / 424.4 | 3 run, worst 67.7 / 427.8 |
| 3 m | tt | 0 | 0 | 13.2 / 23.6 | 21.9 / 434.9 | 31.6 / 431.5 | 3 run, worst 55.0 / 435.0 |
| 3 m | ss_cold | 0 | 0 | 16.5 / 24.1 | 32.2 / 428.0 | 36.4 / 424.2 | 3 run, worst 62.6 / 427.9 |
| 6 m | tt | 4 | 3 | 83.0 / 103.7 | 68.8 / 381.7 | 86.7 / 374.6 | 8 run, worst 111.9 / 353.3 |
| 6 m | ss_cold | 4 | 3 | 80.9 / 94.0 | 71.9 / 419.7 | 90.6 / 416.4 | 8 run, worst 125.5 / 410.2 |
| 8 m | tt | 6 | 4 | 204.0 / 258.1 | 199.7 / 190.6 | not run | 7 run, worst 241.6 / 154.5 |
| 8 m | ss_cold | 6 | 4 | 202.3 / 249.0 | 215.2 / 325.9 (by hand) | 260.0 / 281.9 (by hand) | 0 run |

Even codes 0/0 give 8.5 dB of boost at 640 MHz, which over-equalizes 1 m, so 1 m keeps 53 to 60 ps.
8 m is beyond the channel's reach: 199.7 ps at tt and 215.2 ps at ss_cold on PRBS7 at 6/4, and 260.0 ps
on the PRBS15 piece at ss_cold.

## Blocks

Each block is one hand-written SPICE subcircuit under circuits/, and channel.sp is the top level.

| Block | Circuit | Tail current |
|---|---|---|
| term | Two 50 ohm rppd legs, centre tap decoupled by a cap_cmim | |
| ctle_hf | 240/0.13 um NMOS pair, 427 ohm rppd loads, Rs of 2.4 kohm across two 19 um cap_cmim halves, and three switched branches of 0.27, 0.53 and 1.06 times the conductance of Rs, each an rppd with a transmission gate at its middle (PMOS halves with their bodies on either side) | 2 x 0.6 mA |
| ctle_mf | 80/0.13 um NMOS pair, 510 ohm rppd loads, a shelf branch of 125 ohm a side in series with 8 pF of cap_cmim, and Rs as an rppd string of 300 + 71 ohm a code shorted by 100 um NMOS switches | 2 x 0.6 mA |
| eq_core | ctle_hf followed by ctle_mf, drawn by layout/eq_core.tcl | |
| la_stage | Resistively loaded NMOS pair, 400 ohm rppd loads, used as la1 and la2 | 1.0 and 1.5 mA |
| offset_inject | NMOS pair on la1's outputs, steered by the op-amp against vref, each gate behind its own rhigh filter on 11.3 pF to vdd | 0.5 mA |
| opamp | Two-stage Miller op-amp, NMOS input, follower-driven PMOS mirror | 0.1 mA |
| offset_filter | Balanced RC integrator of 1.2 Mohm rhigh and 17 pF cap_cmim (three units) around the op-amp, with its matching capacitors on vdd | |
| cml_driver | Pre-driver (60/0.2 um pair, 380 ohm loads) and output pair (200/0.2 um, 50 ohm rppd loads, local tail gate filter) | 1.4 mA and 7.5 mA nominal |
| bias | Reference diode whose drain is held at the tails' Vds, and vref for the inject pair at vdd less 0.22 to 0.30 V | 0.12 mA |

Each CTLE capacitor is split into halves with opposite plates, so that its bottom-plate parasitic
lands equally on both sides.

## Layout

layout/eq_core.tcl draws the equalizer core with the kit's device generators in Magic, and `make
layout` writes build/layout/eq_core.gds, whose rppd bodies get the EXTBlock layer that Magic leaves off
(layout/add_extblock.py). Each input pair is placed dummy-A-B-B-A-dummy with its source and drain bands
crossed over on the stage's axis, the tails sit in a matched row below their pair, the loads are
interdigitated, and each degeneration array with its switches is mirrored about the pair's axis; each
transmission gate of ctle_hf is drawn as two mirrored halves, each PMOS half in an nwell of its own
tied to its side. The sources reach every degeneration element over 3 um metal4 trunks under metal5,
through via arrays, and vss shields run between the stages. A ptap ring surrounds the core. Each
stage's tail bias line has a pin of its own (nbias_hf at the west edge, nbias_mf at the east), and
midp and midn are pins at the north edge, for bias servos outside the core (every pin's place is in
the datasheet, layout).
signoff/eq_core.toml signs the core off alone: DRC, LVS, and ctle_boost on the extracted netlist at
four corners. The block measures 196.2 x 132.9 um (26,100 um2).

`make rc-extraction` runs the channel with the core extracted with wire resistance as well as
capacitance (runs/rc_extraction_2026-12-22.csv, a clean clone of b5bd543, source_vpp 0.2 V): at tt
the jitter goes from 60.8 to 64.2 ps and the eye from 382.9 to 375.4 mV, at ss_hot_bcs from 72.2 to
75.2 ps and from 177.7 to 171.9 mV, and the boost at 7/7 loses 0.30 and 0.27 dB, with no bit error.
The sources meet 1.0 to 2.8 ohm of wiring a side beyond the rppd heads, and the tails rise by 0.8 to
1.4 mV on their returns (design notes, layout of the equalizer core).

![eq_core layout](doc/eq_core_layout.png)

## Using it

You need these tools of the machine, which no package registry serves:

- `signoff`, the project's sign-off command. It runs every bench at every corner and judges each figure
  against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that failed is listed in signoff/pending.
- ngspice 45, Magic and the IHP SG13G2 kit under PDK_ROOT.
- Verilator 5.046, which compiles the real-number model of the channel (model/README.md).
- Python 3 with numpy, pytest and the klayout module, which .ci/run installs.

| Command | What it does |
|---|---|
| `make layout` | Draws the equalizer core into build/layout/eq_core.gds |
| `make layout-png` | Redraws doc/eq_core_layout.png from the GDS |
| `make eye` | Runs the eye bench at tt at both source swings and prints its figures |
| `make prbs15` | Runs the eye bench on a 600-bit piece of PRBS15 at ss_cold and tt and writes runs/eye_robustness_DATE.csv |
| `make crossings` | Runs each block's shortest bench at six crossings of the specification's ranges and writes runs/crossings_DATE.csv, failures too |
| `make cable-compare` | Runs the eye bench on the bridged-T cable and on the RLGC ladder at tt, ss_cold and ss_hot_bcs and writes runs/cable_comparison_DATE.csv, outside CI |
| `make rc-extraction` | Runs the eye and the CTLE boost at tt and ss_hot_bcs with the core extracted with capacitance only and with wire resistance too, and writes runs/rc_extraction_DATE.csv, outside CI |
| `make code-corners` | Chooses the codes at every corner of the channel's configuration on the bridged-T cable: the model over all 64 pairs, then transistor eyes at the chosen pair and its eight neighbours and the PRBS15 piece at the pair; writes runs/code_corners_DATE.csv, the model's map and a run record, outside CI (4751 s with three runs at a time) |
| `make code-table` | The same at 1, 3, 6 and 8 m of the RLGC ladder at tt and ss_cold, for the code table by cable length; writes runs/code_table_DATE.csv, outside CI |
| `make jitter-map` | Runs the eye bench at every hf and mf pair at tt, ss_cold, ss_hot and ff_cold on transistors, outside CI; it was last run on the earlier equalizer (runs/jitter_map_2026-12-22.csv) |
| `make datasheet` | Redraws the plots of doc/datasheet.rst from runs it makes, outside CI; needs matplotlib |
| `make test` | Runs the tests of the eye measurement, the patterns, the loop-opening and ground-probe generators, the block-current spread, the model, the ladder cable, the code table and the cable comparison, draws the layout, then `signoff run` on every configuration, timed, then prints signoff/pending |
| `bash .ci/run` | Installs what the checks use and runs `make test` |
| `signoff sim signoff/channel.toml BENCH --corner tt` | Runs one bench at one corner |
| `python3 model/run_model.py --params P --pulse F --pattern prbs7 --build DIR --out WAVE` | Compiles the real-number model and plays a pattern through it (model/README.md) |
| `python3 sweeps/eq_budget.py --inputs LABEL:CORNER:FOLDER ... --build DIR --out CSV --run WORDS` | The model's jitter budget by contributor, from model bench folders |

The benches are plain ngspice decks under benches/. The eye decks write the differential output with
wrdata, and benches/eye.py measures bit errors, peak-to-peak jitter, eye height and the random-jitter
estimate from it. The eye height is taken at the slicing phase, midway between the mean crossings,
where the serializer samples, and the best phase across the unit interval is printed beside it as
eye_height_best_mv. eye.py fails a run whose record stops before the transient's stop time or whose
pattern lag leaves the range given to it (`--stop`, `--lag` in the benches' post commands). The eye
decks step at most 20 ps, which gives the figures of a 5 ps step within 0.4 ps and 0.6 mV
(runs/eye_step_2026-12-22.csv). benches/cable.sp is generated by benches/cable_fit.py,
benches/cable_ladder.sp (the bench cable as an RLGC ladder of the full length, run by
benches/eye_ladder.sp) and benches/cable_ladder_lengths.sp (the same ladder at 1, 3 and 8 m) by
benches/ladder_fit.py, and benches/prbs7.inc and benches/prbs15_piece.inc by benches/prbs.py. The code
pins are driven through 1 kohm, as a logic output would drive them (benches/code_pins.sp). The source
sits at a common mode of 0.9 V (source_cm), and the eye_ripple deck adds a sine to vdd.

benches/block_current.sp runs the channel idle with each block's vss return through a 0 V source of
its own, named after the instance (build/benches/channel_currents.sp, written by
benches/ground_probe.py from circuits/channel.sp and the cells under circuits/). It prints each
block's current, the supply current and the power at the corner's supply, at 1.08 V and at 1.32 V,
with the bias reference counted at vdd. benches/block_current.py then takes the largest deviation of
a tail from its design value, with its sign, over the three supplies. The spread covers eq (ctle_hf
and ctle_mf), la1, inj, la2, drv (pre-driver and output stage) and filt (the op-amp), whose design
values stand at the top of the deck. The script fails when the probes leave more than 0.05 mA of the
supply current unaccounted, as they would if a block were left out of the deck's list.

## Open items

signoff/pending lists what is not met or not built yet. Every row of the specification is met. Three
rows of the project's own came after the CI run above, and were run alone on the circuits of commit
0a6d6d1, which are those of that run (`signoff run signoff/channel.toml --only spec --items ROW`).
Power over the 10 mismatch samples of the eye rows at tt is 18.96 to 19.80 mW (limit 20 mW), from the
same runs as their jitter and eye height. Two of them fail and are listed. block_current_spread finds
every tail off its design value by more than 5 % at every corner, because each follows its own Vds and
the supply: at tt the blocks run from +2.4 % (la1 at 1.08 V) to +19.5 % (filt at 1.32 V), and the worst
is +30.0 % (filt at 1.32 V, ff_hot_wcs), where the channel draws 23.30 mW at 1.32 V.
supply_gain_mismatch finds the worst gain from vdd to the output at -26.7 to -13.2 dB over 10 samples
at tt, three of them above -20 dB. The list also holds the top of the input common-mode range at
ff_hot_wcs, where 1.1 V fails both eye limits (0.7 to 1.05 V holds there), 8 m of line, which is beyond
the channel's reach (215.2 ps at ss_cold), and two margins of the project's own that the channel
misses: at least 200 mV of eye at ss_hot_bcs and at the hot crossings with low-value passives (167.8 to
187.8 mV), and at most 130 ps of jitter at the crossing of fast transistors with high-value passives at
1.32 V and -40 C (145.5 ps at the codes of ff_cold). The offset loop's correction follows the pattern
at MHz rates on transistors, which the model leaves out; it costs the model up to 15 ps of agreement
(design notes, channel model).
doc/design_review.rst holds the reviews of the plan and of the landings, and doc/design_notes.rst the
failures met in the design.
