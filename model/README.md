# Channel model

model/channel.sv is a real-number SystemVerilog model of the channel. It is sampled 64 times a unit
interval (dt = UI/64, 12.2 ps at 1.28 Gb/s) and carries differential voltages from the CTLE input to
the output.

| Block | Module | Equation |
|---|---|---|
| Source, cable, termination and input pads | `cable_sample` in `channel` | x[n] = sum over bits k of b_k p[n - 64 (idle_ui + k)], with b_k = +-1 |
| CTLE stages hf and mf | `ctle_stage` | gain (1 + s/wz) (1 + s/wz2) / ((1 + s/wp1) (1 + s/wp3) (1 + s/wp2)) |
| Limiting stages la1, la2, la3 and the driver | `limiter` | y = pole(clip tanh(gain x / clip)) |
| Inject pair's shelf on la1's output | `zero_pole` | (1 + s/wz) / (1 + s/wp) |
| Offset loop | `offset_loop` | dv_corr/dt = -2 pi loop_ugf_hz / (la2_gain la3_gain drv_gain) sensed |
| One pole | `one_pole` | y[n] = a y[n-1] + b0 x[n] + b1 x[n-1] |

The pulse response p is applied bit by bit, so a sample costs about L/64 multiply-adds for a pulse of
L samples. Each CTLE stage is computed as a direct term wp1/wz plus (1 - wp1/wz) times a one-pole
low-pass at wp1, then the second pair wz2 over wp3 as a zero over a pole, then the gain and the pole at
wp2. A second pair with wz2 = wp3 is transparent. Every pole is ramp-invariant (a = exp(-w dt),
b0 = 1 - (1 - a)/(w dt), b1 = (1 - a)/(w dt) - a), so its samples are exact for an input that is linear
between them, also for poles near 10 GHz.

The offset inject pair hangs on la1's output, and its gates (the op-amp output and vref) follow that
output through their gate-drain capacitance. This takes about a tenth off la1's gain above 100 MHz.
The shelf is small, but la1's output crosses slowly, so it moves la1's crossings by tens of ps; the
model places it on la1's output as a zero over a pole, inject_zero_hz over inject_pole_hz. The offset
correction v_corr and the input-referred offset loop_offset_v are added after the shelf, before la2. The loop senses the output through one pole at loop_sense_pole_hz and integrates it. The
integrator starts at its no-signal state, v_corr = -loop_offset_v, so the output is zero with no
signal. It integrates the sensed output up to the previous sample, which delays the correction by one
sample (12.2 ps) against a loop of about 60 kHz.

The source is held at zero for idle_ui unit intervals, then plays the bits. The record runs from t = 0
to the end of the last bit, (idle_ui + bits) UI, one sample a line.

## Running it

model/run_model.py reads and checks the input files, generates the bits with benches/prbs.py,
compiles the model with Verilator into the build folder, and runs it:

```
python3 model/run_model.py --params P --pulse F --pattern prbs7|prbs15|prbs15-piece [--bits N] --build DIR --out WAVE [--trace]
```

| Option | Meaning |
|---|---|
| `--pattern prbs7` | RECORD_BITS = 300 bits of PRBS7, as the eye benches play, or N bits with `--bits N` |
| `--pattern prbs15` | The whole PRBS15 period played twice (65,534 bits), so that the offset loop has settled to the pattern before the second period |
| `--pattern prbs15-piece` | The 600-bit piece of PRBS15 with its runs of 15 ones and 14 zeros that the transistor piece bench plays (benches/prbs15_piece.inc) |
| `--trace` | Adds the internal stages' columns to the wave |
| `--compile-only` | Compiles into DIR and stops |
| `--no-compile` | Runs the model already compiled in DIR |

The runner compiles on every call unless `--no-compile` is given, and it keeps nothing outside DIR.
In `python3 -m pytest -s tests/test_model.py` on commit 92bef79, on 8 cores shared with other jobs
(load average 9.5), the compile took 5.6 s and a PRBS15 run of 4,194,241 samples 7.1 s. The PRBS15
wave is about 150 MB. test_prbs15_plays_whole_period_twice, which also measures that wave with
eye.py, took 18.5 s in the same run.
Runs with `--no-compile` can share one DIR, because each writes its normalised inputs to a folder of
its own. The runner exits with 1 on any failure (Verilator missing, a compile error, a bad input file,
a failed run), with the reason on stderr.

The wave holds the columns below, separated by spaces and without a header. Only the first two are
written without `--trace`.

| Column | Name | Signal |
|---|---|---|
| 1 | time_s | t = n dt |
| 2 | vdiff_v | Output, outp - outn |
| 3 | ctle_in_v | CTLE input, the pulse-response sum |
| 4 | hf_out_v | hf stage output |
| 5 | mf_out_v | mf stage output |
| 6 | la1_out_v | la1 output, before the offset and the correction are added |
| 7 | la2_in_v | la2 input, la1_out_v through the inject shelf, + loop_offset_v + v_corr_v |
| 8 | la2_out_v | la2 output |
| 9 | la3_out_v | la3 output |
| 10 | drv_out_v | Driver output, equal to vdiff_v |
| 11 | v_corr_v | Offset correction |
| 12 | sensed_v | Output after the sense pole |

To measure the eye of a model run, you pass `--noise none` to benches/eye.py, because the model has
no noise file. With `--pattern prbs15`, eye.py compares the whole period of 32,767 bits at the end of
the record. Note that the record ends exactly on the last bit's end (235.156 ns for PRBS7 with one idle
unit interval), so a `--stop` of 235.2n fails it.

## Input files

The parameter file holds one `name value` pair a line in SI units. A `#` starts a comment, and blank
lines are skipped. Every name below must be given exactly once. An unknown name, a missing name, a
duplicate, or a value that is not a finite number fails the run.

| Name | Unit | Rule |
|---|---|---|
| ui_s | s | positive |
| samples_per_ui | | exactly 64 |
| idle_ui | UI | whole number, 0 or more |
| hf_gain, mf_gain | | positive |
| hf_zero_hz, hf_pole1_hz, hf_pole2_hz, mf_zero_hz, mf_pole1_hz, mf_pole2_hz | Hz | positive |
| hf_zero2_hz, hf_pole3_hz, mf_zero2_hz, mf_pole3_hz | Hz | positive; equal values leave the second pair transparent |
| la1_gain, la2_gain, la3_gain, drv_gain | | positive |
| la1_clip_v, la2_clip_v, la3_clip_v, drv_clip_v | V | positive |
| la1_pole_hz, la2_pole_hz, la3_pole_hz, drv_pole_hz | Hz | positive |
| inject_zero_hz, inject_pole_hz | Hz | positive |
| loop_ugf_hz | Hz | 0 or more, 0 opens the loop |
| loop_sense_pole_hz | Hz | positive |
| loop_offset_v | V | any |

The pulse file holds one value a line (volts), p[0] first, where p[n] is the differential voltage at
the CTLE input at t_b + n dt after a single +1 bit that starts at t_b, over a zero baseline. It must
hold 40 to 1024 unit intervals (2,560 to 65,536 samples). A PRBS7 record may hold at most 131,072
bits.

## Fitting

model/characterise.py fits every parameter at a corner from its own runs of the channel: the pulse
response of 96 unit intervals at the CTLE input, each stage's AC response from 1 kHz to 5 GHz, a slow
ramp for the clip levels, and the closed loop's low cut-off. Each CTLE stage is fitted from 5 MHz to
5 GHz, first with one zero-pole pair and its output pole, then with a second pair, with the band from
40 to 700 MHz weighted threefold. The second pair is kept wherever it lowers the fit error and lands
within a decade of that band's ends, and the pair with the lower zero is named the first; otherwise
the second pair is left transparent. la1 is fitted with its shelf, with the band below 300 MHz weighted
tenfold; la2, la3 and the driver with one pole each. The driver is one stage from la3's output to
the channel output, pre-driver and output pair together. The model bench then runs the model over PRBS7, a whole
PRBS15 period and the PRBS15 piece, and the transistor eye decks over PRBS7 and the piece, and prints
both gaps (jitter_gap_ps, piece_jitter_gap_ps).

## Tests

tests/test_model.py compiles the model once per session and checks it against responses of known
answer: the pulse-response sum sample by sample, a step through each kind of pole against its exact
exponential, the CTLE's direct step and settling, the inject shelf's step, the limiters' small-signal gain and clip level, the
limiters' order, the integrator's ramp rate, the cancelled offset with no signal, the bad input files
(a file without la3 among them), and an eye of PRBS7 and of the PRBS15 period through eye.py. Every
stage that a test does not look at is made transparent (gain 1, clip 1 kV, poles at 1e18 Hz, zero
equal to the first pole, loop opened). It also checks that channel.sv reads the parameters in the
runner's order.

tests/test_characterise.py fits the limiting stages, the inject shelf and the loop from synthetic AC
responses and tanh curves of known gain, pole and clip level, each stage with values of its own, and
checks that a ramp file short of a stage fails.
