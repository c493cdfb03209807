#!/usr/bin/env python3
"""Eye comparison of the two bench cables"""
import argparse
import csv
import datetime
import os
import sys

from signoff_files import load_config, value_lines

CABLES = {"eye": "bridged-T", "eye_ladder": "ladder"}
REFERENCE = "bridged-T"
FIGURES = ["bit_errors", "jitter_pp_ps", "eye_height_mv"]
COLUMNS = ["corner", "cable", "bit_errors", "jitter_pp_ps", "eye_height_mv", "jitter_change_ps",
           "eye_height_change_mv", "within_limits", "run_wall_s", "run"]
JITTER_LIMIT_PS = 10.0
HEIGHT_LIMIT_MV = 10.0


class CompareError(Exception):
    pass


def read_config(path):
    config = load_config(path, CompareError)

    # map each row to its cable and figure
    rows = {}
    for spec in config.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench in CABLES and figure in FIGURES:
            rows[spec["name"]] = (CABLES[bench], figure)
    for cable in CABLES.values():
        for figure in FIGURES:
            if (cable, figure) not in rows.values():
                raise CompareError(f"{path}: no row reports {figure} on the {cable} cable")
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise CompareError(f"{path}: no [[corner]]")
    return rows, corners


def read_values(path, rows):
    figures = {}
    for number, row, where, value in value_lines(path, rows, "the comparison's", CompareError):
        corner = where.split()[0]
        cable, figure = rows[row]
        place = figures.setdefault((corner, cable), {})
        if figure in place:
            raise CompareError(f"{path}:{number}: second value of {row} at {where}")
        place[figure] = value
    return figures


def run_wall_time(folder):
    # from the deck's command line, written as the run starts, to the last write of its log
    start, end = os.path.join(folder, "run.log.cmd"), os.path.join(folder, "run.log")
    for path in (start, end, os.path.join(folder, "post.log")):
        if not os.path.isfile(path):
            raise CompareError(f"{path}: not found, the run did not finish")
    return os.path.getmtime(end) - os.path.getmtime(start)


def compare(run, config, corners, swing):
    rows, config_corners = read_config(config)
    corners = corners or config_corners
    figures = read_values(os.path.join(run, "spec", "values.csv"), rows)

    table = []
    for corner in corners:
        for bench, cable in CABLES.items():
            place = figures.get((corner, cable), {})
            missing = [figure for figure in FIGURES if figure not in place]
            if missing:
                raise CompareError(f"no {', '.join(missing)} on the {cable} cable at {corner}")
            folder = os.path.join(run, "spec", bench, f"{corner}_source_vpp_{swing}")
            table.append({"corner": corner, "cable": cable, **place, "run_wall_s": run_wall_time(folder)})

    # ladder against bridged-T at each corner
    for entry in table:
        base = next(item for item in table if item["corner"] == entry["corner"] and item["cable"] == REFERENCE)
        entry["jitter_change_ps"] = entry["jitter_pp_ps"] - base["jitter_pp_ps"]
        entry["eye_height_change_mv"] = entry["eye_height_mv"] - base["eye_height_mv"]
        entry["within_limits"] = ("yes" if abs(entry["jitter_change_ps"]) <= JITTER_LIMIT_PS
                                  and abs(entry["eye_height_change_mv"]) <= HEIGHT_LIMIT_MV else "no")
    return table


def write_table(path, table, run_text):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for entry in table:
            writer.writerow([
                entry["corner"], entry["cable"], f"{entry['bit_errors']:g}", f"{entry['jitter_pp_ps']:.2f}",
                f"{entry['eye_height_mv']:.2f}", f"{entry['jitter_change_ps']:.2f}",
                f"{entry['eye_height_change_mv']:.2f}", entry["within_limits"], f"{entry['run_wall_s']:.0f}", run_text,
            ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/cable_compare", help="folder of the signoff sim run")
    parser.add_argument("--config", default="sweeps/cable_compare.toml")
    parser.add_argument("--corners", help="corners, with commas between them (default: the configuration's)")
    parser.add_argument("--swing", default="0.2", help="source_vpp of the runs")
    parser.add_argument("--wall-s", type=int, required=True, help="wall time of the whole signoff sim run")
    parser.add_argument("--cores", type=int, required=True, help="cores the run was given")
    parser.add_argument("--out", help="CSV to write (default runs/cable_comparison_DATE.csv)")
    args = parser.parse_args(argv)
    out = args.out or f"runs/cable_comparison_{datetime.date.today():%Y-%m-%d}.csv"
    corners = args.corners.split(",") if args.corners else None

    try:
        print(f"cable_compare: reading {args.run}")
        table = compare(args.run, args.config, corners, args.swing)
    except CompareError as error:
        print(f"cable_compare: error: {error}", file=sys.stderr)
        return 2

    run_text = (f"make cable-compare (signoff sim {args.config} eye eye_ladder, source_vpp {args.swing}); "
                f"{len(table)} runs in {args.wall_s} s on {args.cores} cores")
    write_table(out, table, run_text)
    for entry in table:
        print(f"cable_compare: {entry['corner']:<11} {entry['cable']:<9} errors {entry['bit_errors']:g}, "
              f"jitter {entry['jitter_pp_ps']:7.2f} ps ({entry['jitter_change_ps']:+6.2f}), "
              f"eye height {entry['eye_height_mv']:7.2f} mV ({entry['eye_height_change_mv']:+6.2f}), "
              f"{entry['run_wall_s']:.0f} s")
    print(f"cable_compare: wrote {out}")

    # A difference beyond the limits, or a bit error, is a finding, so the exit status stays 0 for it.
    apart = sorted({entry["corner"] for entry in table if entry["within_limits"] == "no"})
    if apart:
        print(f"cable_compare: the cables differ by more than {JITTER_LIMIT_PS:g} ps or "
              f"{HEIGHT_LIMIT_MV:g} mV at {', '.join(apart)}")
    else:
        print(f"cable_compare: the cables agree within {JITTER_LIMIT_PS:g} ps and {HEIGHT_LIMIT_MV:g} mV at every corner")
    for entry in table:
        if entry["bit_errors"] != 0:
            print(f"cable_compare: {entry['bit_errors']:g} bit errors on the {entry['cable']} cable at {entry['corner']}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
