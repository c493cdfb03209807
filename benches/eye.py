#!/usr/bin/env python3
"""Eye measurement of the channel output written by the eye bench."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402

UI = prbs.UI_PS * 1e-12
COMPARE_BITS = 254
PHASE_STEPS = 64
SLOPE_SPAN = 10e-12
STOP_TOLERANCE = 1e-12
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class EyeError(Exception):
    pass


def read_columns(path, columns):
    if not os.path.isfile(path):
        raise EyeError(f"{path}: file not found")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) < columns:
                raise EyeError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields[:columns]]
            except ValueError:
                raise EyeError(f"{path}:{number}: not a number: {text[:60]!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise EyeError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if not rows:
        raise EyeError(f"{path}: no data")
    return np.array(rows)


def read_wave(path):
    data = read_columns(path, 2)
    time, volts = data[:, 0], data[:, 1]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise EyeError(f"{path}: time is not strictly increasing")
    return time, volts


def read_noise(path):
    data = read_columns(path, 1)
    rms = data[-1, -1]
    if rms < 0:
        raise EyeError(f"{path}: negative RMS noise")
    return rms


def parse_time(text):
    number = text.strip().lower().rstrip("s")
    factor = SCALE.get(number[-1:], 1.0)
    if number[-1:] in SCALE:
        number = number[:-1]
    try:
        value = float(number) * factor
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive time: {text!r}")
    return value


def parse_lag(text):
    try:
        low, high = (int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected FIRST:LAST bits, got {text!r}") from None
    if low < 0 or high < low:
        raise argparse.ArgumentTypeError(f"empty lag range {text!r}")
    return low, high


def crossings(time, volts):
    # interpolate every sign change of the differential output
    above = volts > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def grid_phase(times):
    angle = 2 * np.pi * times / UI
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean / (2 * np.pi)) % 1.0 * UI


def measure(time, volts, noise_rms, bits=None, compare=COMPARE_BITS, stop=None, lags=None):
    if bits is None:
        bits = prbs.prbs7(prbs.RECORD_BITS)
    bits = np.array(bits)
    end = time[-1]

    # Refuse a record that stops early, because the compared window would slide back into start-up.
    if stop is not None and end < stop - STOP_TOLERANCE:
        raise EyeError(f"record stops at {end * 1e9:.3f} ns, short of the transient's {stop * 1e9:.3f} ns")

    start = end - (compare + 1) * UI
    if start < time[0]:
        raise EyeError(f"record of {(end - time[0]) * 1e9:.1f} ns is shorter than {compare + 1} unit intervals")

    # find the crossings in the compared window
    found = crossings(time, volts)
    found = found[(found >= start) & (found <= end)]
    if len(found) < 2:
        raise EyeError("fewer than two crossings in the compared window: the output does not toggle")

    # place the ideal grid on the mean crossing phase
    phase = grid_phase(found)
    base = start + ((phase - start) % UI)
    deviation = (found - phase + UI / 2) % UI - UI / 2
    jitter_pp = deviation.max() - deviation.min()

    # slice at the eye centre and align the transmitted pattern
    if len(bits) < compare:
        raise EyeError(f"pattern of {len(bits)} bits is shorter than the {compare} compared bits")
    index = np.arange(compare)
    sliced = np.interp(base + UI / 2 + index * UI, time, volts)
    centre = sliced > 0
    best_lag, best_agree = 0, -1
    for lag in range(len(bits) - compare + 1):
        agree = int(np.sum(centre == (bits[lag:lag + compare] == 1)))
        if agree > best_agree:
            best_lag, best_agree = lag, agree
    bit_errors = compare - best_agree
    if lags is not None and not lags[0] <= best_lag <= lags[1]:
        raise EyeError(f"pattern lag of {best_lag} bits is outside {lags[0]}:{lags[1]}")
    expected = bits[best_lag:best_lag + compare] == 1
    if expected.all() or not expected.any():
        raise EyeError("compared pattern holds one level only")

    # Take the eye height at the slicing phase alone, where the bit errors are counted and the serializer samples.
    height = sliced[expected].min() - sliced[~expected].max()

    # find the best of the phases across the unit interval
    best = -np.inf
    for step in range(PHASE_STEPS):
        samples = np.interp(base + (step / PHASE_STEPS) * UI + index * UI, time, volts)
        best = max(best, samples[expected].min() - samples[~expected].max())

    figures = {
        "bit_errors": bit_errors,
        "jitter_pp_ps": jitter_pp * 1e12,
        "eye_height_mv": height * 1e3,
        "eye_height_best_mv": best * 1e3,
    }

    # divide the output noise by the mean crossing slope
    if noise_rms is not None:
        slope = np.abs(np.interp(found + SLOPE_SPAN, time, volts) - np.interp(found - SLOPE_SPAN, time, volts)) / (2 * SLOPE_SPAN)
        figures["rj_rms_ps"] = noise_rms / np.mean(slope) * 1e12

    figures.update(compared_bits=compare, crossings=len(found), pattern_lag_bits=best_lag)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--wave", default="eye_wave.txt")
    parser.add_argument("--noise", default="eye_noise.txt", help="noise file, or none to leave the random jitter out")
    parser.add_argument("--pattern", choices=sorted(prbs.PATTERNS), default="prbs7", help="transmitted pattern")
    parser.add_argument("--compare", type=int, help=f"bits compared at the end of the record (default {COMPARE_BITS}, "
                        f"a whole period of {prbs.PRBS15_PERIOD} for prbs15)")
    parser.add_argument("--stop", type=parse_time, help="transient stop time that the record must reach, e.g. 235.2n")
    parser.add_argument("--lag", type=parse_lag, help="allowed pattern lag in bits, FIRST:LAST")
    args = parser.parse_args(argv)
    if args.compare is None:
        args.compare = prbs.PRBS15_PERIOD if args.pattern == "prbs15" else COMPARE_BITS
    if args.compare < 2:
        parser.error(f"--compare needs at least 2 bits, got {args.compare}")
    try:
        time, volts = read_wave(os.path.join(args.dir, args.wave))
        noise = None if args.noise == "none" else read_noise(os.path.join(args.dir, args.noise))
        print(f"eye: {len(time)} points, {(time[-1] - time[0]) * 1e9:.1f} ns")
        if noise is None:
            print("eye: no noise file, so the random jitter is left out")
        if args.stop is not None:
            print(f"eye: record must reach {args.stop * 1e9:.3f} ns")
        if args.lag is not None:
            print(f"eye: pattern lag must lie in {args.lag[0]}:{args.lag[1]} bits")
        bits = prbs.pattern_bits(args.pattern)
        figures = measure(time, volts, noise, bits=bits, compare=args.compare, stop=args.stop, lags=args.lag)
    except EyeError as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
