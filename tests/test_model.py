"""Real-number channel model against responses of known answer."""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
RUNNER = os.path.join(HERE, "..", "model", "run_model.py")
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import prbs  # noqa: E402

UI = prbs.UI_PS * 1e-12
DT = UI / 64
IDLE_UI = 2
PULSE_LENGTH = 40 * 64
FAR_HZ = 1e18
HUGE_CLIP = 1e3
COLUMNS = ("time", "vdiff", "ctle_in", "hf_out", "mf_out", "la1_out", "la2_in", "la2_out", "la3_out", "drv_out",
           "v_corr", "sensed")

# PRBS7 from its all-ones seed opens with six zeros, a step of -1 over six unit intervals
STEP_BITS = 6
STEP_START = IDLE_UI * 64


def transparent(**changes):
    params = {
        "ui_s": UI, "samples_per_ui": 64, "idle_ui": IDLE_UI,
        "hf_gain": 1, "hf_zero_hz": 1e9, "hf_pole1_hz": 1e9, "hf_pole2_hz": FAR_HZ,
        "hf_zero2_hz": 1e9, "hf_pole3_hz": 1e9,
        "mf_gain": 1, "mf_zero_hz": 1e9, "mf_pole1_hz": 1e9, "mf_pole2_hz": FAR_HZ,
        "mf_zero2_hz": 1e9, "mf_pole3_hz": 1e9,
        "la1_gain": 1, "la1_clip_v": HUGE_CLIP, "la1_pole_hz": FAR_HZ, "inject_zero_hz": 1e9, "inject_pole_hz": 1e9,
        "la2_gain": 1, "la2_clip_v": HUGE_CLIP, "la2_pole_hz": FAR_HZ,
        "la3_gain": 1, "la3_clip_v": HUGE_CLIP, "la3_pole_hz": FAR_HZ,
        "drv_gain": 1, "drv_clip_v": HUGE_CLIP, "drv_pole_hz": FAR_HZ,
        "loop_ugf_hz": 0, "loop_sense_pole_hz": FAR_HZ, "loop_offset_v": 0,
    }
    params.update(changes)
    return params


def one_ui_pulse(amplitude):
    pulse = np.zeros(PULSE_LENGTH)
    pulse[:64] = amplitude
    return pulse


def params_text(params):
    return "".join(f"{name} {value!r}\n" for name, value in params.items())


def runner(*options):
    return subprocess.run([sys.executable, RUNNER, *options], capture_output=True, text=True)


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_build")
    result = runner("--compile-only", "--build", str(folder))
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout)
    return str(folder)


def play(build, folder, params, pulse, bits=None, pattern="prbs7", trace=True, load=True):
    params_path, pulse_path, wave = folder / "params.txt", folder / "pulse.txt", folder / "wave.txt"
    params_path.write_text(params_text(params))
    pulse_path.write_text("".join(f"{float(value)!r}\n" for value in pulse))
    options = ["--params", str(params_path), "--pulse", str(pulse_path), "--pattern", pattern, "--build", build,
               "--out", str(wave), "--no-compile"]
    if bits is not None:
        options += ["--bits", str(bits)]
    if trace:
        options.append("--trace")
    result = runner(*options)
    assert result.returncode == 0, result.stdout + result.stderr
    if not load:
        return None, result
    data = np.loadtxt(wave)
    return {name: data[:, index] for index, name in enumerate(COLUMNS[:data.shape[1]])}, result


def ramp_step_response(time, tau, start):
    """Exact response of a unit-gain pole to an input that ramps from 0 to 1 over the sample before start."""
    after = time - start
    return np.where(after >= 0, 1 - tau / DT * np.exp(-after / tau) * (1 - math.exp(-DT / tau)), np.nan)


def fitted_tau(time, fraction_left):
    keep = (fraction_left > 1e-4) & (fraction_left < 0.5)
    slope = np.polyfit(time[keep], np.log(fraction_left[keep]), 1)[0]
    return -1 / slope


def test_wave_has_one_sample_a_step_and_ends_on_last_bit(build, tmp_path):
    wave, result = play(build, tmp_path, transparent(), one_ui_pulse(0.1), bits=20, trace=False)
    assert len(wave) == 2
    assert len(wave["time"]) == (IDLE_UI + 20) * 64 + 1
    assert np.all(np.diff(wave["time"]) > 0)
    assert wave["time"] == pytest.approx(np.arange(len(wave["time"])) * DT, rel=1e-11, abs=1e-22)
    assert wave["time"][-1] == pytest.approx((IDLE_UI + 20) * UI)
    # the sign-off tool reads every line with '=' as a figure
    assert "=" not in result.stdout
    print(result.stdout)


def test_bits_play_after_idle_with_their_sign(build, tmp_path):
    wave, _ = play(build, tmp_path, transparent(), one_ui_pulse(0.1), bits=40)
    bits = np.array(prbs.prbs7(40))
    centres = (IDLE_UI + np.arange(40)) * 64 + 32
    assert wave["ctle_in"][centres] == pytest.approx(np.where(bits == 1, 0.1, -0.1), abs=1e-12)
    assert np.all(wave["ctle_in"][:STEP_START] == 0)
    assert wave["vdiff"] == pytest.approx(wave["ctle_in"], abs=1e-6)


def test_known_pulse_gives_its_convolution(build, tmp_path):
    generator = np.random.default_rng(11)
    pulse = generator.normal(0.0, 0.05, PULSE_LENGTH) * np.exp(-np.arange(PULSE_LENGTH) / 600)
    count = 30
    wave, _ = play(build, tmp_path, transparent(), pulse, bits=count)
    impulses = np.zeros(len(wave["time"]))
    impulses[(IDLE_UI + np.arange(count)) * 64] = np.where(np.array(prbs.prbs7(count)) == 1, 1.0, -1.0)
    expected = np.convolve(impulses, pulse)[:len(impulses)]
    print(f"fir: largest difference {np.abs(wave['ctle_in'] - expected).max():.3g} V")
    assert wave["ctle_in"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name, pole_hz", [
    ("la1_pole_hz", 1e9),
    ("la2_pole_hz", 3e9),
    ("la3_pole_hz", 5e9),
    ("drv_pole_hz", 10e9),
    ("hf_pole2_hz", 2e9),
    ("mf_pole2_hz", 10e9),
])
def test_step_through_one_pole_gives_its_exponential(build, tmp_path, name, pole_hz):
    amplitude = 1e-3
    wave, _ = play(build, tmp_path, transparent(**{name: pole_hz}), one_ui_pulse(amplitude), bits=STEP_BITS)
    tau = 1 / (2 * math.pi * pole_hz)
    time, response = wave["time"], wave["vdiff"] / -amplitude
    window = slice(STEP_START, STEP_START + STEP_BITS * 64)
    read_back = fitted_tau(time[window], 1 - response[window])
    print(f"{name}: time constant {read_back * 1e12:.3f} ps against {tau * 1e12:.3f} ps")
    assert read_back == pytest.approx(tau, rel=0.01)
    exact = ramp_step_response(time, tau, STEP_START * DT)
    assert response[window] == pytest.approx(exact[window], abs=1e-6)


def test_ctle_zero_gives_direct_step_then_pole(build, tmp_path):
    # zero at 200 MHz under a 1 GHz pole: the step jumps to gain x 5, then settles to the gain
    amplitude, gain, zero_hz, pole_hz = 1e-3, 2.0, 200e6, 1e9
    params = transparent(hf_gain=gain, hf_zero_hz=zero_hz, hf_pole1_hz=pole_hz)
    wave, _ = play(build, tmp_path, params, one_ui_pulse(amplitude), bits=STEP_BITS)
    direct = pole_hz / zero_hz
    low = ramp_step_response(wave["time"], 1 / (2 * math.pi * pole_hz), STEP_START * DT)
    expected = gain * (direct + (1 - direct) * low)
    window = slice(STEP_START, STEP_START + STEP_BITS * 64)
    response = wave["hf_out"][window] / -amplitude
    print(f"ctle: step jumps to {response[0]:.3f} and ends at {response[-1]:.4f}")
    assert response[0] == pytest.approx(gain * direct, rel=0.05)
    assert response[-1] == pytest.approx(gain, rel=1e-3)
    assert response == pytest.approx(expected[window], abs=1e-6)


def test_ctle_second_pair_gives_direct_step_then_settles(build, tmp_path):
    # second zero at 100 MHz under a pole at 300 MHz: the mf step jumps to gain x 3, then settles to the gain
    amplitude, gain, zero_hz, pole_hz = 1e-3, 0.5, 100e6, 300e6
    params = transparent(mf_gain=gain, mf_zero2_hz=zero_hz, mf_pole3_hz=pole_hz)
    wave, _ = play(build, tmp_path, params, one_ui_pulse(amplitude), bits=STEP_BITS)
    direct = pole_hz / zero_hz
    low = ramp_step_response(wave["time"], 1 / (2 * math.pi * pole_hz), STEP_START * DT)
    expected = gain * (direct + (1 - direct) * low)
    window = slice(STEP_START, STEP_START + STEP_BITS * 64)
    response = wave["mf_out"][window] / -amplitude
    print(f"ctle second pair: step jumps to {response[0]:.3f} and ends at {response[-1]:.4f}")
    assert response[0] == pytest.approx(gain * direct, rel=0.05)
    assert response[-1] == pytest.approx(gain, rel=1e-3)
    assert response == pytest.approx(expected[window], abs=1e-6)


def test_inject_shelf_steps_down_to_its_ratio(build, tmp_path):
    # zero at 120 MHz over a pole at 100 MHz: la2's input jumps to 5/6 of la1's step, then settles to it
    amplitude, zero_hz, pole_hz = 1e-3, 120e6, 100e6
    params = transparent(inject_zero_hz=zero_hz, inject_pole_hz=pole_hz)
    wave, _ = play(build, tmp_path, params, one_ui_pulse(amplitude), bits=STEP_BITS)
    direct = pole_hz / zero_hz
    low = ramp_step_response(wave["time"], 1 / (2 * math.pi * pole_hz), STEP_START * DT)
    expected = direct + (1 - direct) * low
    window = slice(STEP_START, STEP_START + STEP_BITS * 64)
    response = wave["la2_in"][window] / -amplitude
    print(f"inject: step jumps to {response[0]:.4f} and reaches {response[-1]:.4f}")
    assert response[0] == pytest.approx(direct, rel=0.01)
    assert response == pytest.approx(expected[window], abs=1e-6)


@pytest.mark.parametrize("stage", ["la1", "la2", "la3", "drv"])
def test_limiter_gain_and_clip_read_back(build, tmp_path, stage):
    gain, clip = 4.0, 0.3
    params = transparent(**{f"{stage}_gain": gain, f"{stage}_clip_v": clip})
    column = f"{stage}_out"
    levels = {}
    for amplitude in (1e-4, clip / gain, 1.0):
        wave, _ = play(build, tmp_path, params, one_ui_pulse(amplitude), bits=STEP_BITS)
        levels[amplitude] = -wave[column][STEP_START + STEP_BITS * 64 - 1]
    print(f"{stage}: small-signal gain {levels[1e-4] / 1e-4:.4f}, clip {levels[1.0]:.4f} V")
    assert levels[1e-4] / 1e-4 == pytest.approx(gain, rel=1e-3)
    assert levels[clip / gain] == pytest.approx(clip * math.tanh(1.0), rel=1e-6)
    assert levels[1.0] == pytest.approx(clip, rel=1e-3)


def test_limiters_follow_each_other_in_order(build, tmp_path):
    # small signal through la1 x 2, la2 x 3, la3 x 5 and the driver x 1.5
    amplitude = 1e-5
    params = transparent(la1_gain=2.0, la2_gain=3.0, la3_gain=5.0, drv_gain=1.5)
    wave, _ = play(build, tmp_path, params, one_ui_pulse(amplitude), bits=STEP_BITS)
    end = STEP_START + STEP_BITS * 64 - 1
    gains = {column: wave[column][end] / -amplitude for column in ("la1_out", "la2_out", "la3_out", "vdiff")}
    print("cascade: " + ", ".join(f"{column} {gain:.4f}" for column, gain in gains.items()))
    assert gains == pytest.approx({"la1_out": 2.0, "la2_out": 6.0, "la3_out": 30.0, "vdiff": 45.0}, rel=1e-4)


def test_integrator_ramps_at_its_set_rate(build, tmp_path):
    # la2, la3 and the driver saturate, so the sensed output is constant and the loop is open for the step
    ugf_hz, la2_gain, la3_gain, drv_gain, drv_clip = 1e8, 50.0, 4.0, 2.0, 0.4
    params = transparent(loop_ugf_hz=ugf_hz, la2_gain=la2_gain, la2_clip_v=0.5, la3_gain=la3_gain, la3_clip_v=0.25,
                         drv_gain=drv_gain, drv_clip_v=drv_clip)
    wave, _ = play(build, tmp_path, params, one_ui_pulse(0.1), bits=STEP_BITS)
    window = slice(STEP_START + 4, STEP_START + STEP_BITS * 64 - 1)
    sensed = wave["sensed"][window]
    assert np.ptp(sensed) < 1e-6
    expected = -2 * math.pi * ugf_hz / (la2_gain * la3_gain * drv_gain) * sensed.mean()
    rate = np.polyfit(wave["time"][window], wave["v_corr"][window], 1)[0]
    print(f"loop: v_corr ramps at {rate:.5g} V/s against {expected:.5g} V/s")
    assert expected == pytest.approx(2 * math.pi * 0.25e6 * drv_clip * math.tanh(1.25), rel=1e-6)
    assert rate == pytest.approx(expected, rel=0.01)


def test_offset_is_cancelled_with_no_signal(build, tmp_path):
    offset = 0.05
    params = transparent(loop_ugf_hz=1e7, loop_offset_v=offset, la2_gain=20, la2_clip_v=0.4)
    wave, _ = play(build, tmp_path, params, np.zeros(PULSE_LENGTH), bits=STEP_BITS)
    assert np.all(wave["v_corr"] == -offset)
    assert np.all(wave["la2_in"] == 0)
    assert np.all(wave["vdiff"] == 0)


def realistic():
    return transparent(idle_ui=1, hf_gain=1.0, hf_zero_hz=150e6, hf_pole1_hz=1.2e9, hf_pole2_hz=4e9,
                       mf_gain=1.0, mf_zero_hz=50e6, mf_pole1_hz=200e6, mf_pole2_hz=5e9,
                       la1_gain=3, la1_clip_v=0.4, la1_pole_hz=3e9, la2_gain=3, la2_clip_v=0.4, la2_pole_hz=3e9,
                       la3_gain=3, la3_clip_v=0.4, la3_pole_hz=3e9,
                       drv_gain=1.2, drv_clip_v=0.35, drv_pole_hz=2.5e9,
                       loop_ugf_hz=60e3, loop_sense_pole_hz=8e3, loop_offset_v=2e-3)


def lossy_pulse():
    # one bit through a fast and a slow pole, as a short cable would give
    time = np.arange(60 * 64) * DT - 2e-9

    def step(after):
        return np.where(after > 0, 0.7 * (1 - np.exp(-np.clip(after, 0, None) / 300e-12))
                        + 0.3 * (1 - np.exp(-np.clip(after, 0, None) / 3e-9)), 0.0)
    return 0.5 * (step(time) - step(time - UI))


def eye(folder, *options):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "eye.py"), "--dir", str(folder),
                             "--wave", "wave.txt", "--noise", "none", *options], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    assert "rj_rms_ps" not in result.stdout
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_prbs7_eye_of_model(build, tmp_path):
    play(build, tmp_path, realistic(), lossy_pulse(), trace=False)
    figures = eye(tmp_path, "--stop", "235.15625n")
    assert int(figures["bit_errors"]) == 0
    assert int(figures["compared_bits"]) == 254


def test_prbs15_plays_whole_period_twice(build, tmp_path):
    _, result = play(build, tmp_path, realistic(), lossy_pulse(), pattern="prbs15", trace=False, load=False)
    print(result.stdout)
    with open(tmp_path / "wave.txt") as handle:
        assert sum(1 for _ in handle) == (1 + 2 * prbs.PRBS15_PERIOD) * 64 + 1
    figures = eye(tmp_path, "--pattern", "prbs15")
    assert int(figures["bit_errors"]) == 0
    assert int(figures["compared_bits"]) == prbs.PRBS15_PERIOD


def test_bits_option_refused_for_prbs15(build, tmp_path):
    (tmp_path / "params.txt").write_text(params_text(transparent()))
    (tmp_path / "pulse.txt").write_text("0\n" * PULSE_LENGTH)
    result = runner("--params", str(tmp_path / "params.txt"), "--pulse", str(tmp_path / "pulse.txt"),
                    "--pattern", "prbs15", "--bits", "100", "--build", build, "--out", str(tmp_path / "wave.txt"),
                    "--no-compile")
    assert result.returncode != 0
    assert "prbs7 record only" in result.stderr


def without(name):
    return params_text({key: value for key, value in transparent().items() if key != name})


def without_stage(stage):
    return params_text({key: value for key, value in transparent().items() if not key.startswith(f"{stage}_")})


@pytest.mark.parametrize("params, pulse, reason", [
    (None, "0\n" * PULSE_LENGTH, "parameter file not found"),
    (without("mf_pole1_hz"), "0\n" * PULSE_LENGTH, "missing parameters: mf_pole1_hz"),
    (without_stage("la3"), "0\n" * PULSE_LENGTH, "missing parameters: la3_gain, la3_clip_v, la3_pole_hz"),
    (params_text(transparent()).replace("la2_gain 1", "la2_gain 1.2.5"), "0\n" * PULSE_LENGTH,
     "la2_gain is not a number"),
    (params_text(transparent()).replace("drv_clip_v 1000.0", "drv_clip_v nan"), "0\n" * PULSE_LENGTH,
     "drv_clip_v is not finite"),
    (params_text(transparent()) + "hf_gain 2\n", "0\n" * PULSE_LENGTH, "hf_gain is given twice"),
    (params_text(transparent()) + "hf_gian 2\n", "0\n" * PULSE_LENGTH, "unknown parameter hf_gian"),
    (params_text(transparent(samples_per_ui=32)), "0\n" * PULSE_LENGTH, "samples_per_ui must be 64"),
    (params_text(transparent(idle_ui=1.5)), "0\n" * PULSE_LENGTH, "idle_ui must be a whole number"),
    (params_text(transparent(la1_pole_hz=-1e9)), "0\n" * PULSE_LENGTH, "la1_pole_hz must be positive"),
    (params_text(transparent()), "0\n" * (PULSE_LENGTH - 1), "the pulse response needs 2560"),
    (params_text(transparent()), "0\n" * 100 + "1e-3 V\n" + "0\n" * PULSE_LENGTH, "pulse.txt:101: not a number"),
    (params_text(transparent()), None, "pulse file not found"),
])
def test_bad_input_fails(build, tmp_path, params, pulse, reason):
    if params is not None:
        (tmp_path / "params.txt").write_text("# comment line\n\n" + params)
    if pulse is not None:
        (tmp_path / "pulse.txt").write_text(pulse)
    wave = tmp_path / "wave.txt"
    result = runner("--params", str(tmp_path / "params.txt"), "--pulse", str(tmp_path / "pulse.txt"),
                    "--pattern", "prbs7", "--build", build, "--out", str(wave), "--no-compile")
    print(result.stderr)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not wave.exists()


def test_model_reads_the_runner_parameters_in_order():
    with open(os.path.join(HERE, "..", "model", "channel.sv")) as handle:
        names = re.findall(r'read_parameter\(fd, "(\w+)"', handle.read())
    sys.path.insert(0, os.path.join(HERE, "..", "model"))
    import run_model
    assert tuple(names) == run_model.PARAMETERS
    assert tuple(transparent()) == run_model.PARAMETERS


def test_comments_and_blank_lines_are_read(build, tmp_path):
    text = "# channel at tt\n\n" + params_text(transparent()).replace("\n", "  # value\n", 3)
    (tmp_path / "params.txt").write_text(text)
    (tmp_path / "pulse.txt").write_text("0\n" * PULSE_LENGTH)
    result = runner("--params", str(tmp_path / "params.txt"), "--pulse", str(tmp_path / "pulse.txt"),
                    "--pattern", "prbs7", "--bits", "4", "--build", build, "--out", str(tmp_path / "wave.txt"),
                    "--no-compile")
    assert result.returncode == 0, result.stderr


def test_missing_verilator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, RUNNER, "--compile-only", "--build", str(tmp_path / "build")],
                            capture_output=True, text=True, env={"PATH": str(empty)})
    assert result.returncode != 0
    assert "verilator is not on PATH" in result.stderr


def test_compile_error_fails(tmp_path, monkeypatch):
    # a model source that Verilator refuses
    sys.path.insert(0, os.path.join(HERE, "..", "model"))
    import run_model
    broken = tmp_path / "broken.sv"
    broken.write_text("module channel;\n  real x = ;\nendmodule\n")
    monkeypatch.setattr(run_model, "SOURCE", str(broken))
    with pytest.raises(run_model.ModelError, match="Verilator failed"):
        run_model.compile_model(str(tmp_path / "build"))
