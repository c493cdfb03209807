#!/usr/bin/env python3
"""Eye and boost with the core's wire resistance extracted, beside capacitance only"""
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys

CORNERS = "tt,ss_hot_bcs"
CONFIGS = {"c": "signoff/channel.toml", "rc": "sweeps/rc_extraction.toml"}
BENCHES = {
    "eye": {"at": ["--at", "source_vpp=0.2"], "log": "post.log", "run": "source_vpp_0.2",
            "figures": ["bit_errors", "jitter_pp_ps", "eye_height_mv", "eye_height_best_mv", "rj_rms_ps"]},
    "ctle_ac": {"at": [], "log": "run.log", "run": "hf_code_7_mf_code_7",
                "figures": ["boost_db", "hf_boost_db", "mf_boost_db", "dc_gain", "hf_zero_mhz", "mf_zero_mhz",
                            "eq_top_mhz"]},
}
COLUMNS = ["bench", "corner", "extraction", "figure", "value", "change_from_c", "command"]
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class RunError(Exception):
    pass


def command(signoff, extraction, bench):
    return [signoff, "sim", CONFIGS[extraction], bench, "--corner", CORNERS, *BENCHES[bench]["at"]]


def shown(extraction, bench):
    return " ".join(command("signoff", extraction, bench))


def run(signoff, folder):
    # A missed row is a result, so signoff's exit status is not judged here;
    # a run that wrote no figure fails when the figures are read.
    for extraction in CONFIGS:
        for bench in BENCHES:
            words = command(signoff, extraction, bench) + ["-j", "2", "--out", os.path.join(folder, f"{extraction}_{bench}")]
            print(f"rc_extraction: running {' '.join(words)}", flush=True)
            status = subprocess.run(words).returncode
            print(f"rc_extraction: {extraction} {bench} finished with status {status}", flush=True)


def read_figures(path, wanted):
    if not os.path.isfile(path):
        raise RunError(f"{path}: not found, the run did not finish")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) in wanted:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return found


def collect(folder):
    table = []
    for extraction in CONFIGS:
        for bench, settings in BENCHES.items():
            for corner in CORNERS.split(","):
                # The channel's eye command also runs its common-mode rows; only
                # the run at the nominal common mode is compared.
                run_folder = os.path.join(folder, f"{extraction}_{bench}", "spec", bench, f"{corner}_{settings['run']}")
                figures = read_figures(os.path.join(run_folder, settings["log"]), settings["figures"])
                for name in settings["figures"]:
                    table.append({"bench": bench, "corner": corner, "extraction": extraction, "figure": name,
                                  "value": figures[name], "command": shown(extraction, bench)})
    reference = {(row["bench"], row["corner"], row["figure"]): row["value"] for row in table if row["extraction"] == "c"}
    for row in table:
        row["change_from_c"] = (row["value"] - reference[row["bench"], row["corner"], row["figure"]]
                                if row["extraction"] == "rc" else None)
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in table:
            change = "" if row["change_from_c"] is None else f"{row['change_from_c']:.4g}"
            writer.writerow([row["bench"], row["corner"], row["extraction"], row["figure"], f"{row['value']:.6g}",
                             change, row["command"]])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--folder", default="build/signoff/rc_extraction", help="folder of the runs")
    parser.add_argument("--out", help="CSV to write (default runs/rc_extraction_DATE.csv)")
    parser.add_argument("--collect", action="store_true", help="read runs made before, run nothing")
    args = parser.parse_args(argv)
    out = args.out or f"runs/rc_extraction_{datetime.date.today():%Y-%m-%d}.csv"

    try:
        if not args.collect:
            run(args.signoff, args.folder)
        table = collect(args.folder)
    except RunError as error:
        print(f"rc_extraction: error: {error}", file=sys.stderr)
        return 2

    write_table(out, table)
    for row in table:
        if row["extraction"] == "rc":
            print(f"rc_extraction: {row['bench']:<7} {row['corner']:<10} {row['figure']:<18} "
                  f"{row['value']:10.4g} ({row['change_from_c']:+.4g} against capacitance only)")
    print(f"rc_extraction: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
