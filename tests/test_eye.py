"""Eye measurement against signals of known answer."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import eye  # noqa: E402
import prbs  # noqa: E402

UI = prbs.UI_PS * 1e-12
BITS = prbs.prbs7(prbs.RECORD_BITS)
DELAY = 29.3e-9
EDGE = 60e-12
STEP = 5e-12


def synthesize(shift=None, levels=None, amplitude=0.15, delay=DELAY, bits=BITS):
    """NRZ wave of the pattern with linear edges; shift(k, rising) moves edge k, levels(k) sets bit k's level."""
    end = (prbs.IDLE_UI + len(bits)) * UI + delay
    time = np.arange(0.0, end, STEP)
    volts = np.zeros_like(time)
    previous = 0.0
    for k, bit in enumerate(bits):
        level = (amplitude if bit else -amplitude) if levels is None else levels(k, bit)
        edge = (prbs.IDLE_UI + k) * UI + delay
        if shift is not None and level != previous:
            edge += shift(k, level > previous)
        # ramp from the previous level to this one, centred on the edge
        ramp = np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
        volts += (level - previous) * ramp
        previous = level
    return time, volts


def first(level, start):
    return next(k for k in range(start, len(BITS)) if BITS[k] == level)


def first_edge(start):
    return next(k for k in range(start, len(BITS)) if BITS[k] != BITS[k - 1])


def run(time, volts, noise=0.0):
    return eye.measure(time, volts, noise, bits=BITS)


def test_clean_eye_is_open_and_error_free():
    result = run(*synthesize())
    assert result["bit_errors"] == 0
    assert result["jitter_pp_ps"] < 1.0
    assert result["eye_height_mv"] == pytest.approx(300.0, abs=3.0)
    assert result["compared_bits"] == 254


def test_known_duty_cycle_distortion():
    # rising edges 12 ps late and falling edges 8 ps early give 20 ps peak to peak
    shift = lambda k, rising: 12e-12 if rising else -8e-12
    result = run(*synthesize(shift))
    assert result["jitter_pp_ps"] == pytest.approx(20.0, abs=1.0)
    assert result["bit_errors"] == 0


def test_swapped_edge_direction_gives_same_jitter():
    shift = lambda k, rising: -8e-12 if rising else 12e-12
    result = run(*synthesize(shift))
    assert result["jitter_pp_ps"] == pytest.approx(20.0, abs=1.0)


def test_single_late_edge_sets_peak_to_peak_in_either_position():
    # one edge 40 ps late, first near the start of the window, then near its end
    for target in (first_edge(60), first_edge(280)):
        shift = lambda k, rising, target=target: 40e-12 if k == target else 0.0
        result = run(*synthesize(shift))
        assert result["jitter_pp_ps"] == pytest.approx(40.0, abs=1.5), target


def test_known_vertical_opening():
    # ones at 150 mV but one at 100 mV, zeros at -150 mV but one at -120 mV
    one, zero = first(1, 100), first(0, 200)

    def levels(k, bit):
        if bit:
            return 0.100 if k == one else 0.150
        return -0.120 if k == zero else -0.150
    result = run(*synthesize(levels=levels))
    assert result["eye_height_mv"] == pytest.approx(220.0, abs=4.0)


def test_vertical_opening_with_dips_in_other_order():
    one, zero = first(1, 230), first(0, 80)

    def levels(k, bit):
        if bit:
            return 0.120 if k == one else 0.150
        return -0.100 if k == zero else -0.150
    result = run(*synthesize(levels=levels))
    assert result["eye_height_mv"] == pytest.approx(220.0, abs=4.0)


def test_half_amplitude_halves_height():
    result = run(*synthesize(amplitude=0.075))
    assert result["eye_height_mv"] == pytest.approx(150.0, abs=2.0)


def test_inverted_output_is_all_errors():
    time, volts = synthesize()
    result = run(time, -volts)
    assert result["bit_errors"] > 100


def test_one_flipped_bit_is_one_error():
    def levels(k, bit):
        if k == 150:
            bit = 1 - bit
        return 0.15 if bit else -0.15
    result = run(*synthesize(levels=levels))
    assert result["bit_errors"] == 1


def test_random_jitter_divides_noise_by_slope():
    # 300 mV swing over a 60 ps linear edge is 5 V/ns, so 1 mV RMS is 0.2 ps
    result = run(*synthesize(), noise=1e-3)
    assert result["rj_rms_ps"] == pytest.approx(0.2, rel=0.05)


def through_pole(amplitude, tau, delay=DELAY, bits=BITS):
    """NRZ wave with ideal edges through a first-order pole, exact at every sample; also returns the wave as a function."""
    starts = delay + (prbs.IDLE_UI + np.arange(len(bits))) * UI
    levels = np.where(np.array(bits) == 1, amplitude, -amplitude)
    boundary = np.zeros(len(bits) + 1)
    for k, level in enumerate(levels):
        boundary[k + 1] = level + (boundary[k] - level) * np.exp(-UI / tau)

    def wave(t):
        k = np.clip(np.floor((t - delay) / UI).astype(int) - prbs.IDLE_UI, -1, len(bits) - 1)
        inside = np.clip(k, 0, None)
        value = levels[inside] + (boundary[inside] - levels[inside]) * np.exp(-(t - starts[inside]) / tau)
        return np.where(k < 0, 0.0, value), k

    # crossing time within each bit that changes sign, from the exponential
    changing = np.sign(boundary[:-1]) * np.sign(levels) < 0
    crossing_times = starts[changing] + tau * np.log(1 - boundary[:-1][changing] / levels[changing])
    time = np.arange(0.0, starts[-1] + UI, STEP)
    return time, wave(time)[0], wave, crossing_times


def reference_heights(end, sample, crossing_times, compare=254):
    # place the grid on the circular mean of the exact crossings in the last compare + 1 unit intervals
    start = end - (compare + 1) * UI
    inside = crossing_times[(crossing_times >= start) & (crossing_times <= end)]
    angle = 2 * np.pi * inside / UI
    phase = (np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) % 1.0 * UI
    base = start + (phase - start) % UI

    def height(offset):
        values, ones = sample(base + offset + np.arange(compare) * UI)
        return values[ones].min() - values[~ones].max()
    return height(UI / 2), max(height(step / eye.PHASE_STEPS * UI) for step in range(eye.PHASE_STEPS))


def check_heights(label, result, at_slice, at_best):
    print(f"{label}: slicing {result['eye_height_mv']:.2f} mV against {at_slice * 1e3:.2f}, "
          f"best {result['eye_height_best_mv']:.2f} mV against {at_best * 1e3:.2f}")
    assert result["bit_errors"] == 0
    assert result["eye_height_mv"] == pytest.approx(at_slice * 1e3, abs=1.0)
    assert result["eye_height_best_mv"] == pytest.approx(at_best * 1e3, abs=1.0)


def test_height_at_slicing_phase_through_pole():
    # 177 mVpp through a 250 ps pole: the eye peaks late in the bit, well after the slicing phase
    time, volts, wave, crossing_times = through_pole(0.0885, 250e-12)

    def sample(t):
        values, k = wave(t)
        return values, np.array(BITS)[k] == 1
    at_slice, at_best = reference_heights(time[-1], sample, crossing_times)
    assert at_best - at_slice > 15e-3
    check_heights("pole", run(time, volts), at_slice, at_best)


def test_height_at_slicing_phase_through_reversed_pole():
    # the same wave played backwards, so that the eye peaks early in the bit
    time, volts, wave, crossing_times = through_pole(0.0885, 250e-12)
    first = DELAY + prbs.IDLE_UI * UI
    end = time[-1] + STEP
    reversed_time = np.arange(0.0, end - first, STEP)

    def sample(t):
        values, k = wave(end - t)
        return values, np.array(BITS)[k] == 1
    at_slice, at_best = reference_heights(reversed_time[-1], sample, end - crossing_times)
    assert at_best - at_slice > 15e-3
    result = eye.measure(reversed_time, sample(reversed_time)[0], 0.0, bits=BITS[::-1])
    check_heights("reversed pole", result, at_slice, at_best)


def test_clean_eye_best_equals_slicing_height():
    result = run(*synthesize())
    assert result["eye_height_best_mv"] == pytest.approx(300.0, abs=3.0)


def test_full_record_meets_its_stop_time():
    time, volts = synthesize()
    result = eye.measure(time, volts, 0.0, bits=BITS, stop=time[-1], lags=(45, 45))
    assert result["pattern_lag_bits"] == 45
    assert result["bit_errors"] == 0


def test_truncated_record_fails():
    # 20 ns cut still leaves 255 unit intervals, so only the stop time catches it
    time, volts = synthesize()
    stop = time[-1]
    keep = time < stop - 20e-9
    assert run(time[keep], volts[keep])["pattern_lag_bits"] < 30
    with pytest.raises(eye.EyeError, match="short of"):
        eye.measure(time[keep], volts[keep], 0.0, bits=BITS, stop=stop)


def test_lag_outside_range_fails_on_either_side():
    time, volts = synthesize()
    for lags in ((40, 44), (46, 50)):
        with pytest.raises(eye.EyeError, match="lag of 45 bits is outside"):
            eye.measure(time, volts, 0.0, bits=BITS, lags=lags)


def test_truncated_record_leaves_lag_range():
    time, volts = synthesize()
    keep = time < time[-1] - 20e-9
    with pytest.raises(eye.EyeError, match="outside 43:47"):
        eye.measure(time[keep], volts[keep], 0.0, bits=BITS, lags=(43, 47))


def test_stuck_output_fails():
    time = np.arange(0.0, 260e-9, STEP)
    with pytest.raises(eye.EyeError, match="does not toggle"):
        run(time, np.full_like(time, 0.1))


def test_short_record_fails():
    time, volts = synthesize()
    keep = time < 100e-9
    with pytest.raises(eye.EyeError, match="shorter"):
        run(time[keep], volts[keep])


def write_run(folder, wave_text, noise_text="1e-4 1e-4\n"):
    (folder / "eye_wave.txt").write_text(wave_text)
    (folder / "eye_noise.txt").write_text(noise_text)


def command(folder, *options):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "eye.py"), "--dir", str(folder), *options],
                          capture_output=True, text=True)


def wave_text(time, volts):
    return "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time[::5], volts[::5]))


def test_command_prints_figures(tmp_path):
    time, volts = synthesize()
    lines = "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time[::5], volts[::5]))
    write_run(tmp_path, lines)
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["bit_errors"]) == 0
    assert float(figures["eye_height_mv"]) == pytest.approx(300.0, abs=3.0)


@pytest.mark.parametrize("wave, reason", [
    (None, "not found"),
    ("", "no data"),
    ("0.0 0.1\n1e-12 oops\n", "not a number"),
    ("0.0\n1e-12\n", "columns"),
    ("0.0 0.1\n0.0 0.2\n1e-12 0.1\n", "increasing"),
])
def test_bad_wave_file_fails(tmp_path, wave, reason):
    if wave is None:
        (tmp_path / "eye_noise.txt").write_text("1e-4 1e-4\n")
    else:
        write_run(tmp_path, wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr


def test_missing_noise_file_fails(tmp_path):
    time, volts = synthesize()
    (tmp_path / "eye_wave.txt").write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time[::5], volts[::5])))
    result = command(tmp_path)
    assert result.returncode != 0
    assert "eye_noise.txt" in result.stderr


def test_command_checks_stop_and_lag(tmp_path):
    time, volts = synthesize()
    write_run(tmp_path, wave_text(time, volts))
    stop = f"{time[::5][-1] * 1e9:.4f}n"
    result = command(tmp_path, "--stop", stop, "--lag", "44:46")
    assert result.returncode == 0, result.stderr
    assert "pattern_lag_bits = 45" in result.stdout
    assert "eye_height_best_mv = " in result.stdout


def test_command_without_noise_file_leaves_random_jitter_out(tmp_path):
    time, volts = synthesize()
    (tmp_path / "eye_wave.txt").write_text(wave_text(time, volts))
    result = command(tmp_path, "--noise", "none")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert "rj_rms_ps" not in figures
    assert int(figures["bit_errors"]) == 0
    assert float(figures["eye_height_mv"]) == pytest.approx(300.0, abs=3.0)


def corner_wave(bits, amplitude=0.15, delay=DELAY):
    """NRZ wave with linear edges given by its corners alone, which the measurement interpolates exactly."""
    points = np.array(prbs.pwl_points(bits, edge_ps=EDGE * 1e12))
    time = np.concatenate(([0.0], points[:, 0] * 1e-12 + delay, [(prbs.IDLE_UI + len(bits)) * UI + delay]))
    volts = amplitude * np.concatenate(([0.0], points[:, 1], [points[-1, 1]]))
    return time, volts


@pytest.mark.parametrize("flipped, errors", [(None, 0), (50000, 1)])
def test_prbs15_compares_whole_period(tmp_path, flipped, errors):
    bits = prbs.pattern_bits("prbs15")
    if flipped is not None:
        bits = list(bits)
        bits[flipped] = 1 - bits[flipped]
    time, volts = corner_wave(bits)
    (tmp_path / "eye_wave.txt").write_text("".join(f"{t:.12e} {v:.6e}\n" for t, v in zip(time, volts)))
    result = command(tmp_path, "--pattern", "prbs15", "--noise", "none")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["compared_bits"]) == prbs.PRBS15_PERIOD
    assert int(figures["bit_errors"]) == errors
    assert float(figures["jitter_pp_ps"]) < 1.0
    assert "rj_rms_ps" not in figures
    if flipped is None:
        assert float(figures["eye_height_mv"]) == pytest.approx(300.0, abs=1.0)


@pytest.mark.parametrize("options, reason", [
    (["--stop", "300n"], "short of"),
    (["--lag", "40:44"], "outside 40:44"),
])
def test_command_fails_short_record_or_wrong_lag(tmp_path, options, reason):
    time, volts = synthesize()
    write_run(tmp_path, wave_text(time, volts))
    result = command(tmp_path, *options)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "bit_errors" not in result.stdout


@pytest.mark.parametrize("options", [
    ["--stop", "abc"],
    ["--stop", "-5n"],
    ["--lag", "46:38"],
    ["--lag", "42"],
    ["--lag", "a:b"],
    ["--pattern", "prbs9"],
    ["--compare", "0"],
])
def test_command_refuses_garbled_options(tmp_path, options):
    time, volts = synthesize()
    write_run(tmp_path, wave_text(time, volts))
    result = command(tmp_path, *options)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


def test_stop_time_suffixes():
    assert eye.parse_time("235.2n") == pytest.approx(235.2e-9)
    assert eye.parse_time("469.55ns") == pytest.approx(469.55e-9)
    assert eye.parse_time("2.352e-7") == pytest.approx(235.2e-9)
    assert eye.parse_lag("38:46") == (38, 46)
