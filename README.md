# acablereceiver

acablereceiver is one uplink channel of a gigabit cable receiver on IHP SG13G2. It restores 1.28 Gb/s
NRZ data that arrives through 6 m of AWG34 twinax with 25 dB of loss at 1 GHz, and drives the
serializer's CML receiver (100 ohm differential, 200 fF per side). A two-stage CTLE with switched
source degeneration equalizes the cable, two resistively loaded limiting stages restore the swing, an
active RC offset loop cancels the DC offset, and a CML driver with a pre-driver and 50 ohm
back-termination drives the output. The equalizer core is drawn in Magic and every row runs with its
extracted netlist. The channel follows the uplink channel of the GBCR2 paper (Characterization and quality control
test of a gigabit cable receiver ASIC (GBCR2) for the ATLAS Inner Tracker Detector upgrade, section 2),
without peaking inductors or a retiming phase shifter, and with 1.2 V sg13_lv MOS only.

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
`signoff run signoff/channel.toml` that .ci/run made on a clean clone of commit 1dc3448 on
2026-12-22, which gave SIGNOFF PASS. Where a row runs at both source swings (source_vpp 0.2 V and
0.4 V) or several codes, the worse figure is shown.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| Bit errors over 254 PRBS7 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Peak-to-peak jitter, PRBS7 after the cable (ps) | at most 200 | 87.6 | 97.0 | 90.8 | 88.2 | 82.6 | 94.9 |
| Inner eye height at the slicing phase (mV) | at least 150 | 330.4 | 343.9 | 311.0 | 341.5 | 179.7 | 350.1 |
| Random jitter, RMS, estimate from .noise (ps) | none | 5.2 | 5.5 | 5.5 | 4.8 | 6.1 | 5.4 |
| CTLE boost at 640 MHz, codes 7/7 (dB) | at least 16 | 23.59 | 24.40 | 23.25 | 23.00 | 21.66 | 23.77 |
| Offset-loop phase margin (deg) | at least 60 | 89.5 | 89.4 | 89.7 | 89.3 | 89.8 | 89.6 |
| Offset-loop low cut-off (kHz) | at most 200 | 63.1 | 81.0 | 36.2 | 115.5 | 41.7 | 42.8 |
| Op-amp phase margin in its filter (deg) | at least 60 | 83.9 | 93.3 | 82.6 | 84.8 | 74.9 | 85.5 |

| Row at tt | Limit | Figure |
|---|---|---|
| Output offset, mean and 3 sigma of 30 samples, codes 0/0 | within 20 mV | -2.69 to 2.76 mV |
| Power | at most 20 mW | 17.43 mW |
| Jitter with a 2 mV op-amp offset, filter settled with data | at most 200 ps | 102.0 ps |
| Jitter over 10 mismatch samples, filter settled with data | at most 200 ps | 87.2 to 102.3 ps |
| Eye height over the same 10 samples | at least 150 mV | 320.9 to 347.3 mV |
| Model jitter against transistors (model and extracted core) | within 20 ps | 3.9 ps (91.5 against 87.6 ps) |
| Model jitter, PRBS7 (row of the project's own) | at most 200 ps | 91.5 ps |
| Model jitter over a whole PRBS15 period (stretch, gates nothing) | at most 130 ps | 223.1 ps, unmet |

signoff/eq_core.toml signs the drawn core off alone (SIGNOFF PASS in the same CI run): DRC finds
nothing, LVS matches, the extracted wiring holds 548 fF, and the boost at codes 7/7 is 23.00 to
24.40 dB over tt, ss_cold, ss_hot and ff_cold. The same CI run took 875 s, of which the channel's
configuration took 815 s (131 s of it the two planted faults) and the core's 11 s. Both planted
circuit faults were caught: the small mf capacitor by ctle_boost (12.05 dB at ss_hot_bcs) and the
1.3 um limiting pairs by model_jitter (748.6 ps).

The jitter rows are deterministic jitter over every crossing of the compared record. The random
jitter is an estimate, the RMS output noise from .noise at the no-signal point divided by the mean
crossing slope, because ngspice's devices are silent in transient. The eye height is read at the
slicing phase, midway between the mean crossings.

The bench cable is held to the full-length line at 10 MHz to 1 GHz by rows of the project's own, with
25.02 dB of loss at 1 GHz (limit 24.5 to 25.5 dB). The specification's RLGC ladder of the full 6 m
(benches/cable_ladder.sp, 334 sections a side) has rows of its own too, with 25.04 dB at 1 GHz. On the
eye it stays within 3.1 ps and 1.0 mV of the bridged-T at tt, ss_cold and ss_hot_bcs (`make
cable-compare`, runs/cable_comparison_2026-12-22.csv), so the eye rows run on the faster bridged-T.

The model bench fits the real-number model at tt from its own runs of the channel, then runs the
model and the transistor eye deck and measures both with benches/eye.py. doc/datasheet.rst is the
user guide, with the codes per corner, every figure and the plots.

Each block's shortest bench also ran once at six crossings of the specification's ranges (`make
crossings`, runs/crossings_2026-12-22.csv): every row holds there, with at worst 153.0 ps of jitter
(ss, bcs passives, 1.08 V, -40 C) and 179.7 mV of eye height (ss, bcs passives, 1.08 V, 105 C). A
600-bit piece of PRBS15 holding its runs of 15 ones and 14 zeros gives 212.9 ps of jitter at tt and
246.6 ps at ss_cold (`make prbs15`, runs/eye_robustness_2026-12-22.csv). No row judges that piece,
because the specification's jitter row is over PRBS7.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Cable input, DC-coupled, 100 ohm differential termination on chip |
| outp, outn | output | CML output, 50 ohm back-termination per side, about 350 mVpp differential into 100 ohm |
| hf0, hf1, hf2 | static input | High-frequency degeneration code, hf2 the MSB, 0 weakest, 7 strongest |
| mf0, mf1, mf2 | static input | Mid-frequency degeneration code, mf2 the MSB, 0 weakest, 7 strongest |
| ibias | input | 100 uA reference current from a source tied to vdd |
| vdd, vss | supply | 1.08 V to 1.32 V, -40 C to 105 C |

## Equalizer codes

Each stage's degeneration is Rs in parallel with three binary branches, each switched on when its code
bit is 0, so a higher code raises the resistance and the boost. The codes give the resistances below
at tt (each branch includes its switch).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| hf (ohm) | 67 | 77 | 91 | 111 | 143 | 200 | 333 | 1000 |
| mf (ohm) | 708 | 773 | 850 | 944 | 1063 | 1214 | 1417 | 1700 |

The eye benches run at the codes below. At tt, ss_cold, ss_hot and ff_cold each pair is the least
jitter of the full 8 x 8 jitter map on transistors with the extracted core (`make jitter-map`,
runs/jitter_map_2026-12-22.csv, on commit 2beba5d, with no bit error at any of the 256 pairs). The
codes of ss_hot_bcs and ff_hot_wcs come from a 3 x 3 neighbourhood run
(runs/code_neighbourhood_2026-12-22.csv). Every pair one code away stays below 155 ps. Code 7/7
over-equalizes the cable at every corner. doc/datasheet.rst gives each pair's neighbours and the maps.

| Corner | Process, vdd, temperature, passives | hf | mf |
|---|---|---|---|
| tt | tt, 1.20 V, 27 C, typ | 4 | 4 |
| ss_cold | ss, 1.08 V, -40 C, wcs | 4 | 3 |
| ss_hot | ss, 1.08 V, 105 C, wcs | 5 | 3 |
| ff_cold | ff, 1.32 V, -40 C, bcs | 3 | 5 |
| ss_hot_bcs | ss, 1.08 V, 105 C, bcs | 5 | 5 |
| ff_hot_wcs | ff, 1.08 V, 105 C, wcs | 5 | 3 |

ss_hot_bcs and ff_hot_wcs are the two crossings of transistors against passives, kept as corners of the
project's own so that every row holds there.

## Blocks

Each block is one hand-written SPICE subcircuit under circuits/, and channel.sp is the top level.

| Block | Circuit | Tail current |
|---|---|---|
| term | Two 50 ohm rppd legs, centre tap decoupled by a cap_cmim | |
| ctle_hf | NMOS pair, rppd loads, 1 kohm rppd and 1.36 pF cap_cmim degeneration with three switched rppd branches of 2, 4 and 8 mS, code-7 zero near 130 MHz | 2 x 0.6 mA |
| ctle_mf | The same stage with 1.7 kohm and 2.4 pF, branches of 1/5, 2/5 and 4/5 of 1/Rs, code-7 zero near 50 MHz | 2 x 0.6 mA |
| eq_core | ctle_hf followed by ctle_mf, drawn by layout/eq_core.tcl | |
| la_stage | Resistively loaded NMOS pair, 400 ohm rppd loads, used as la1 and la2 | 1.0 and 1.5 mA |
| offset_inject | NMOS pair on la1's outputs, steered by the op-amp | 0.5 mA |
| opamp | Two-stage Miller op-amp, NMOS input, follower-driven PMOS mirror | 0.1 mA |
| offset_filter | Balanced RC integrator of 1.2 Mohm rhigh and 17 pF cap_cmim (three units) around the op-amp | |
| cml_driver | Pre-driver (60/0.2 um pair, 380 ohm loads) and output pair (50 ohm rppd loads, local tail gate filter) | 1.4 mA and 6 mA nominal |
| bias | Reference diode whose drain is held at the tails' Vds, and an rhigh divider for the inject reference at 0.75 vdd | 0.12 mA |

Each stage's degeneration capacitor is split into two equal halves with opposite plates, so that its
bottom-plate parasitic lands equally on both sides.

## Layout

layout/eq_core.tcl draws the equalizer core with the kit's device generators in Magic, and `make layout`
writes build/layout/eq_core.gds, whose rppd bodies get the EXTBlock layer that Magic leaves off
(layout/add_extblock.py). Each input pair is placed dummy-A-B-B-A-dummy, the tails sit in a matched row
below their pair, the loads are interdigitated, and each degeneration array with its switches is
mirrored about the pair's axis. A ptap ring surrounds the core. signoff/eq_core.toml signs the core off
alone: DRC, LVS, and ctle_boost on the extracted netlist at four corners. The block measures
139.4 x 124.8 um (17,423 um2).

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
| `make crossings` | Runs each block's shortest bench at six crossings of the specification's ranges and writes runs/crossings_DATE.csv, failures too (about 5 min on 8 cores) |
| `make cable-compare` | Runs the eye bench on the bridged-T cable and on the RLGC ladder at tt, ss_cold and ss_hot_bcs and writes runs/cable_comparison_DATE.csv, outside CI |
| `make jitter-map` | Runs the eye bench at every hf and mf pair at tt, ss_cold, ss_hot and ff_cold on transistors and writes runs/jitter_map_DATE.csv and doc/jitter_map_CORNER.png, outside CI (81 min with six runs at a time) |
| `make datasheet` | Redraws the plots of doc/datasheet.rst from runs it makes, outside CI; needs matplotlib |
| `make prbs15` | Runs the eye bench on a 600-bit piece of PRBS15 at ss_cold and tt, a robustness run that no row judges |
| `make test` | Runs the tests of the eye measurement, the patterns, the loop-opening generator, the model, the ladder cable and the cable comparison, draws the layout, then `signoff run` on every configuration, timed, then prints signoff/pending |
| `bash .ci/run` | Installs what the checks use and runs `make test` |
| `signoff sim signoff/channel.toml BENCH --corner tt` | Runs one bench at one corner |
| `python3 model/run_model.py --params P --pulse F --pattern prbs7 --build DIR --out WAVE` | Compiles the real-number model and plays a pattern through it (model/README.md) |

The benches are plain ngspice decks under benches/. The eye decks write the differential output with
wrdata, and benches/eye.py measures bit errors, peak-to-peak jitter, eye height and the random-jitter
estimate from it. The eye height is taken at the slicing phase, midway between the mean crossings,
where the serializer samples, and the best phase across the unit interval is printed beside it as
eye_height_best_mv. eye.py fails a run whose record stops before the transient's stop time or whose
pattern lag leaves the range given to it (`--stop`, `--lag` in the benches' post commands).
benches/cable.sp is generated by benches/cable_fit.py, benches/cable_ladder.sp (the bench cable as an
RLGC ladder of the full length, run by benches/eye_ladder.sp) by benches/ladder_fit.py, and benches/prbs7.inc and
benches/prbs15_piece.inc by benches/prbs.py. The code pins are driven through 1 kohm, as a logic
output would drive them (benches/code_pins.sp).

## Open items

signoff/pending lists what is not met or not built yet. The stretch row model_prbs15_jitter is printed
unmet (223.1 ps against 130 ps) and gates nothing.
doc/design_review.rst holds the reviews of the plan and of the first landing, and doc/design_notes.rst
the failures met in the design.
