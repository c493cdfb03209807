#!/usr/bin/env python3
"""Build the channel's real-number model with Verilator and play a pattern through it.

The wave has the columns time_s vdiff_v. With --trace, these follow:
ctle_in_v hf_out_v mf_out_v la1_out_v la2_in_v la2_out_v la3_out_v drv_out_v v_corr_v sensed_v.
"""
import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import prbs  # noqa: E402

SOURCE = os.path.join(HERE, "channel.sv")
TOP = "channel"
SAMPLES_PER_UI = 64
MIN_PULSE_UI = 40
MAX_PULSE_UI = 1024
MAX_BITS = 1 << 17

PARAMETERS = (
    "ui_s", "samples_per_ui", "idle_ui",
    "hf_gain", "hf_zero_hz", "hf_pole1_hz", "hf_pole2_hz", "hf_zero2_hz", "hf_pole3_hz",
    "mf_gain", "mf_zero_hz", "mf_pole1_hz", "mf_pole2_hz", "mf_zero2_hz", "mf_pole3_hz",
    "la1_gain", "la1_clip_v", "la1_pole_hz", "inject_zero_hz", "inject_pole_hz",
    "la2_gain", "la2_clip_v", "la2_pole_hz",
    "la3_gain", "la3_clip_v", "la3_pole_hz",
    "drv_gain", "drv_clip_v", "drv_pole_hz",
    "loop_ugf_hz", "loop_sense_pole_hz", "loop_offset_v",
)
TRACE_COLUMNS = (
    "time_s", "vdiff_v", "ctle_in_v", "hf_out_v", "mf_out_v", "la1_out_v",
    "la2_in_v", "la2_out_v", "la3_out_v", "drv_out_v", "v_corr_v", "sensed_v",
)
NON_NEGATIVE = {"loop_ugf_hz"}
POSITIVE = {name for name in PARAMETERS if name.endswith(("_hz", "_gain", "_clip_v"))} - NON_NEGATIVE | {"ui_s"}


class ModelError(Exception):
    pass


def read_params(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: parameter file not found")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ModelError(f"{path}:{number}: expected 'name value', got {text!r}")
            name, field = fields
            if name not in PARAMETERS:
                raise ModelError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise ModelError(f"{path}:{number}: {name} is given twice")
            try:
                value = float(field)
            except ValueError:
                raise ModelError(f"{path}:{number}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: {name} is not finite: {field!r}")
            values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path}: missing parameters: {', '.join(missing)}")
    check_ranges(path, values)
    return values


def check_ranges(path, values):
    for name in PARAMETERS:
        if name in POSITIVE and values[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive, got {values[name]:g}")
        if name in NON_NEGATIVE and values[name] < 0:
            raise ModelError(f"{path}: {name} must not be negative, got {values[name]:g}")
    if values["samples_per_ui"] != SAMPLES_PER_UI:
        raise ModelError(f"{path}: samples_per_ui must be {SAMPLES_PER_UI}, got {values['samples_per_ui']:g}")
    idle = values["idle_ui"]
    if idle < 0 or idle != int(idle):
        raise ModelError(f"{path}: idle_ui must be a whole number of unit intervals, got {idle:g}")


def read_pulse(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: pulse file not found")
    pulse = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number: {text[:60]!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: value is not finite")
            pulse.append(value)
    least, most = MIN_PULSE_UI * SAMPLES_PER_UI, MAX_PULSE_UI * SAMPLES_PER_UI
    if not least <= len(pulse) <= most:
        raise ModelError(f"{path}: {len(pulse)} samples, the pulse response needs {least} to {most}")
    return pulse


def pattern_bits(pattern, count):
    if pattern == "prbs7":
        count = prbs.RECORD_BITS if count is None else count
        if not 1 <= count <= MAX_BITS:
            raise ModelError(f"a prbs7 record needs 1 to {MAX_BITS} bits, not {count}")
        return prbs.prbs7(count)
    if count is not None:
        raise ModelError("--bits sets the length of a prbs7 record only")
    return prbs.pattern_bits(pattern)


def run_logged(command, log_path):
    with open(log_path, "w") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode


def tail(path, lines=20):
    with open(path, errors="replace") as handle:
        return "".join(handle.readlines()[-lines:])


def compile_model(build):
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on PATH")
    objects = os.path.join(build, "obj")
    shutil.rmtree(objects, ignore_errors=True)
    os.makedirs(build, exist_ok=True)
    log = os.path.join(build, "verilator.log")
    command = [verilator, "--binary", "-O2", "-j", "2", "--Mdir", objects, "--top-module", TOP, "-o", TOP, SOURCE]
    print(f"model: compiling {os.path.relpath(SOURCE)} with Verilator into {objects}")
    start = time.monotonic()
    if run_logged(command, log) != 0:
        raise ModelError(f"Verilator failed, see {log}:\n{tail(log)}")
    binary = os.path.join(objects, TOP)
    if not os.access(binary, os.X_OK):
        raise ModelError(f"Verilator left no {binary}")
    print(f"model: compiled in {time.monotonic() - start:.1f} s")
    return binary


def write_inputs(folder, params, pulse, bits):
    paths = {name: os.path.join(folder, f"{name}.txt") for name in ("params", "pulse", "bits")}
    with open(paths["params"], "w") as handle:
        handle.writelines(f"{name} {params[name]!r}\n" for name in PARAMETERS)
    with open(paths["pulse"], "w") as handle:
        handle.writelines(f"{value!r}\n" for value in pulse)
    with open(paths["bits"], "w") as handle:
        handle.writelines(f"{bit}\n" for bit in bits)
    return paths


def simulate(binary, params, pulse, bits, out, trace, build):
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    # Keep the normalised inputs in a folder of this run's own, so that runs may share a build.
    with tempfile.TemporaryDirectory(dir=build, prefix="run_") as folder:
        paths = write_inputs(folder, params, pulse, bits)
        command = [binary, f"+params={paths['params']}", f"+pulse={paths['pulse']}", f"+bits={paths['bits']}",
                   f"+out={os.path.abspath(out)}"]
        if trace:
            command.append("+trace")
        log = os.path.join(folder, "model.log")
        start = time.monotonic()
        status = run_logged(command, log)
        text = tail(log)
        if status != 0 or "model: done" not in text:
            raise ModelError(f"model run failed with status {status}:\n{text}")
    elapsed = time.monotonic() - start
    samples = (int(params["idle_ui"]) + len(bits)) * SAMPLES_PER_UI + 1
    print(f"model: ran {samples} samples in {elapsed:.1f} s into {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--params", help="parameter file, one 'name value' a line")
    parser.add_argument("--pulse", help="pulse response at the CTLE input, one value a line")
    parser.add_argument("--pattern", choices=("prbs7", "prbs15", "prbs15-piece"))
    parser.add_argument("--bits", type=int, help=f"length of a prbs7 record (default {prbs.RECORD_BITS})")
    parser.add_argument("--build", required=True, help="build folder")
    parser.add_argument("--out", help="wave to write")
    parser.add_argument("--trace", action="store_true", help="add the internal stages' columns")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--compile-only", action="store_true", help="build the model and stop")
    mode.add_argument("--no-compile", action="store_true", help="run the model already built in the build folder")
    args = parser.parse_args(argv)
    if not args.compile_only:
        missing = [f"--{name}" for name in ("params", "pulse", "pattern", "out") if getattr(args, name) is None]
        if missing:
            parser.error(f"a run needs {', '.join(missing)}")

    try:
        if args.compile_only:
            compile_model(args.build)
            return 0

        # read every input before the build, so that a bad file fails at once
        params = read_params(args.params)
        pulse = read_pulse(args.pulse)
        bits = pattern_bits(args.pattern, args.bits)
        print(f"model: {len(pulse)} pulse samples, {len(bits)} bits of {args.pattern}")

        if args.no_compile:
            binary = os.path.join(args.build, "obj", TOP)
            if not os.access(binary, os.X_OK):
                raise ModelError(f"{binary} is not built")
        else:
            binary = compile_model(args.build)
        simulate(binary, params, pulse, bits, args.out, args.trace, args.build)
    except (ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
