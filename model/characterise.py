#!/usr/bin/env python3
"""Channel model bench."""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import prbs  # noqa: E402
from run_model import PARAMETERS  # noqa: E402

UI = prbs.UI_PS * 1e-12
EDGE = prbs.EDGE_PS * 1e-12
SAMPLES_PER_UI = 64
PULSE_UI = 96
SOURCE_VPP = 0.2
EYE_DECK = "benches/eye.sp"
EYE_POST = ["--stop", "235.2n", "--lag", "40:44"]
PIECE_DECK = "benches/eye_prbs15.sp"
PIECE_BITS = len(prbs.prbs15_piece())
PIECE_POST = ["--pattern", "prbs15-piece", "--compare", "554", "--stop", "469.55n", "--lag", "40:44"]
# The model's record ends on the last bit, 44 ps before the transient's stop.
MODEL_POST = ["--stop", f"{(prbs.IDLE_UI + prbs.RECORD_BITS) * prbs.UI_PS / 1e3:.5f}n", "--lag", "40:44"]
MODEL_PIECE_POST = ["--pattern", "prbs15-piece", "--compare", "554",
                    "--stop", f"{(prbs.IDLE_UI + PIECE_BITS) * prbs.UI_PS / 1e3:.5f}n", "--lag", "40:44"]
RUN_MINUTES = 25

# differential nodes along the channel, as the eye netlist names them
# The CTLE input is ctle_hf's gates, behind the pads' secondary resistors.
NODES = {
    "gate": ("xdut.gatep", "xdut.gaten"),
    "hf": ("xdut.midp", "xdut.midn"),
    "mf": ("xdut.eqp", "xdut.eqn"),
    "la1": ("xdut.la1p", "xdut.la1n"),
    "la2": ("xdut.la2p", "xdut.la2n"),
    "la3": ("xdut.la3p", "xdut.la3n"),
    "drv": ("outp", "outn"),
}

# fit bands
CTLE_BAND_HZ = (5e6, 5e9)
CTLE_PEAK_BAND_HZ = (40e6, 700e6)
CTLE_PEAK_WEIGHT = 3.0
STAGE_BAND_HZ = (10e6, 5e9)
SHELF_BAND_HZ = 300e6
SHELF_WEIGHT = 10.0
LOOP_BAND_HZ = (5e3, 2e6)
REFERENCE_HZ = 20e6

# stages after la1 with one pole each, and the node that drives each
LIMITERS = (("la2", "la1"), ("la3", "la2"), ("drv", "la3"))


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


# deck assembly

def subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def inline(path, given, seen=()):
    # Expand .include lines, leaving out files whose cells the netlist gives.
    path = (ROOT / path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if match:
            child = (ROOT / match[1]).resolve()
            if not child.is_file():
                raise BenchError(f"{path.name}: included file {match[1]} not found; run make generated")
            if subckt_names(child.read_text()) & given:
                lines.append(f"* {match[1]} left out, the netlist gives its cells")
                continue
            lines += inline(child, given, (*seen, path))
        else:
            lines.append(line)
    return lines


def deck_body(path, given, title=True):
    # the deck without its title, defaults and .end
    lines = inline(path, given)[1 if title else 0:]
    return [line for line in lines
            if not re.match(r"(?i)\s*\.(param\s+(corner_index|source_vpp)\s*=|end\s*$)", line)]


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} not found")
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.given = subckt_names(self.netlist.read_text())
        header = self.header.read_text()
        self.params = [line for line in header.splitlines() if line.lower().startswith(".param")]
        if not any("corner_index" in line for line in self.params):
            raise BenchError("the header sets no corner_index, so the codes of the corner are unknown")

    def deck(self, title, body):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".param source_vpp={SOURCE_VPP}",
            *body,
            # restate the corner after the deck's own defaults
            *self.params,
            ".end",
        ]) + "\n"


def setup_body(corner, eye_deck=EYE_DECK):
    # The eye deck's netlist and cable, without its pattern, so that the model
    # sees the cable that the eye rows use.
    lines = []
    for line in (ROOT / eye_deck).read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if match and not match[1].endswith(".inc"):
            lines += deck_body(match[1], corner.given, title=False)
    if not any(re.match(r"(?i)x\S*\s.*\scable\S*\s*$", line) for line in lines):
        raise BenchError(f"{eye_deck} includes no cable instance")
    return lines


# A singular matrix that gmin stepping then clears is routine in the operating point; these are not.
ERROR_LINE = re.compile(r"(?i)^(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|unable to open|"
                        r"undefined parameter|too (few|many) parameters|no such vector|interrupted due to error")


def run_ngspice(corner, name, text, minutes=RUN_MINUTES):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    say(f"running {name} at {corner.name}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line.strip())]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0] if bad else f'exit {done.returncode}'}); see {log}")
    return output


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns} finite columns")
    return data


# characterisation decks

def probe_deck(corner, title, source, analysis, output, params=()):
    # the eye netlist driven by SOURCE, with every stage written to OUTPUT
    probes = " ".join(f"v({p})-v({n})" for p, n in NODES.values())
    return corner.deck(f"model bench: {title}", setup_body(corner) + list(params) + [
        f"Vpattern pattern 0 {source}", ".control", *analysis, "set wr_singlescale", f"wrdata {output} {probes}", ".endc"])


def ac_deck(corner, params=(), output="model_ac.txt", title="stage responses"):
    # PARAMS, for example the codes, follow the eye netlist's own
    return probe_deck(corner, title, "dc 0 ac 1", ["op", "ac dec 40 1k 5g"], output, params)


def ramp_deck(corner):
    # A slow ramp of the source reads each stage's large-signal curve. The
    # offset loop moves by well under a millivolt in the 120 ns, so it is as
    # good as open.
    return probe_deck(corner, "large-signal curves", "dc 0 pwl(0 0 5n 0 35n 8 95n -8 125n 0)",
                      ["tran 20p 125n 0 20p"], "model_ramp.txt")


def pulse_deck(corner, eye_deck=EYE_DECK, pulse_ui=PULSE_UI, output="model_pulse_raw.txt", title="pulse response"):
    # one +1 bit after the idle interval, with the eye source's edges
    start = prbs.IDLE_UI * UI
    points = [(0, 0), (start - EDGE / 2, 0), (start + EDGE / 2, 1), (start + UI - EDGE / 2, 1), (start + UI + EDGE / 2, 0)]
    pwl = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)
    stop = start + (pulse_ui + 1) * UI
    return corner.deck(f"model bench: {title}", setup_body(corner, eye_deck) + [
        f"Vpattern pattern 0 dc 0 pwl({pwl})",
        ".control",
        f"tran 5p {stop * 1e9:.4f}n 0 5p",
        "set wr_singlescale",
        "set numdgt=16",
        f"wrdata {output} v(xdut.gatep)-v(xdut.gaten)",
        ".endc",
    ])


def eye_deck(corner):
    return corner.deck("model bench: transistor eye", deck_body(EYE_DECK, corner.given))


def piece_deck(corner):
    # the PRBS15 piece's eye deck, writing files of its own beside the PRBS7 eye's
    body = [line.replace("eye_wave.txt", "piece_wave.txt").replace("eye_noise.txt", "piece_noise.txt")
            for line in deck_body(PIECE_DECK, corner.given)]
    return corner.deck("model bench: transistor eye on the PRBS15 piece", body)


# fits

def levenberg(residual, start, iterations=200):
    # Levenberg-Marquardt on log parameters, numerical Jacobian
    x = np.log(np.asarray(start, dtype=float))
    damping = 1e-3
    error = residual(np.exp(x))
    cost = float(np.sum(error ** 2))
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for column in range(len(x)):
            step = x.copy()
            step[column] += 1e-6
            jacobian[:, column] = (residual(np.exp(step)) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(np.exp(x + delta))
            trial_cost = float(np.sum(trial ** 2))
            if trial_cost < cost:
                x, error, cost = x + delta, trial, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return np.exp(x), cost
        if np.max(np.abs(delta)) < 1e-8:
            break
    return np.exp(x), cost


def complex_residual(model, freq, measured, weight=1.0):
    ratio = np.log(model(freq) / measured)
    return np.concatenate([weight * ratio.real, weight * np.angle(np.exp(1j * ratio.imag))])


def zero_two_poles(params, freq):
    gain, zero, pole1, pole2 = params
    s = 1j * freq
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def best_of(residual, starts):
    fits = [levenberg(residual, start) for start in starts]
    return min(fits, key=lambda fit: fit[1])


def fit_ctle(freq, response):
    band = (freq >= CTLE_BAND_HZ[0]) & (freq <= CTLE_BAND_HZ[1])
    f, h = freq[band], response[band]
    starts = [(abs(h[0]), zero, pole, 2 * pole) for zero in (50e6, 150e6, 400e6) for pole in (0.5e9, 1.5e9, 4e9)]
    params, cost = best_of(lambda p: complex_residual(lambda x: zero_two_poles(p, x), f, h), starts)
    gain, zero, pole1, pole2 = params
    return (gain, zero, min(pole1, pole2), max(pole1, pole2)), math.sqrt(cost / (2 * len(f)))


def two_pairs(params, freq):
    gain, zero, pole1, zero2, pole3, pole2 = params
    s = 1j * freq
    return gain * (1 + s / zero) * (1 + s / zero2) / ((1 + s / pole1) * (1 + s / pole3) * (1 + s / pole2))


def fit_ctle_two_pairs(freq, response):
    # One zero-pole pair and an output pole, and a second pair where it fits
    # better. A stage with a low shelf also peaks a little from 100 to
    # 300 MHz, where its source nodes' capacitance bypasses the shelf branch,
    # and a tenth of a dB there moves the equalized crossings by several ps,
    # so that band is weighted threefold.
    (gain, zero, pole1, pole2), single_rms = fit_ctle(freq, response)
    band = (freq >= CTLE_BAND_HZ[0]) & (freq <= CTLE_BAND_HZ[1])
    f, h = freq[band], response[band]
    weight = np.where((f > CTLE_PEAK_BAND_HZ[0]) & (f < CTLE_PEAK_BAND_HZ[1]), CTLE_PEAK_WEIGHT, 1.0)
    starts = [(gain, zero, pole1, zero2, zero2 * ratio, pole2) for zero2 in (100e6, 300e6, 1e9) for ratio in (1.3, 2, 4)]
    params, _ = best_of(lambda p: complex_residual(lambda x: two_pairs(p, x), f, h, weight), starts)
    pair_rms = math.sqrt(np.sum(complex_residual(lambda x: two_pairs(params, x), f, h) ** 2) / (2 * len(f)))
    inside = all(np.isfinite(params)) and all(CTLE_BAND_HZ[0] / 10 < value < CTLE_BAND_HZ[1] * 10 for value in params[1:])
    # Keep the second pair wherever it cuts the fit error at all: with one pair,
    # ctle_mf's fit misses by 0.2 to 0.5 dB from 100 MHz to 1 GHz, and the jitter
    # at its output then missed the transistors' by 14 ps at typical.
    if inside and pair_rms < single_rms:
        gain, zero, pole1, zero2, pole3, pole2 = params
        if zero2 < zero:
            # name the lower zero's pair the first, as the single-pair fit does
            zero, pole1, zero2, pole3 = zero2, pole3, zero, pole1
        return (gain, zero, pole1, pole2, zero2, pole3), pair_rms
    # an equal zero and pole leave the second pair transparent
    return (gain, zero, pole1, pole2, pole2, pole2), single_rms


def fit_stage(freq, response):
    band = (freq >= STAGE_BAND_HZ[0]) & (freq <= STAGE_BAND_HZ[1])
    f, h = freq[band], response[band]
    model = lambda p: (lambda x: p[0] / (1 + 1j * x / p[1]))
    params, cost = levenberg(lambda p: complex_residual(model(p), f, h), (abs(h[0]), 2e9))
    return tuple(params), math.sqrt(cost / (2 * len(f)))


def fit_shelved_stage(freq, response):
    # The inject pair's gates follow la1's output through their gate-drain
    # capacitance, which takes about a tenth off la1's gain above 100 MHz. The
    # shelf is a few percent of gain but moves la1's slow crossings by tens of
    # ps, so the band below 300 MHz is weighted tenfold.
    band = (freq >= STAGE_BAND_HZ[0]) & (freq <= STAGE_BAND_HZ[1])
    f, h = freq[band], response[band]
    weight = np.where(f < SHELF_BAND_HZ, SHELF_WEIGHT, 1.0)
    starts = [(abs(h[0]), zero, shelf, pole) for zero, shelf in ((80e6, 70e6), (150e6, 120e6), (300e6, 250e6))
              for pole in (1e9, 2e9)]
    params, cost = best_of(lambda p: complex_residual(lambda x: zero_two_poles(p, x), f, h, weight), starts)
    return tuple(params), math.sqrt(cost / (2 * np.sum(weight ** 2)))


def fit_loop(freq, chain):
    # The loop shapes the chain as 1 / (1 + T), T = wu / (s (1 + s/ws)).
    reference = np.interp(REFERENCE_HZ, freq, chain.real) + 1j * np.interp(REFERENCE_HZ, freq, chain.imag)
    band = (freq >= LOOP_BAND_HZ[0]) & (freq <= LOOP_BAND_HZ[1])
    f, h = freq[band], chain[band] / reference

    def shaped(p):
        return lambda x: 1 / (1 + p[0] / (1j * x * (1 + 1j * x / p[1])))

    params, cost = levenberg(lambda p: complex_residual(shaped(p), f, h), (60e3, 5e6))
    return tuple(params), math.sqrt(cost / (2 * len(f)))


def fit_clip(x, y, gain):
    # clip level of y = clip tanh(gain x / clip), the gain held at its small-signal value
    top = np.max(np.abs(y))
    candidates = np.geomspace(top * 0.5, top * 20, 400)
    costs = [np.sum((y - clip * np.tanh(gain * x / clip)) ** 2) for clip in candidates]
    best = candidates[int(np.argmin(costs))]
    fine = np.linspace(best * 0.98, best * 1.02, 81)
    costs = [np.sum((y - clip * np.tanh(gain * x / clip)) ** 2) for clip in fine]
    clip = fine[int(np.argmin(costs))]
    rms = math.sqrt(min(costs) / len(x))
    return clip, rms


def read_stage_responses(path):
    # frequency and each node's complex response, from an ac_deck run
    names = list(NODES)
    data = read_table(path, 1 + 2 * len(names))
    freq = data[:, 0]
    return freq, {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}


def fit_ctle_stages(freq, wave):
    params = {}
    quality = {}
    for stage, before in (("hf", "gate"), ("mf", "hf")):
        (gain, zero, pole1, pole2, zero2, pole3), rms = fit_ctle_two_pairs(freq, wave[stage] / wave[before])
        params.update({f"{stage}_gain": gain, f"{stage}_zero_hz": zero, f"{stage}_pole1_hz": pole1, f"{stage}_pole2_hz": pole2,
                       f"{stage}_zero2_hz": zero2, f"{stage}_pole3_hz": pole3})
        quality[f"{stage}_fit_rms"] = rms
    return params, quality


def fit_after_ctle(freq, wave, ramp_path):
    # limiting stages, inject shelf, offset loop and the large-signal curves
    names = list(NODES)
    params = {}
    quality = {}
    (gain, zero, shelf, pole), rms = fit_shelved_stage(freq, wave["la1"] / wave["mf"])
    params.update({"la1_gain": gain, "la1_pole_hz": pole, "inject_zero_hz": zero, "inject_pole_hz": shelf})
    quality["la1_fit_rms"] = rms
    for stage, before in LIMITERS:
        (gain, pole), rms = fit_stage(freq, wave[stage] / wave[before])
        params.update({f"{stage}_gain": gain, f"{stage}_pole_hz": pole})
        quality[f"{stage}_fit_rms"] = rms

    # offset loop from the chain's low cut-off
    (ugf, sense), rms = fit_loop(freq, wave["drv"] / wave["mf"])
    params.update({"loop_ugf_hz": ugf, "loop_sense_pole_hz": sense, "loop_offset_v": 0.0})
    quality["loop_fit_rms"] = rms

    # large-signal curves
    ramp = read_table(ramp_path, 1 + len(names))
    curve = {name: ramp[:, 1 + index] for index, name in enumerate(names)}
    for stage, before in (("la1", "mf"), *LIMITERS):
        x = curve[before] - np.median(curve[before])
        y = curve[stage] - np.median(curve[stage])
        clip, rms = fit_clip(x, y, params[f"{stage}_gain"])
        params[f"{stage}_clip_v"] = clip
        quality[f"{stage}_curve_rms_mv"] = rms * 1e3

    params.update({"ui_s": UI, "samples_per_ui": SAMPLES_PER_UI, "idle_ui": prbs.IDLE_UI})
    return params, quality


def characterise(corner):
    # stage responses
    freq, wave = read_stage_responses(corner.folder / "model_ac.txt")
    params, quality = fit_ctle_stages(freq, wave)
    rest, rest_quality = fit_after_ctle(freq, wave, corner.folder / "model_ramp.txt")
    return {**params, **rest}, {**quality, **rest_quality}


def pulse_response(corner, path=None, first_ui=0):
    # PULSE_UI of the response, from FIRST_UI after the bit's start
    data = read_table(path or corner.folder / "model_pulse_raw.txt", 2)
    time, volts = data[:, 0], data[:, 1]
    start = (prbs.IDLE_UI + first_ui) * UI
    grid = start + np.arange(PULSE_UI * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    if grid[-1] > time[-1]:
        raise BenchError("pulse record is shorter than the response wanted")
    baseline = volts[0]
    return np.interp(grid, time, volts) - baseline


def write_params(path, params, corner):
    lines = [f"# channel model parameters at {corner.name}, written by model/characterise.py"]
    lines += [f"{name} {params[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# measurements

def measure(folder, wave, noise, extra):
    command = [sys.executable, str(ROOT / "benches/eye.py"), "--dir", str(folder), "--wave", wave, "--noise", noise, *extra]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"eye.py on {wave} failed: {done.stderr.strip() or done.stdout.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def run_model(corner, pattern, wave, *options):
    command = [sys.executable, str(ROOT / "model/run_model.py"),
               "--params", str(corner.folder / "model_params.txt"),
               "--pulse", str(corner.folder / "model_pulse.txt"),
               "--pattern", pattern, "--build", str(corner.folder / "model_build"),
               "--out", str(corner.folder / wave), *options]
    say(f"running the model on {pattern}")
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (corner.folder / f"{wave}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model failed on {pattern}: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")


def main():
    try:
        corner = Corner()

        # Run both transistor eyes beside the characterisation decks, two at a time.
        decks = (("eye", eye_deck(corner)), ("piece", piece_deck(corner)), ("stages", ac_deck(corner)),
                 ("curves", ramp_deck(corner)), ("pulse", pulse_deck(corner)))
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            runs = [pool.submit(run_ngspice, corner, name, deck) for name, deck in decks]
            for run in runs:
                run.result()

        # fit the blocks
        say("fitting the stages")
        params, quality = characterise(corner)
        pulse = pulse_response(corner)
        write_params(corner.folder / "model_params.txt", params, corner)
        (corner.folder / "model_pulse.txt").write_text("\n".join(f"{value:.9g}" for value in pulse) + "\n")

        # run the model, compiled once for both patterns
        run_model(corner, "prbs7", "model_prbs7_wave.txt")
        run_model(corner, "prbs15", "model_prbs15_wave.txt", "--no-compile")
        run_model(corner, "prbs15-piece", "model_piece_wave.txt", "--no-compile")

        # measure both
        say("measuring the eyes")
        transistor = measure(corner.folder, "eye_wave.txt", "eye_noise.txt", EYE_POST)
        model7 = measure(corner.folder, "model_prbs7_wave.txt", "none", MODEL_POST)
        model15 = measure(corner.folder, "model_prbs15_wave.txt", "none", ["--pattern", "prbs15"])
        transistor_piece = measure(corner.folder, "piece_wave.txt", "none", PIECE_POST)
        model_piece = measure(corner.folder, "model_piece_wave.txt", "none", MODEL_PIECE_POST)
    except BenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # report
    figures = {
        "transistor_jitter_ps": transistor["jitter_pp_ps"],
        "model_jitter_ps": model7["jitter_pp_ps"],
        "jitter_gap_ps": abs(model7["jitter_pp_ps"] - transistor["jitter_pp_ps"]),
        "piece_transistor_jitter_ps": transistor_piece["jitter_pp_ps"],
        "piece_model_jitter_ps": model_piece["jitter_pp_ps"],
        "piece_jitter_gap_ps": abs(model_piece["jitter_pp_ps"] - transistor_piece["jitter_pp_ps"]),
        "piece_transistor_eye_height_mv": transistor_piece["eye_height_mv"],
        "piece_model_eye_height_mv": model_piece["eye_height_mv"],
        "transistor_eye_height_mv": transistor["eye_height_mv"],
        "model_eye_height_mv": model7["eye_height_mv"],
        "model_bit_errors": model7["bit_errors"],
        "prbs15_jitter_ps": model15["jitter_pp_ps"],
        "prbs15_eye_height_mv": model15["eye_height_mv"],
        "prbs15_bit_errors": model15["bit_errors"],
        "pulse_peak_mv": float(np.max(pulse)) * 1e3,
        **params, **quality,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
