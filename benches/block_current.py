#!/usr/bin/env python3
"""Worst deviation of the block currents from their design values."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"": "the corner's supply", "_108": "1.08 V", "_132": "1.32 V"}
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CurrentError(Exception):
    pass


def read_figures(path):
    """{name: [texts]} of the 'name = value' lines of a run log."""
    path = Path(path)
    if not path.is_file():
        raise CurrentError(f"{path}: file not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            figures.setdefault(match[1].lower(), []).append(match[2])
    return figures


def figure(figures, name):
    if name not in figures:
        raise CurrentError(f"{name} is missing")
    if len(set(figures[name])) > 1:
        raise CurrentError(f"{name} is printed more than once, as {', '.join(figures[name])}")
    try:
        value = float(figures[name][0])
    except ValueError:
        raise CurrentError(f"{name} is not a number: {figures[name][0]!r}") from None
    if not math.isfinite(value):
        raise CurrentError(f"{name} is not finite")
    return value


def deviations(figures, blocks):
    """(percent, block, supply suffix) of every covered block at every supply."""
    found = []
    for block in blocks:
        design = figure(figures, f"design_{block}_ma")
        if design <= 0:
            raise CurrentError(f"design_{block}_ma must be above 0, got {design:g}")
        for suffix in SUPPLIES:
            current = figure(figures, f"current_{block}{suffix}_ma")
            found.append((100 * (current / design - 1), block, suffix))
    return found


def worst(found):
    """The deviation of largest size, with its sign; the first one on a tie."""
    if not found:
        raise CurrentError("no block to judge")
    return max(found, key=lambda entry: abs(entry[0]))


def check_unprobed(figures, limit_ma):
    """Fail where the probes leave supply current unaccounted, as a block left out of the deck would."""
    for suffix, label in SUPPLIES.items():
        unprobed = figure(figures, f"unprobed_current{suffix}_ma")
        if abs(unprobed) > limit_ma:
            total = figure(figures, f"supply_current{suffix}_ma")
            raise CurrentError(f"at {label} the blocks listed leave {unprobed:.3f} mA of {total:.3f} mA unaccounted "
                               f"(at most {limit_ma:g} mA): a block is missing from the deck")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="run log of benches/block_current.sp (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--blocks", required=True, help="blocks with a design current, with commas between them")
    parser.add_argument("--unprobed-ma", type=float, default=0.05, help="most supply current left outside the probes")
    args = parser.parse_args(argv)
    log = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    blocks = [block.strip().lower() for block in args.blocks.split(",") if block.strip()]
    print(f"block_current: reading {log} for {', '.join(blocks)}")
    try:
        figures = read_figures(log)
        check_unprobed(figures, args.unprobed_ma)
        percent, block, suffix = worst(deviations(figures, blocks))
    except CurrentError as error:
        print(f"block_current: error: {error}", file=sys.stderr)
        return 1
    design = figure(figures, f"design_{block}_ma")
    print(f"block_current_spread_pct = {percent:.3f}")
    print(f"block_current_worst: {block} at {SUPPLIES[suffix]}, {percent:+.2f} % on {design:g} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
