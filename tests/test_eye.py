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


def command(folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "eye.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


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
