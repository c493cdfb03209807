#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import glob
import io
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import eye  # noqa: E402
import prbs  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
DOC = os.path.join(ROOT, "doc")
CONFIG = "signoff/channel.toml"
LIMITS = os.path.join(ROOT, "signoff", "channel.limits.toml")
CODE_RUNS = os.path.join(ROOT, "runs")
CODE_MAP_CORNERS = ("tt", "ss_cold", "ss_hot_bcs", "ff_cold")
JITTER_LIMIT_PS = 200
UI_PS = prbs.UI_PS
PLOT_SIZE = (6.0, 4.0)
PLOT_LIMIT_KB = 80
MAP_SIZE = (5.0, 4.5)
MAP_LIMIT_KB = 60
CTLE_CODES = range(8)
CTLE_FIXED_MF = 4
CTLE_BAND = (1e6, 5e9)
OFFSET_SAMPLES = 30
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"{shown(path)}: not found")
    return path


def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if os.path.commonpath([path, ROOT]) == ROOT else path


def commit():
    def git(*args):
        try:
            return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError) as error:
            raise PlotError(f"git {' '.join(args)} failed: {error}") from None

    head = git("rev-parse", "--short", "HEAD")
    # Leave the plots and run records out, because redrawing changes them.
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/*.png", ":!runs")
    return f"{head} with uncommitted changes" if changed else head


def save(figure, path, limit_kb):
    # Store the PNG with a palette, as overlaid traces make a full-colour file several times larger.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    size_kb = os.path.getsize(path) / 1024
    if size_kb > limit_kb:
        os.remove(path)
        raise PlotError(f"{shown(path)}: {size_kb:.0f} kB is over {limit_kb} kB, removed")
    print(f"plots: drew {shown(path)} ({image.size[0]}x{image.size[1]}, {size_kb:.0f} kB)")


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="#404040", ha="left", va="bottom")


def read_printed(path):
    printed = {}
    with open(need_file(path)) as handle:
        for line in handle:
            found = PRINTED.match(line.strip())
            if found:
                printed[found.group(1)] = found.group(2)
    return printed


def figures_of(path, names):
    printed = read_printed(path)
    missing = [name for name in names if name not in printed]
    if missing:
        raise PlotError(f"{shown(path)}: no {', '.join(missing)}")
    try:
        return {name: float(printed[name]) for name in names}
    except ValueError as error:
        raise PlotError(f"{shown(path)}: {error}") from None


def read_values(run):
    path = need_file(os.path.join(run, "spec", "values.csv"))
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{shown(path)}: unexpected header {reader.fieldnames}")
        lines = list(reader)
    if not lines:
        raise PlotError(f"{shown(path)}: holds no values")
    return lines


def run_folder(run, bench, prefix):
    folders = sorted(glob.glob(os.path.join(run, "spec", bench, prefix + "*")))
    folders = [folder for folder in folders if os.path.isdir(folder)]
    if len(folders) != 1:
        raise PlotError(f"{shown(os.path.join(run, 'spec', bench))}: {len(folders)} run folders match {prefix}*, expected one")
    return folders[0]


# Eye diagrams

def eye_traces(time, volts, compare=eye.COMPARE_BITS):
    ui = UI_PS * 1e-12
    end = time[-1]
    start = end - (compare + 1) * ui
    if start < time[0]:
        raise PlotError(f"record of {(end - time[0]) * 1e9:.1f} ns is shorter than {compare + 1} unit intervals")
    found = eye.crossings(time, volts)
    found = found[(found >= start) & (found <= end)]
    if len(found) < 2:
        raise PlotError("fewer than two crossings in the compared window")

    # Place the crossings at 0.5 and 1.5 UI, so that the slicing phase sits at 1 UI.
    phase = eye.grid_phase(found)
    first = start + ((phase - start) % ui) - ui / 2
    grid = np.linspace(0.0, 2 * ui, 321)
    traces = []
    offset = first
    while offset + 2 * ui <= end:
        if offset >= start - ui / 2:
            traces.append(np.column_stack((grid * 1e12, np.interp(offset + grid, time, volts) * 1e3)))
        offset += ui
    return traces


def draw_eye(axes, traces, colour="#1f4e9c"):
    axes.add_collection(LineCollection(traces, colors=colour, linewidths=0.5, alpha=0.12))
    peak = max(np.abs(trace[:, 1]).max() for trace in traces)
    axes.set_xlim(0, 2 * UI_PS)
    axes.set_ylim(-1.15 * peak, 1.5 * peak)
    axes.axvline(UI_PS, color="#808080", linestyle=":", linewidth=0.8)
    axes.axhline(0, color="#808080", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Time (ps)")
    axes.grid(alpha=0.25)


def eye_figures_text(figures, separator="   "):
    return separator.join([f"jitter {figures['jitter_pp_ps']:.1f} ps pp",
                           f"eye height {figures['eye_height_mv']:.1f} mV",
                           f"best phase {figures['eye_height_best_mv']:.1f} mV",
                           f"bit errors {figures['bit_errors']:.0f}"])


def eye_plot(folder, path, label):
    names = ["bit_errors", "jitter_pp_ps", "eye_height_mv", "eye_height_best_mv"]
    figures = figures_of(os.path.join(folder, "post.log"), names)
    try:
        time, volts = eye.read_wave(need_file(os.path.join(folder, "eye_wave.txt")))
    except eye.EyeError as error:
        raise PlotError(str(error)) from None
    traces = eye_traces(time, volts)

    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    draw_eye(axes, traces)
    axes.set_ylabel("Differential output (mV)")
    axes.set_title(f"Output eye at {label}, PRBS7, last {eye.COMPARE_BITS} bits", fontsize=10)
    axes.text(0.5, 0.97, eye_figures_text(figures), transform=axes.transAxes, fontsize=8, va="top", ha="center",
              bbox={"facecolor": "white", "edgecolor": "#c0c0c0", "alpha": 0.9})
    footer(figure, f"Run: signoff sim {CONFIG} eye, {os.path.basename(folder)}, commit {commit()}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, PLOT_LIMIT_KB)


def eye_runs(run, corners, source_vpp, doc):
    names = {"tt": "eye_tt.png", "ss_hot_bcs": "eye_worst.png", "ss_cold": "eye_ss_cold.png"}
    for corner in corners:
        folder = run_folder(run, "eye", f"{corner}_source_vpp_{source_vpp}")
        eye_plot(folder, os.path.join(doc, names[corner]), f"{corner}, {source_vpp} Vpp source")


def model_folder(run):
    if not os.path.isdir(os.path.join(run, "spec", "model")):
        raise PlotError(f"{shown(run)}: holds no model run, the model bench has not run (signoff sim {CONFIG} model --corner tt)")
    return run_folder(run, "model", "tt")


def model_eye(folder, path):
    model_wave = os.path.join(folder, "model_prbs7_wave.txt")
    circuit_wave = os.path.join(folder, "eye_wave.txt")
    for wave in (model_wave, circuit_wave):
        if not os.path.isfile(wave):
            raise PlotError(f"{shown(wave)}: not found, the model bench has not written it")

    figure, panels = plt.subplots(1, 2, figsize=PLOT_SIZE, sharey=True)
    for axes, wave, label, colour in ((panels[0], model_wave, "Model", "#b04010"),
                                      (panels[1], circuit_wave, "Transistors", "#1f4e9c")):
        try:
            time, volts = eye.read_wave(wave)
            figures = eye.measure(time, volts, 0.0)
        except eye.EyeError as error:
            raise PlotError(f"{shown(wave)}: {error}") from None
        draw_eye(axes, eye_traces(time, volts), colour)
        axes.set_title(label, fontsize=10)
        axes.text(0.5, 0.97, eye_figures_text(figures, "\n"), transform=axes.transAxes, fontsize=7, va="top", ha="center",
                  bbox={"facecolor": "white", "edgecolor": "#c0c0c0", "alpha": 0.9})
    panels[0].set_ylabel("Differential output (mV)")
    figure.suptitle("Model and transistor eyes at tt, PRBS7", fontsize=10)
    footer(figure, f"Run: {shown(folder)}, commit {commit()}. Both measured by benches/eye.py.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, PLOT_LIMIT_KB)


# Equalizer response

def read_response(path):
    try:
        data = eye.read_columns(need_file(path), 2)
    except eye.EyeError as error:
        raise PlotError(str(error)) from None
    frequency, gain = data[:, 0], data[:, 1]
    if frequency[0] > CTLE_BAND[0] * 1.001 or frequency[-1] < CTLE_BAND[1]:
        raise PlotError(f"{shown(path)}: spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of the plotted band")
    keep = (frequency >= CTLE_BAND[0] * 0.999) & (frequency <= CTLE_BAND[1] * 1.001)
    return frequency[keep], gain[keep]


def ctle_response(run, path):
    boost = {}
    for line in read_values(run):
        if line["row"] != "ctle_boost":
            continue
        corner, *settings = line["where"].split()
        codes = dict(setting.split("=") for setting in settings)
        boost[(corner, int(float(codes["hf_code"])), int(float(codes["mf_code"])))] = float(line["value"])

    def curve(hf, mf):
        key = ("tt", hf, mf)
        if key not in boost:
            raise PlotError(f"{shown(run)}: no ctle_boost at tt hf_code={hf} mf_code={mf}")
        folder = run_folder(run, "ctle_ac", f"tt_hf_code_{hf}.0_mf_code_{mf}.0")
        return read_response(os.path.join(folder, "ctle_response.txt")), boost[key]

    figure, panels = plt.subplots(1, 2, figsize=PLOT_SIZE, sharey=True)
    colours = matplotlib.colormaps["viridis"]
    for code in CTLE_CODES:
        (frequency, gain), value = curve(code, code)
        panels[0].semilogx(frequency, gain, color=colours(code / 7), linewidth=1.0, label=f"{code}: {value:.1f} dB")
        (frequency, gain), value = curve(code, CTLE_FIXED_MF)
        panels[1].semilogx(frequency, gain, color=colours(code / 7), linewidth=1.0, label=f"{code}: {value:.1f} dB")
    panels[0].set_title("hf_code = mf_code", fontsize=9)
    panels[1].set_title(f"hf_code swept, mf_code = {CTLE_FIXED_MF}", fontsize=9)
    panels[0].set_ylabel("Core output over core input (dB)")
    for axes, title in zip(panels, ("code", "hf_code")):
        axes.set_xlim(*CTLE_BAND)
        axes.set_xlabel("Frequency (Hz)")
        axes.axvline(640e6, color="#808080", linestyle=":", linewidth=0.8)
        axes.grid(alpha=0.25, which="both")
        axes.legend(title=f"{title}: boost at 640 MHz", fontsize=6, title_fontsize=6, loc="lower right")
    figure.suptitle("Equalizer core response at tt", fontsize=10)
    footer(figure, f"Run: signoff sim {CONFIG} ctle_ac, tt, commit {commit()}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, PLOT_LIMIT_KB)


# Output offset

def offset_limits():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == "output_offset":
            return row.get("min"), row.get("max")
    raise PlotError(f"{shown(LIMITS)}: no output_offset row")


def offset_samples(run):
    folders = sorted(glob.glob(os.path.join(run, "spec", "offset", "tt_hf_code_0.0_mf_code_0.0_sample_*")))
    if len(folders) != OFFSET_SAMPLES:
        raise PlotError(f"{shown(run)}: {len(folders)} offset sample runs, expected {OFFSET_SAMPLES}")
    values = []
    for folder in folders:
        path = need_file(os.path.join(folder, "run.log"))
        with open(path) as handle:
            found = re.findall(r"^vos_mv\s*=\s*(\S+)", handle.read(), re.M)
        if len(found) != 1:
            raise PlotError(f"{shown(path)}: {len(found)} vos_mv measures, expected one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise PlotError(f"{shown(path)}: vos_mv is not a number: {found[0]!r}") from None
    return np.array(values)


def offset_histogram(run, path):
    values = offset_samples(run)
    mean, sigma = values.mean(), values.std(ddof=1)

    # Hold the samples to the mean and 3 sigma that signoff reported for the row.
    reported = sorted(float(line["value"]) for line in read_values(run) if line["row"] == "output_offset")
    expected = [mean - 3 * sigma, mean + 3 * sigma]
    if len(reported) != 2 or not np.allclose(reported, expected, rtol=1e-6, atol=1e-9):
        raise PlotError(f"{shown(run)}: output_offset values {reported} differ from the samples' "
                        f"mean and 3 sigma {expected}")
    low, high = offset_limits()

    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    span = 4.5 * sigma
    counts, _, _ = axes.hist(values, bins=np.linspace(mean - span, mean + span, 19), color="#1f4e9c", alpha=0.8,
                             edgecolor="white")
    axes.set_ylim(0, 1.45 * counts.max())
    axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} mV")
    for side in (-1, 1):
        axes.axvline(mean + side * 3 * sigma, color="#b04010", linestyle="--", linewidth=1.0,
                     label=f"mean ± 3 sigma ({mean - 3 * sigma:.2f}, {mean + 3 * sigma:.2f} mV)" if side < 0 else None)
    axes.set_xlim(mean - span, mean + span)

    # mark the specification's limits, or name them when they lie off the axis
    outside = []
    for limit in (low, high):
        if limit is None:
            continue
        if abs(limit - mean) < span:
            axes.axvline(limit, color="#808080", linestyle=":", linewidth=1.0)
        else:
            outside.append(f"{limit:g}")
    if outside:
        axes.plot([], [], " ", label=f"specification limits {' and '.join(outside)} mV, off the axis")
    axes.set_xlabel("Differential output offset after cancellation (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Output offset, {len(values)} mismatch samples at tt, hf_code = mf_code = 0", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.25)
    footer(figure, f"Run: signoff sim {CONFIG} offset, tt, {OFFSET_SAMPLES} samples, commit {commit()}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, PLOT_LIMIT_KB)


# Jitter map

def jitter_map(table, corner, config, best, source, path):
    hf_codes, mf_codes = config["hf"], config["mf"]
    lines = {(line["hf_code"], line["mf_code"]): line for line in table}
    jitter = np.full((len(mf_codes), len(hf_codes)), np.nan)
    for (hf, mf), line in lines.items():
        if "jitter_pp_ps" in line:
            jitter[mf_codes.index(mf), hf_codes.index(hf)] = line["jitter_pp_ps"]

    figure, axes = plt.subplots(figsize=MAP_SIZE)
    colours = matplotlib.colormaps["viridis_r"].copy()
    colours.set_bad("#d0d0d0")

    # Stop the colour scale at twice the jitter limit, so that one closed eye does not flatten the rest.
    top = 2 * config["jitter_max"]
    measured = np.isfinite(jitter).any()
    image = axes.imshow(np.ma.masked_invalid(jitter), origin="lower", cmap=colours, aspect="equal",
                        vmax=min(np.nanmax(jitter), top) if measured else None)
    bar = figure.colorbar(image, ax=axes, shrink=0.85,
                          extend="max" if measured and np.nanmax(jitter) > top else "neither")
    bar.set_label("Peak-to-peak jitter (ps)")

    # label each cell and frame the pairs that can't be chosen
    for (hf, mf), line in lines.items():
        column, row = hf_codes.index(hf), mf_codes.index(mf)
        if "jitter_pp_ps" not in line:
            axes.text(column, row, "fail", ha="center", va="center", fontsize=7, color="#a00000")
            continue
        value = line["jitter_pp_ps"]
        text = f"{value:.0f}"
        if line["bit_errors"]:
            text += f"\n{line['bit_errors']} err"
        if line["usable"]:
            shade = image.norm(min(value, image.norm.vmax))
            axes.text(column, row, text, ha="center", va="center", fontsize=7, color="white" if shade > 0.6 else "black")
            continue
        axes.add_patch(Rectangle((column - 0.4, row - 0.4), 0.8, 0.8, fill=False, edgecolor="#c00000",
                                 linestyle="--", linewidth=0.8))
        axes.text(column, row, text, ha="center", va="center", fontsize=6.5, color="#a00000", linespacing=0.9,
                  bbox={"boxstyle": "square,pad=0.1", "facecolor": "white", "edgecolor": "none", "alpha": 0.85})

    if best is not None:
        axes.add_patch(Rectangle((hf_codes.index(best["hf_code"]) - 0.5, mf_codes.index(best["mf_code"]) - 0.5),
                                 1, 1, fill=False, edgecolor="red", linewidth=2.2))

    axes.set_xticks(range(len(hf_codes)), [str(code) for code in hf_codes])
    axes.set_yticks(range(len(mf_codes)), [str(code) for code in mf_codes])
    axes.set_xlabel("hf_code")
    axes.set_ylabel("mf_code")
    axes.set_title(f"Jitter map at {corner}\n{source}", fontsize=9)
    footer(figure, f"Red outline: best pair. Red dashes: bit errors or eye under {config['height_min']:g} mV. "
                   "Grey: no value.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, MAP_LIMIT_KB)


# Code maps of the model

def newest(pattern):
    found = sorted(glob.glob(os.path.join(CODE_RUNS, pattern)))
    if not found:
        raise PlotError(f"no {pattern} in {shown(CODE_RUNS)}: run make code-corners")
    return found[-1]


def read_csv(path):
    need_file(path)
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def code_map(map_path, table_path, corner, path):
    lines = [line for line in read_csv(map_path) if line["corner"] == corner and line["length_m"] == "6"]
    if len(lines) != 64:
        raise PlotError(f"{shown(map_path)} holds {len(lines)} pairs at {corner}, not 64")
    chosen = [line for line in read_csv(table_path)
              if line["corner"] == corner and line["length_m"] == "6" and line["role"] == "chosen"]
    if len(chosen) != 1:
        raise PlotError(f"{shown(table_path)} holds {len(chosen)} chosen pairs at {corner}")
    jitter = np.full((8, 8), np.nan)
    for line in lines:
        try:
            jitter[int(line["mf_code"]), int(line["hf_code"])] = float(line["worse_jitter_ps"])
        except ValueError:
            raise PlotError(f"{shown(map_path)}: no jitter for {line['hf_code']}/{line['mf_code']} at {corner}") from None

    figure, axes = plt.subplots(figsize=MAP_SIZE)
    colours = matplotlib.colormaps["viridis_r"].copy()
    # Stop the colour scale at twice the jitter limit, so that closed eyes do not flatten the rest.
    top = 2 * JITTER_LIMIT_PS
    image = axes.imshow(jitter, origin="lower", cmap=colours, aspect="equal", vmax=min(np.nanmax(jitter), top))
    bar = figure.colorbar(image, ax=axes, shrink=0.85, extend="max" if np.nanmax(jitter) > top else "neither")
    bar.set_label("Worse of PRBS7 and PRBS15 jitter (ps)")
    for line in lines:
        hf, mf = int(line["hf_code"]), int(line["mf_code"])
        value = jitter[mf, hf]
        errors = int(line["model_prbs7_bit_errors"] or 0) + int(line["model_prbs15_bit_errors"] or 0)
        shade = image.norm(min(value, image.norm.vmax))
        text = f"{value:.0f}" + ("\nerr" if errors else "")
        axes.text(hf, mf, text, ha="center", va="center", fontsize=7, color="white" if shade > 0.6 else "black")
    best = chosen[0]
    axes.add_patch(Rectangle((int(best["hf_code"]) - 0.5, int(best["mf_code"]) - 0.5), 1, 1, fill=False,
                             edgecolor="red", linewidth=2.2))
    axes.set_xticks(range(8), [str(code) for code in range(8)])
    axes.set_yticks(range(8), [str(code) for code in range(8)])
    axes.set_xlabel("hf_code")
    axes.set_ylabel("mf_code")
    axes.set_title(f"Model code map at {corner}, 6 m bridged-T cable", fontsize=9)
    footer(figure, f"Red outline: chosen pair. err: bit errors. From {os.path.basename(map_path)}.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, MAP_LIMIT_KB)


def code_maps(doc):
    map_path, table_path = newest("code_corners_model_map_*.csv"), newest("code_corners_2*.csv")
    for corner in CODE_MAP_CORNERS:
        code_map(map_path, table_path, corner, os.path.join(doc, f"code_map_{corner}.png"))


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", nargs="?", default="datasheet",
                        choices=["datasheet", "eye", "eyes", "ctle", "offset", "model", "codes"],
                        help="datasheet (the default) checks and draws every plot")
    parser.add_argument("--run", help="run folder for one plot (eye: a run of the eye bench)")
    parser.add_argument("--out", help="PNG for one plot")
    parser.add_argument("--doc", default=DOC, help="folder for the datasheet plots")
    args = parser.parse_args(argv)

    if args.plot == "eye":
        if not args.run or not args.out:
            parser.error("eye needs --run and --out")
        steps = [("eye", lambda: eye_plot(args.run, args.out, os.path.basename(args.run).replace("_source_vpp_", ", source_vpp ")))]
    else:
        doc = args.doc
        steps = {
            "eyes": ("eyes", lambda: eye_runs(os.path.join(RUNS, "channel.sim.eye"), ["tt", "ss_hot_bcs", "ss_cold"], 0.2, doc)),
            "ctle": ("ctle_response", lambda: ctle_response(os.path.join(RUNS, "channel.sim.ctle_ac"),
                                                            os.path.join(doc, "ctle_response.png"))),
            "offset": ("offset_histogram", lambda: offset_histogram(os.path.join(RUNS, "channel.sim.offset"),
                                                                    os.path.join(doc, "offset_histogram.png"))),
            "model": ("model_eye", lambda: model_eye(args.run or model_folder(os.path.join(RUNS, "channel.sim.model")),
                                                     args.out or os.path.join(doc, "model_eye.png"))),
            "codes": ("code maps", lambda: code_maps(doc)),
        }
        steps = list(steps.values()) if args.plot == "datasheet" else [steps[args.plot]]

    # Draw what can be drawn, then fail on the rest.
    failed = []
    for name, step in steps:
        try:
            step()
        except (PlotError, OSError, ValueError, KeyError) as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
