#!/usr/bin/env python3
"""Jitter budget of the channel by contributor, from the real-number model."""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import eye  # noqa: E402
import prbs  # noqa: E402
import run_model  # noqa: E402

# A pole at this frequency is no pole at the model's 12 ps step.
IDEAL_HZ = 1e18

# Each case makes some blocks ideal. The contribution of a block is the jitter
# of the whole channel less that with the block made ideal.
CASES = {
    "channel": {},
    "driver_ideal": {"drv_pole_hz": IDEAL_HZ},
    "la2_ideal": {"la2_pole_hz": IDEAL_HZ},
    "la3_ideal": {"la3_pole_hz": IDEAL_HZ},
    "la1_ideal": {"la1_pole_hz": IDEAL_HZ, "inject_pole_hz": "inject_zero_hz"},
    "limiting_ideal": {"la1_pole_hz": IDEAL_HZ, "inject_pole_hz": "inject_zero_hz", "la2_pole_hz": IDEAL_HZ,
                       "la3_pole_hz": IDEAL_HZ, "drv_pole_hz": IDEAL_HZ},
    "hf_output_pole_ideal": {"hf_pole2_hz": IDEAL_HZ},
    "mf_output_pole_ideal": {"mf_pole2_hz": IDEAL_HZ},
    # With every pole but the equalizing ones gone, what is left is the cable
    # that the two zero-pole pairs do not equalize.
    "cable_residual": {"la1_pole_hz": IDEAL_HZ, "inject_pole_hz": "inject_zero_hz", "la2_pole_hz": IDEAL_HZ,
                       "la3_pole_hz": IDEAL_HZ, "drv_pole_hz": IDEAL_HZ, "hf_pole2_hz": IDEAL_HZ,
                       "mf_pole2_hz": IDEAL_HZ},
}

# traced nodes of the plain channel run, in run_model's column order
NODES = ("hf_out_v", "mf_out_v", "la1_out_v", "la2_out_v", "la3_out_v", "drv_out_v")

PATTERNS = {
    "prbs7": {"compare": eye.COMPARE_BITS},
    "prbs15": {"compare": prbs.PRBS15_PERIOD},
}


class BudgetError(Exception):
    pass


def say(text):
    print(f"eq_budget: {text}", flush=True)


def case_params(params, changes):
    result = dict(params)
    for name, value in changes.items():
        result[name] = result[value] if isinstance(value, str) else value
    return result


def measure_columns(path, columns, pattern):
    data = np.loadtxt(path, ndmin=2)
    written = run_model.TRACE_COLUMNS[:data.shape[1]]
    if not set(columns) <= set(written):
        raise BudgetError(f"{path}: expected the columns {', '.join(columns)}, read {data.shape[1]} columns")
    time = data[:, 0]
    bits = prbs.pattern_bits(pattern)
    figures = {}
    for name in columns:
        volts = data[:, written.index(name)]
        try:
            figures[name] = eye.measure(time, volts, None, bits=bits, compare=PATTERNS[pattern]["compare"])
        except eye.EyeError as error:
            raise BudgetError(f"{path}, {name}: {error}") from None
    return figures


def run_case(binary, params, pulse, pattern, trace, build, out):
    bits = run_model.pattern_bits(pattern, None)
    run_model.simulate(binary, params, pulse, bits, out, trace, build)
    columns = ("vdiff_v",) + (NODES if trace else ())
    return measure_columns(out, columns, pattern)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inputs", nargs="+", required=True, metavar="LABEL:CORNER:FOLDER",
                        help="a design label, its corner, and the model bench folder that holds "
                             "model_params.txt and model_pulse.txt")
    parser.add_argument("--build", required=True, help="build folder for the model")
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--run", required=True, help="words for the run column: what made the inputs")
    args = parser.parse_args(argv)

    rows = []
    try:
        inputs = []
        for item in args.inputs:
            parts = item.split(":", 2)
            if len(parts) != 3:
                raise BudgetError(f"expected LABEL:CORNER:FOLDER, got {item!r}")
            label, corner, folder = parts
            params = run_model.read_params(os.path.join(folder, "model_params.txt"))
            pulse = run_model.read_pulse(os.path.join(folder, "model_pulse.txt"))
            inputs.append((label, corner, params, pulse))

        binary = run_model.compile_model(args.build)
        with tempfile.TemporaryDirectory(dir=args.build, prefix="budget_") as scratch:
            for label, corner, params, pulse in inputs:
                for pattern in PATTERNS:
                    for case, changes in CASES.items():
                        say(f"{label} {corner} {pattern} {case}")
                        trace = case == "channel"
                        wave = os.path.join(scratch, "wave.txt")
                        figures = run_case(binary, case_params(params, changes), pulse, pattern, trace,
                                           args.build, wave)
                        os.remove(wave)
                        nodes = NODES if trace else ()
                        for node in ("vdiff_v",) + nodes:
                            where = "output" if node in ("vdiff_v", "drv_out_v") else node[:-2]
                            if node == "drv_out_v":
                                continue
                            result = figures[node]
                            rows.append({"design": label, "corner": corner, "pattern": pattern, "case": case,
                                         "node": where, "bit_errors": result["bit_errors"],
                                         "jitter_pp_ps": f"{result['jitter_pp_ps']:.2f}",
                                         "eye_height_mv": f"{result['eye_height_mv']:.2f}", "run": args.run})
    except (BudgetError, run_model.ModelError, OSError, ValueError) as error:
        print(f"eq_budget: error: {error}", file=sys.stderr)
        return 1

    fields = ["design", "corner", "pattern", "case", "node", "bit_errors", "jitter_pp_ps", "eye_height_mv", "run"]
    with open(args.out, "w", newline="") as handle:
        handle.write("# Generated by sweeps/eq_budget.py; rerun it rather than editing this file.\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {len(rows)} rows to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
