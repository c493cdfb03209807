#!/usr/bin/env python3
"""Jitter map of the equalizer codes"""
import argparse
import csv
import datetime
import json
import os
import re
import sys

from signoff_files import load_config, value_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = "extracted core, transistors"
COLUMNS = ["corner", "hf_code", "mf_code", "bit_errors", "jitter_pp_ps", "eye_height_mv",
           "eye_height_best_mv", "status", "source"]
BENCH = "eye"
FIGURES = ["bit_errors", "jitter_pp_ps", "eye_height_mv"]
NO_VALUE = re.compile(r"gave no value: at ([^,]+), (.+); see (\S+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class MapError(Exception):
    pass


def read_config(path):
    config = load_config(path, MapError)

    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise MapError(f"{path}: no [[corner]]")

    # map each row to the eye figure it reports
    rows, codes, height_min, jitter_max = {}, None, None, None
    for spec in config.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench != BENCH or figure not in FIGURES:
            continue
        rows[spec["name"]] = figure
        at = spec.get("at", {})
        grid = (list(at.get("hf_code", [])), list(at.get("mf_code", [])))
        if codes is None:
            codes = grid
        elif grid != codes:
            raise MapError(f"{path}: row {spec['name']} sweeps other codes than the rows before it")
        if figure == "eye_height_mv":
            height_min = spec.get("min")
        if figure == "jitter_pp_ps":
            jitter_max = spec.get("max")
    missing = sorted(set(FIGURES) - set(rows.values()))
    if missing:
        raise MapError(f"{path}: no row reports {', '.join(missing)}")
    if not codes[0] or not codes[1]:
        raise MapError(f"{path}: the rows sweep no hf_code and mf_code")
    if height_min is None or jitter_max is None:
        raise MapError(f"{path}: the eye height row needs a min and the jitter row a max")
    return {"corners": corners, "hf": codes[0], "mf": codes[1], "rows": rows,
            "height_min": float(height_min), "jitter_max": float(jitter_max)}


def parse_where(text):
    corner, *settings = text.split()
    values = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals:
            raise MapError(f"unexpected place {text!r}")
        values[name] = value
    try:
        codes = [float(values["hf_code"]), float(values["mf_code"])]
    except (KeyError, ValueError):
        raise MapError(f"place {text!r} names no hf_code and mf_code") from None
    if not all(code.is_integer() for code in codes):
        raise MapError(f"place {text!r} has a code that is no whole number")
    return corner, int(codes[0]), int(codes[1])


def read_values(path, rows):
    figures = {}
    for number, row, where, value in value_lines(path, rows, "the map's", MapError):
        key = parse_where(where)
        figure = rows[row]
        if figure in figures.setdefault(key, {}):
            raise MapError(f"{path}:{number}: second value of {row} at {where}")
        figures[key][figure] = value
    if not figures:
        raise MapError(f"{path}: holds no values")
    return figures


def read_reasons(path):
    if not os.path.isfile(path):
        raise MapError(f"{path}: not found, the run did not finish")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except ValueError as error:
        raise MapError(f"{path}: {error}") from None
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise MapError(f"{path}: no spec check")

    # Take each reason as the report words it. signoff names the first run
    # without a value under each row, so the others get theirs from their folder.
    reasons = {}
    texts = [item.get("text", "") for item in spec.get("items", [])] + spec.get("notes", [])
    for text in texts:
        found = NO_VALUE.search(text)
        if found:
            reasons.setdefault(parse_where(found.group(1)), found.group(2))
    return report, reasons


def read_printed(path):
    printed = {}
    if not os.path.isfile(path):
        return printed
    with open(path) as handle:
        for line in handle:
            found = PRINTED.match(line.strip())
            if found:
                printed[found.group(1)] = found.group(2)
    return printed


def run_folder(run, corner, hf, mf):
    # signoff writes codes from the configuration as 3, and those from the command line as 3.0
    prefixes = (f"{corner}_hf_code_{hf}_mf_code_{mf}_", f"{corner}_hf_code_{hf}.0_mf_code_{mf}.0_")
    folder = os.path.join(run, "spec", BENCH)
    names = sorted(name for name in os.listdir(folder) if name.startswith(prefixes)) if os.path.isdir(folder) else []
    if len(names) > 1:
        raise MapError(f"{folder}: {len(names)} run folders for {corner} hf_code={hf} mf_code={mf}")
    return os.path.join(folder, names[0]) if names else None


def failure(run, folder, reason):
    if reason:
        return f"failed: {reason}"
    if folder is None:
        return "failed: no run folder, the sweep did not reach this pair"
    post = os.path.join(folder, "post.log")
    if os.path.isfile(post):
        with open(post) as handle:
            errors = [line.strip() for line in handle if "error:" in line.lower()]
        if errors:
            return f"failed: {errors[-1]}"
        return f"failed: gave no value, see {os.path.relpath(post, run)}"
    log = os.path.relpath(os.path.join(folder, "run.log"), run)
    return f"failed: gave no value and its post script did not run (signoff names only the first such run), see {log}"


def collect(run, config):
    figures = read_values(os.path.join(run, "spec", "values.csv"), config["rows"])
    report, reasons = read_reasons(os.path.join(run, "report.json"))

    expected = {(corner, hf, mf) for corner in config["corners"] for hf in config["hf"] for mf in config["mf"]}
    stray = sorted(set(figures) - expected)
    if stray:
        raise MapError(f"values at {stray[0]} lie outside the map's corners and codes")

    # one line per corner and pair, failures too
    table = []
    for corner in config["corners"]:
        for hf in config["hf"]:
            for mf in config["mf"]:
                key = (corner, hf, mf)
                values = figures.get(key, {})
                folder = run_folder(run, corner, hf, mf)
                line = {"corner": corner, "hf_code": hf, "mf_code": mf, "source": SOURCE}
                missing = [figure for figure in FIGURES if figure not in values]
                if len(missing) == len(FIGURES):
                    line["status"] = failure(run, folder, reasons.get(key))
                    table.append(line)
                    continue
                if missing:
                    line["status"] = f"failed: the run gave no {', '.join(missing)}"
                    table.append(line)
                    continue

                # The best-phase height is no row's figure, so read it where the post script printed it.
                printed = read_printed(os.path.join(folder, "post.log")) if folder else {}
                try:
                    best = float(printed["eye_height_best_mv"])
                except (KeyError, ValueError):
                    raise MapError(f"{corner} hf_code={hf} mf_code={mf}: values.csv has figures, "
                                   f"but no eye_height_best_mv was printed in its run folder") from None
                line.update(bit_errors=int(values["bit_errors"]), jitter_pp_ps=values["jitter_pp_ps"],
                            eye_height_mv=values["eye_height_mv"], eye_height_best_mv=best)
                errors = line["bit_errors"]
                line["status"] = "ok" if errors == 0 else f"failed: {errors} bit errors"
                table.append(line)
    return report, table


def usable(line, height_min):
    return line["status"] == "ok" and line["eye_height_mv"] >= height_min


def best_pair(table, corner, height_min):
    candidates = [line for line in table if line["corner"] == corner and usable(line, height_min)]
    if not candidates:
        return None
    return min(candidates, key=lambda line: (line["jitter_pp_ps"], -line["eye_height_mv"]))


def describe(line):
    if "jitter_pp_ps" not in line:
        return line["status"]
    return (f"{line['bit_errors']} bit errors, {line['jitter_pp_ps']:.1f} ps, "
            f"{line['eye_height_mv']:.1f} mV ({line['eye_height_best_mv']:.1f} mV at the best phase), {line['status']}")


def print_best(table, config):
    lookup = {(line["corner"], line["hf_code"], line["mf_code"]): line for line in table}
    for corner in config["corners"]:
        lines = [line for line in table if line["corner"] == corner]
        failed = sum(line["status"] != "ok" for line in lines)
        print(f"jitter_map: {corner}: {len(lines)} pairs, {failed} failed")
        best = best_pair(table, corner, config["height_min"])
        if best is None:
            print(f"jitter_map: {corner}: no pair has zero bit errors and {config['height_min']:g} mV")
            continue
        hf, mf = best["hf_code"], best["mf_code"]
        print(f"jitter_map: {corner}: best hf_code={hf} mf_code={mf}: {describe(best)}")
        for name, neighbour in (("hf", (hf - 1, mf)), ("hf", (hf + 1, mf)), ("mf", (hf, mf - 1)), ("mf", (hf, mf + 1))):
            line = lookup.get((corner, *neighbour))
            text = describe(line) if line else "outside the map"
            print(f"jitter_map: {corner}:   hf_code={neighbour[0]} mf_code={neighbour[1]}: {text}")


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for line in table:
            writer.writerow({key: format_cell(line.get(key)) for key in COLUMNS})


def format_cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def write_run(path, run, report, table, wall_s, cores, note=None):
    verdict = report.get("verdict", "not given")
    spec_s = report.get("checks", {}).get("spec", {}).get("seconds")
    failed = sum(line["status"] != "ok" for line in table)
    lines = [
        f"run = {run}",
        f"verdict = {verdict}",
        f"wall_s = {format(wall_s, 'g') if wall_s is not None else 'not given'}",
        f"cores = {cores if cores is not None else 'not given'}",
        f"spec_check_s = {spec_s if spec_s is not None else 'not given'}",
        f"pairs = {len(table)}",
        f"pairs_failed = {failed}",
        f"source = {SOURCE}",
    ]
    if note:
        lines.append(f"note = {note}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def draw(table, corner, config, source, path):
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import plots

    lines = [dict(line, usable=usable(line, config["height_min"])) for line in table if line["corner"] == corner]
    try:
        plots.jitter_map(lines, corner, config, best_pair(table, corner, config["height_min"]), source, path)
    except plots.PlotError as error:
        raise MapError(str(error)) from None


def shown(path):
    path = os.path.abspath(path)
    inside = os.path.commonpath([path, ROOT]) == ROOT
    return os.path.relpath(path, ROOT) if inside else path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "jitter_map"),
                        help="run folder of signoff run sweeps/jitter_map.toml")
    parser.add_argument("--config", default=os.path.join(ROOT, "sweeps", "jitter_map.toml"))
    parser.add_argument("--wall-s", type=float, help="wall time of the run in seconds")
    parser.add_argument("--cores", type=int, help="cores the run was given")
    parser.add_argument("--note", help="a line on how the run was made, for the run record")
    parser.add_argument("--runs", default=os.path.join(ROOT, "runs"), help="folder for the CSV")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"), help="folder for the heat maps")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    parser.add_argument("--no-plots", action="store_true", help="write the CSV and print, draw nothing")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        print(f"jitter_map: reading {args.run}")
        report, table = collect(args.run, config)
    except MapError as error:
        print(f"jitter_map: error: {error}", file=sys.stderr)
        return 1

    # write the table and the run's record
    name = f"jitter_map_{args.date}"
    table_path = os.path.join(args.runs, f"{name}.csv")
    write_table(table_path, table)
    print(f"jitter_map: wrote {table_path}")
    run_path = os.path.join(args.runs, f"{name}_run.txt")
    write_run(run_path, shown(args.run), report, table, args.wall_s, args.cores, args.note)
    print(f"jitter_map: wrote {run_path}")

    print_best(table, config)

    if args.no_plots:
        return 0
    try:
        for corner in config["corners"]:
            draw(table, corner, config, shown(table_path), os.path.join(args.doc, f"jitter_map_{corner}.png"))
    except MapError as error:
        print(f"jitter_map: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
