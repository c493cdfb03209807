#!/usr/bin/env python3
"""Equalizer codes by cable length"""
import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

from signoff_files import load_config

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as model_bench  # noqa: E402
import run_model  # noqa: E402

LENGTHS_M = (1, 3, 6, 8)
STAGES_BENCH = "stages"
STAGES = ("hf", "mf")
STAGE_PARAMS = ("gain", "zero_hz", "pole1_hz", "pole2_hz", "zero2_hz", "pole3_hz")
FIGURES = ("bit_errors", "jitter_pp_ps", "eye_height_mv")
MODEL_PATTERNS = {"prbs7": model_bench.MODEL_POST, "prbs15": ["--pattern", "prbs15"]}
NEIGHBOURHOOD = 1
ERROR_LINE = re.compile(r"(?i)\berror:")
NUMBER = re.compile(r"^(\w+) = (\S+)$")

MAP_COLUMNS = ["length_m", "corner", "hf_code", "mf_code"] + [
    f"model_{pattern}_{figure}" for pattern in MODEL_PATTERNS for figure in FIGURES] + [
    "worse_jitter_ps", "worse_eye_height_mv", "status", "model_s"]
TABLE_COLUMNS = ["length_m", "corner", "hf_code", "mf_code", "role"] + [
    f"model_{pattern}_{figure}" for pattern in MODEL_PATTERNS for figure in FIGURES] + [
    "transistor_bit_errors", "transistor_jitter_ps", "transistor_eye_height_mv",
    "transistor_prbs15_piece_bit_errors", "transistor_prbs15_piece_jitter_ps", "transistor_prbs15_piece_eye_height_mv",
    "neighbours_run", "neighbours_failed", "neighbours_bit_errors", "neighbours_worst_jitter_ps",
    "neighbours_least_eye_height_mv", "status", "transistor_s"]


class TableError(Exception):
    pass


def say(text):
    print(f"code_table: {text}", flush=True)


# reading figures

def read_figures(text, source, names=FIGURES):
    # every NAME printed once as a finite number
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise TableError(f"{source}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise TableError(f"{source}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{source}: {match[1]} is not finite: {match[2]!r}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{source}: no {', '.join(missing)}")
    if "bit_errors" in found:
        if not found["bit_errors"].is_integer() or found["bit_errors"] < 0:
            raise TableError(f"{source}: bit_errors is not a count: {found['bit_errors']:g}")
        found["bit_errors"] = int(found["bit_errors"])
    return found


def error_reason(text):
    # the last error line, as the failed step worded it
    lines = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    return lines[-1] if lines else None


def read_stage_table(path):
    # code_stages.csv of the stages bench: one line a code, every figure a finite number
    if not os.path.isfile(path):
        raise TableError(f"{path}: not found")
    header = ["code"] + [f"{stage}_{name}" for stage in STAGES for name in STAGE_PARAMS + ("fit_rms",)]
    table = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != header:
            raise TableError(f"{path}: header is not {','.join(header)}")
        for number, line in enumerate(reader, 2):
            if len(line) != len(header):
                raise TableError(f"{path}:{number}: expected {len(header)} fields, got {len(line)}")
            try:
                code = int(line[0])
                values = [float(field) for field in line[1:]]
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in {line}") from None
            if code in table:
                raise TableError(f"{path}:{number}: code {code} is given twice")
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise TableError(f"{path}:{number}: a figure is not a positive finite number")
            table[code] = dict(zip(header[1:], values))
    if len(table) < 2:
        raise TableError(f"{path}: fewer than two codes")
    return table


def pair_params(base, stages, hf, mf):
    # the chain's parameters with each CTLE stage at its own code
    params = dict(base)
    for stage, code in (("hf", hf), ("mf", mf)):
        if code not in stages:
            raise TableError(f"no {stage} stage fitted at code {code}")
        for name in STAGE_PARAMS:
            params[f"{stage}_{name}"] = stages[code][f"{stage}_{name}"]
    return params


# choosing a pair

def worse(entry):
    # worse jitter and eye height of the two patterns
    figures = [entry[pattern] for pattern in MODEL_PATTERNS]
    return max(item["jitter_pp_ps"] for item in figures), min(item["eye_height_mv"] for item in figures)


def clean(entry):
    return all(entry[pattern].get("status") == "ok" and entry[pattern]["bit_errors"] == 0 for pattern in MODEL_PATTERNS)


def choose(entries):
    # least worse jitter, then most worse eye height, among pairs with no bit error
    candidates = [entry for entry in entries if clean(entry)]
    if not candidates:
        return None
    return min(candidates, key=lambda entry: (worse(entry)[0], -worse(entry)[1], entry["hf"], entry["mf"]))


def neighbourhood(hf, mf, codes):
    # the pair first, then the others of its 3 x 3, inside the code range
    pairs = [(hf, mf)]
    for step_hf in range(-NEIGHBOURHOOD, NEIGHBOURHOOD + 1):
        for step_mf in range(-NEIGHBOURHOOD, NEIGHBOURHOOD + 1):
            pair = (hf + step_hf, mf + step_mf)
            if pair != (hf, mf) and pair[0] in codes and pair[1] in codes:
                pairs.append(pair)
    return pairs


# processes

class Usage:
    """Wall and CPU seconds of the child processes of one kind."""

    def __init__(self):
        self.lock = threading.Lock()
        self.cpu_s = 0.0
        self.runs = []

    def add(self, wall_s, cpu_s, kind):
        with self.lock:
            self.cpu_s += cpu_s
            self.runs.append((kind, wall_s))


def run_counted(command, stdout_path, usage, kind, stderr_path=None):
    # Wait for the child with wait4, which gives its CPU time and that of its own children.
    start = time.monotonic()
    with open(stdout_path, "w") as out, open(stderr_path or os.devnull, "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out,
                                   stderr=err if stderr_path else subprocess.STDOUT)
        _, status, rusage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    usage.add(time.monotonic() - start, rusage.ru_utime + rusage.ru_stime, kind)
    return process.returncode


def read_text(path):
    if not os.path.isfile(path):
        return ""
    with open(path, errors="replace") as handle:
        return handle.read()


# characterisation

def characterise(args, usage):
    out = os.path.join(args.work, "characterise")
    benches = [STAGES_BENCH] + [f"pulse_{length}m" for length in args.lengths]
    if args.reuse_characterisation and os.path.isdir(out):
        say(f"reusing the characterisation in {out}")
        return out
    shutil.rmtree(out, ignore_errors=True)
    command = [args.signoff, "sim", args.config, *benches, "--corner", ",".join(args.corners),
               "-j", str(args.jobs), "--out", out]
    say(f"characterising: {' '.join(command)}")
    status = run_counted(command, os.path.join(args.work, "characterise.log"), usage, "characterise")
    say(f"characterisation finished with status {status}")
    return out


def bench_failure(folder, log_name):
    if not os.path.isdir(folder):
        return "no run folder, signoff did not start the run"
    reason = error_reason(read_text(os.path.join(folder, log_name)))
    return reason or f"wrote no result, see {os.path.relpath(os.path.join(folder, log_name), ROOT)}"


def read_characterisation(out, corner, lengths):
    # the stages and each length's pulse at CORNER; a missing file is a failure, a garbled one an error
    stages_folder = os.path.join(out, "spec", STAGES_BENCH, corner)
    inputs = {"failure": None, "pulses": {}, "pulse_failures": {}}
    stage_path = os.path.join(stages_folder, "code_stages.csv")
    params_path = os.path.join(stages_folder, "model_params.txt")
    if not (os.path.isfile(stage_path) and os.path.isfile(params_path)):
        inputs["failure"] = f"characterisation failed: {bench_failure(stages_folder, 'command.log')}"
        return inputs
    inputs["stages"] = read_stage_table(stage_path)
    try:
        inputs["base"] = run_model.read_params(params_path)
    except run_model.ModelError as error:
        raise TableError(str(error)) from None
    for length in lengths:
        folder = os.path.join(out, "spec", f"pulse_{length}m", corner)
        path = os.path.join(folder, "model_pulse.txt")
        if not os.path.isfile(path):
            inputs["pulse_failures"][length] = f"pulse failed: {bench_failure(folder, 'command.log')}"
            continue
        try:
            run_model.read_pulse(path)
        except run_model.ModelError as error:
            raise TableError(str(error)) from None
        inputs["pulses"][length] = path
    return inputs


# model sweep

def write_model_params(path, params):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("# channel model parameters of one code pair, written by sweeps/code_table.py\n")
        handle.writelines(f"{name} {params[name]!r}\n" for name in run_model.PARAMETERS)


def model_job(args, corner, length, hf, mf, params_path, pulse_path, usage, unreadable):
    folder = os.path.join(args.work, "model", corner, f"{length}m", f"hf_{hf}_mf_{mf}")
    os.makedirs(folder, exist_ok=True)
    entry = {"corner": corner, "length": length, "hf": hf, "mf": mf, "seconds": 0.0}
    start = time.monotonic()
    for pattern, extra in MODEL_PATTERNS.items():
        wave = os.path.join(folder, f"{pattern}_wave.txt")
        log = os.path.join(folder, f"{pattern}_model.log")
        command = [sys.executable, "model/run_model.py", "--params", params_path, "--pulse", pulse_path,
                   "--pattern", pattern, "--build", args.model_build, "--no-compile", "--out", wave]
        if run_counted(command, log, usage, f"model {pattern}") != 0:
            entry[pattern] = {"status": f"failed: {error_reason(read_text(log)) or 'the model run failed'}"}
            continue

        # measure, then drop the wave, which is 150 MB for PRBS15
        measured = os.path.join(folder, f"{pattern}_eye.txt")
        errors = os.path.join(folder, f"{pattern}_eye.err")
        command = [sys.executable, "benches/eye.py", "--dir", folder, "--wave", os.path.basename(wave),
                   "--noise", "none", *extra]
        status = run_counted(command, measured, usage, f"measure {pattern}", errors)
        if os.path.isfile(wave):
            os.remove(wave)
        if status != 0:
            entry[pattern] = {"status": f"failed: {error_reason(read_text(errors)) or f'eye.py exited with {status}'}"}
            continue
        try:
            entry[pattern] = {**read_figures(read_text(measured), measured), "status": "ok"}
        except TableError as error:
            unreadable.append(str(error))
            entry[pattern] = {"status": f"error: {error}"}
    entry["seconds"] = time.monotonic() - start
    return entry


# transistor runs

def transistor_job(args, corner, length, bench, hf, mf, usage, unreadable):
    name = f"{corner}_{length}m_{bench}_hf_{hf}_mf_{mf}"
    out = os.path.join(args.work, "transistor", name)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    command = [args.signoff, "sim", args.config, bench, "--corner", corner, "--at", f"hf_code={hf}",
               "--at", f"mf_code={mf}", "--out", out]
    start = time.monotonic()
    run_counted(command, f"{out}.log", usage, f"{bench}_{corner}")
    entry = {"seconds": time.monotonic() - start}
    entry.update(read_transistor_run(out, bench, corner, unreadable))
    return entry


def read_transistor_run(out, bench, corner, unreadable):
    # figures of the one run folder under OUT, or the reason it has none
    folder = os.path.join(out, "spec", bench)
    names = sorted(name for name in os.listdir(folder) if name.startswith(f"{corner}_")) if os.path.isdir(folder) else []
    if len(names) != 1:
        reason = error_reason(read_text(f"{out}.log"))
        return {"status": f"failed: {reason or f'{len(names)} run folders in {folder}'}"}
    run = os.path.join(folder, names[0])
    post = os.path.join(run, "post.log")
    if not os.path.isfile(post):
        reason = error_reason(read_text(f"{out}.log")) or error_reason(read_text(os.path.join(run, "run.log")))
        return {"status": f"failed: {reason or 'the post script did not run'}"}
    text = read_text(post)
    reason = error_reason(text)
    if reason:
        return {"status": f"failed: {reason}"}
    try:
        figures = read_figures(text, post)
    except TableError as error:
        unreadable.append(str(error))
        return {"status": f"error: {error}"}
    status = "ok" if figures["bit_errors"] == 0 else f"failed: {figures['bit_errors']} bit errors"
    return {**figures, "status": status}


# tables

def cell(value, digits=6):
    if value is None or value == "":
        return ""
    if isinstance(value, float):
        return f"{value:.{digits}g}"
    return value


def model_cells(entry):
    cells = {}
    for pattern in MODEL_PATTERNS:
        figures = entry.get(pattern, {})
        for figure in FIGURES:
            cells[f"model_{pattern}_{figure}"] = cell(figures.get(figure))
    return cells


def entry_status(entry):
    failed = [f"{pattern} {entry[pattern]['status']}" for pattern in MODEL_PATTERNS
              if entry.get(pattern, {}).get("status") != "ok"]
    errors = [f"{pattern} {entry[pattern]['bit_errors']} bit errors" for pattern in MODEL_PATTERNS
              if entry.get(pattern, {}).get("status") == "ok" and entry[pattern]["bit_errors"]]
    return "; ".join(failed + errors) or "ok"


def map_rows(entries):
    rows = []
    for entry in entries:
        row = {"length_m": entry["length"], "corner": entry["corner"], "hf_code": entry["hf"], "mf_code": entry["mf"],
               **model_cells(entry), "status": entry_status(entry), "model_s": cell(entry["seconds"], 3)}
        if all(entry.get(pattern, {}).get("status") == "ok" for pattern in MODEL_PATTERNS):
            jitter, height = worse(entry)
            row.update(worse_jitter_ps=cell(jitter), worse_eye_height_mv=cell(height))
        rows.append(row)
    return rows


NOT_RUN = {"status": "not run yet", "seconds": 0.0}


def group_rows(group):
    # the chosen pair with the neighbours' summary, then each neighbour
    base = {"length_m": group["length"], "corner": group["corner"]}
    if group.get("chosen") is None:
        return [{**base, "role": "none", "status": group.get("failure") or "model runs not finished"}]
    rows = []
    lookup = {(entry["hf"], entry["mf"]): entry for entry in group["entries"]}
    confirm = [{key: value if isinstance(value, (dict, tuple)) else NOT_RUN for key, value in item.items()}
               for item in group["confirm"]]
    neighbours = [item for item in confirm if item["pair"] != group["chosen"]]
    for item in confirm:
        hf, mf = item["pair"]
        prbs7 = item["eye"]
        row = {**base, "hf_code": hf, "mf_code": mf, "role": "chosen" if item["pair"] == group["chosen"] else "neighbour",
               **model_cells(lookup[(hf, mf)]),
               "transistor_bit_errors": cell(prbs7.get("bit_errors")),
               "transistor_jitter_ps": cell(prbs7.get("jitter_pp_ps")),
               "transistor_eye_height_mv": cell(prbs7.get("eye_height_mv")),
               "status": prbs7["status"], "transistor_s": cell(prbs7["seconds"], 4)}
        if row["role"] == "chosen":
            piece = item["prbs15"]
            row.update({"transistor_prbs15_piece_bit_errors": cell(piece.get("bit_errors")),
                        "transistor_prbs15_piece_jitter_ps": cell(piece.get("jitter_pp_ps")),
                        "transistor_prbs15_piece_eye_height_mv": cell(piece.get("eye_height_mv")),
                        "transistor_s": cell(prbs7["seconds"] + piece["seconds"], 4)})
            if piece["status"] != "ok":
                row["status"] = f"{row['status']}; prbs15 piece {piece['status']}"
            row.update(neighbour_summary(neighbours))
        rows.append(row)
    return rows


def neighbour_summary(neighbours):
    finished = [item["eye"] for item in neighbours if item["eye"] is not NOT_RUN]
    measured = [result for result in finished if "jitter_pp_ps" in result]
    summary = {"neighbours_run": len(finished), "neighbours_failed": len(finished) - len(measured),
               "neighbours_bit_errors": sum(item["bit_errors"] for item in measured)}
    if measured:
        summary["neighbours_worst_jitter_ps"] = cell(max(item["jitter_pp_ps"] for item in measured))
        summary["neighbours_least_eye_height_mv"] = cell(min(item["eye_height_mv"] for item in measured))
    return summary


def write_csv(path, columns, rows):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in columns})


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not known, git failed"
    return f"{head} with uncommitted changes" if dirty else head


def spread(values):
    if not values:
        return "none"
    values = sorted(values)
    return f"{len(values)} runs, median {values[len(values) // 2]:.1f} s, longest {values[-1]:.1f} s"


def write_record(path, args, usages, walls, entries, groups, started, loads, state):
    self_usage = resource.getrusage(resource.RUSAGE_SELF)
    lines = [
        f"state = {state}",
        f"command = {args.command}",
        f"commit = {args.commit}",
        f"started = {started}",
        f"corners = {', '.join(args.corners)}",
        f"lengths_m = {', '.join(str(length) for length in args.lengths)}",
        f"cores = {args.jobs} (at most {args.jobs} ngspice runs and {args.jobs} model runs at once)",
        f"load_average = {loads[0]:.1f} at the start, {loads[1]:.1f} at the end (1 min)",
        f"wall_s = {walls['total']:.0f}",
        f"cpu_s = {sum(usage.cpu_s for usage in usages.values()) + self_usage.ru_utime + self_usage.ru_stime:.0f}",
        f"characterise_wall_s = {walls['characterise']:.0f}",
        f"characterise_cpu_s = {usages['characterise'].cpu_s:.0f} (with the model's compile)",
        f"model_compile_wall_s = {walls['compile']:.0f}",
        f"model_wall_s = {walls['model']:.0f} (from the first model run to the last)",
        f"model_cpu_s = {usages['model'].cpu_s:.0f}",
        f"model_pairs = {len(entries)}, of which {sum(entry_status(entry) != 'ok' for entry in entries)} failed or had bit errors",
    ]
    for kind in sorted({kind for kind, _ in usages["model"].runs}):
        lines.append(f"{kind.replace(' ', '_')}_s = {spread([wall for name, wall in usages['model'].runs if name == kind])}")
    lines += [
        f"transistor_wall_s = {walls['transistor']:.0f} (from the first transistor run to the last)",
        f"transistor_cpu_s = {usages['transistor'].cpu_s:.0f}",
    ]
    for kind in sorted({kind for kind, _ in usages["transistor"].runs}):
        lines.append(f"transistor_{kind}_s = {spread([wall for name, wall in usages['transistor'].runs if name == kind])}")
    for group in groups:
        pair = group.get("chosen")
        text = f"hf {pair[0]} mf {pair[1]}" if pair else group.get("failure") or "model runs not finished"
        lines.append(f"chosen_{group['length']}m_{group['corner']} = {text}")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# the run

def read_config(path, lengths):
    config = load_config(path, TableError)
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = {bench["name"] for bench in config.get("bench", [])}
    wanted = [STAGES_BENCH] + [f"{kind}_{length}m" for length in lengths for kind in ("pulse", "eye", "prbs15")]
    missing = [name for name in wanted if name not in benches]
    if missing:
        raise TableError(f"{path}: no bench {', '.join(missing)}")
    return corners


def describe(entry):
    jitter, height = worse(entry)
    return (f"PRBS7 {entry['prbs7']['jitter_pp_ps']:.1f} ps {entry['prbs7']['eye_height_mv']:.1f} mV, "
            f"PRBS15 {entry['prbs15']['jitter_pp_ps']:.1f} ps {entry['prbs15']['eye_height_mv']:.1f} mV, "
            f"worse {jitter:.1f} ps {height:.1f} mV")


class Run:
    """The groups of one run and the files that show them, rewritten as results come in."""

    def __init__(self, args, usages, started, load_start):
        self.args = args
        self.usages = usages
        self.started = started
        self.start = time.monotonic()
        self.load_start = load_start
        self.walls = {"characterise": 0.0, "compile": 0.0, "model": 0.0, "transistor": 0.0}
        self.marks = {"model": [], "transistor": []}
        self.groups = []
        self.unreadable = []
        self.paths = {"map": os.path.join(args.runs, f"code_model_map_{args.date}.csv"),
                      "table": os.path.join(args.runs, f"code_table_{args.date}.csv"),
                      "record": os.path.join(args.runs, f"code_table_{args.date}_run.txt")}

    def mark(self, kind):
        self.marks[kind].append(time.monotonic())
        self.walls[kind] = self.marks[kind][-1] - self.marks[kind][0]

    def write(self, state):
        self.walls["total"] = time.monotonic() - self.start
        entries = [entry for group in self.groups for entry in group["entries"]]
        write_csv(self.paths["map"], MAP_COLUMNS, map_rows(entries))
        write_csv(self.paths["table"], TABLE_COLUMNS, [row for group in self.groups for row in group_rows(group)])
        write_record(self.paths["record"], self.args, self.usages, self.walls, entries, self.groups, self.started,
                     (self.load_start, os.getloadavg()[0]), state)


def sweep(run):
    args, usages = run.args, run.usages
    characterise_start = time.monotonic()
    out = characterise(args, usages["characterise"])
    run.walls["characterise"] = time.monotonic() - characterise_start

    # compile the model once
    compile_start = time.monotonic()
    say(f"compiling the model into {args.model_build}")
    log = os.path.join(args.work, "model_compile.log")
    if run_counted([sys.executable, "model/run_model.py", "--build", args.model_build, "--compile-only"], log,
                   usages["characterise"], "compile") != 0:
        raise TableError(f"the model did not compile, see {log}")
    run.walls["compile"] = time.monotonic() - compile_start

    # every pair of every length and corner on the model, shortest cable first
    inputs = {corner: read_characterisation(out, corner, args.lengths) for corner in args.corners}
    model_pool = concurrent.futures.ThreadPoolExecutor(args.jobs)
    spice_pool = concurrent.futures.ThreadPoolExecutor(args.jobs)
    pending = {}
    run.mark("model")
    try:
        for length in args.lengths:
            for corner in args.corners:
                found = inputs[corner]
                codes = sorted(found.get("stages", {}))
                if args.codes and found["failure"] is None:
                    absent = sorted(set(args.codes) - set(codes))
                    if absent:
                        raise TableError(f"codes {absent} were not characterised at {corner}")
                    codes = [code for code in codes if code in args.codes]
                group = {"corner": corner, "length": length, "entries": [], "codes": codes, "waiting": 0,
                         "failure": found["failure"] or found["pulse_failures"].get(length)}
                run.groups.append(group)
                if group["failure"]:
                    say(f"{length} m at {corner}: {group['failure']}")
                    continue
                for hf in codes:
                    for mf in codes:
                        params = os.path.join(args.work, "model", corner, "params", f"hf_{hf}_mf_{mf}.txt")
                        if not os.path.isfile(params):
                            write_model_params(params, pair_params(found["base"], found["stages"], hf, mf))
                        future = model_pool.submit(model_job, args, corner, length, hf, mf, params,
                                                   found["pulses"][length], usages["model"], run.unreadable)
                        pending[future] = (group, None, None)
                        group["waiting"] += 1
        run.write("running")

        # Choose each group's pair once its model runs are in, and confirm it on transistors.
        while pending:
            done, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                group, item, key = pending.pop(future)
                if item is None:
                    group["entries"].append(future.result())
                    group["waiting"] -= 1
                    run.mark("model")
                    if group["waiting"] == 0:
                        pending.update(confirm(group, args, spice_pool, usages, run))
                else:
                    item[key] = future.result()
                    run.mark("transistor")
                    report(group, item, key)
            run.write("running")
    finally:
        model_pool.shutdown(wait=True, cancel_futures=True)
        spice_pool.shutdown(wait=True, cancel_futures=True)


def confirm(group, args, pool, usages, run):
    # the chosen pair and its neighbours on PRBS7, and the chosen pair on the PRBS15 piece
    label = f"{group['length']} m at {group['corner']}"
    group["entries"].sort(key=lambda entry: (entry["hf"], entry["mf"]))
    failed = sum(entry_status(entry) != "ok" for entry in group["entries"])
    say(f"{label}: {len(group['entries'])} pairs on the model, {failed} failed or with bit errors")
    best = choose(group["entries"])
    if best is None:
        group["failure"] = "no pair without bit errors on the model"
        say(f"{label}: {group['failure']}")
        return {}
    group["chosen"] = (best["hf"], best["mf"])
    say(f"{label}: chose hf {best['hf']} mf {best['mf']}: {describe(best)}")
    if not run.marks["transistor"]:
        run.mark("transistor")
    futures = {}
    group["confirm"] = []
    for pair in neighbourhood(best["hf"], best["mf"], group["codes"]):
        item = {"pair": pair}
        benches = [("eye", f"eye_{group['length']}m")]
        if pair == group["chosen"]:
            benches.insert(0, ("prbs15", f"prbs15_{group['length']}m"))
        for key, bench in benches:
            item[key] = pool.submit(transistor_job, args, group["corner"], group["length"], bench, *pair,
                                    usages["transistor"], run.unreadable)
            futures[item[key]] = (group, item, key)
        group["confirm"].append(item)
    return futures


def report(group, item, key):
    result = item[key]
    name = "PRBS7" if key == "eye" else "PRBS15 piece"
    figures = (f"{result['jitter_pp_ps']:.1f} ps, {result['eye_height_mv']:.1f} mV, "
               if "jitter_pp_ps" in result else "")
    say(f"{group['length']} m at {group['corner']}: transistors, {name} at hf {item['pair'][0]} mf {item['pair'][1]}: "
        f"{figures}{result['status']} ({result['seconds']:.0f} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="sweeps/code_table.toml")
    parser.add_argument("--corners", help="corners, with commas between them (default: the configuration's)")
    parser.add_argument("--lengths", default=",".join(str(length) for length in LENGTHS_M),
                        help="cable lengths in m, with commas between them")
    parser.add_argument("--codes", help="run only these codes of each stage, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs, and model runs, at once")
    parser.add_argument("--work", default="build/code_table", help="folder for the runs")
    parser.add_argument("--runs", default="runs", help="folder for the tables and the run record")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--reuse-characterisation", action="store_true",
                        help="take the stages and pulses from the work folder's last run")
    parser.add_argument("--command", default=" ".join(["python3", "sweeps/code_table.py", *(argv or sys.argv[1:])]),
                        help="command line to name in the run record")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs needs at least 1")
    try:
        args.lengths = [int(part) for part in args.lengths.split(",")]
        args.codes = [int(part) for part in args.codes.split(",")] if args.codes else None
    except ValueError:
        parser.error("lengths and codes are whole numbers with commas between them")
    os.chdir(ROOT)
    args.commit = commit()

    usages = {"characterise": Usage(), "model": Usage(), "transistor": Usage()}
    run = Run(args, usages, datetime.datetime.now().isoformat(timespec="seconds"), os.getloadavg()[0])
    try:
        corners = read_config(args.config, args.lengths)
        args.corners = args.corners.split(",") if args.corners else corners
        unknown = sorted(set(args.corners) - set(corners))
        if unknown:
            raise TableError(f"{args.config} has no corner {', '.join(unknown)}")
        os.makedirs(args.work, exist_ok=True)
        args.model_build = os.path.join(args.work, "model_build")
        sweep(run)
    except TableError as error:
        print(f"code_table: error: {error}", file=sys.stderr)
        return 1

    # tables and the run record
    run.write("finished")
    for path in run.paths.values():
        say(f"wrote {path}")
    say(f"took {run.walls['total']:.0f} s")
    for group in run.groups:
        say(summary(group))

    if run.unreadable:
        for text in run.unreadable:
            print(f"code_table: error: a figure could not be read: {text}", file=sys.stderr)
        return 1
    return 0


def summary(group):
    label = f"{group['length']} m at {group['corner']}"
    if group.get("chosen") is None:
        return f"{label}: {group['failure']}"
    row = group_rows(group)[0]
    return (f"{label}: hf {row['hf_code']} mf {row['mf_code']}, model {row['model_prbs7_jitter_pp_ps']} and "
            f"{row['model_prbs15_jitter_pp_ps']} ps, transistors {row['transistor_jitter_ps'] or '-'} ps "
            f"{row['transistor_eye_height_mv'] or '-'} mV, PRBS15 piece {row['transistor_prbs15_piece_jitter_ps'] or '-'} ps, "
            f"neighbours up to {row.get('neighbours_worst_jitter_ps') or '-'} ps, {row['status']}")


if __name__ == "__main__":
    sys.exit(main())
