#!/usr/bin/env python3
"""Worst deviation of the block currents from their design values."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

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
    """(percent, block) of every covered block."""
    found = []
    for block in blocks:
        design = figure(figures, f"design_{block}_ma")
        if design <= 0:
            raise CurrentError(f"design_{block}_ma must be above 0, got {design:g}")
        current = figure(figures, f"current_{block}_ma")
        found.append((100 * (current / design - 1), block))
    return found


def worst(found):
    """The deviation of largest size, with its sign; the first one on a tie."""
    if not found:
        raise CurrentError("no block to judge")
    return max(found, key=lambda entry: abs(entry[0]))


def check_unprobed(figures, limit_ma):
    """Fail where the probes leave supply current unaccounted, as a block left out of the deck would."""
    unprobed = figure(figures, "unprobed_current_ma")
    if abs(unprobed) > limit_ma:
        total = figure(figures, "supply_current_ma")
        raise CurrentError(f"the blocks listed leave {unprobed:.3f} mA of {total:.3f} mA unaccounted "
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
        percent, block = worst(deviations(figures, blocks))
        supply = figure(figures, "supply_volts")
    except CurrentError as error:
        print(f"block_current: error: {error}", file=sys.stderr)
        return 1
    design = figure(figures, f"design_{block}_ma")
    print(f"block_current_spread_pct = {percent:.3f}")
    print(f"block_current_worst: {block} at {supply:.2f} V, {percent:+.2f} % on {design:g} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
