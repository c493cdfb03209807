"""Model fits against stage responses of known answer."""
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import characterise  # noqa: E402
import run_model  # noqa: E402

FREQ = np.geomspace(1e3, 5e9, 400)

# gain, clip and pole of each stage after la1, all different, so that a stage
# fitted from the wrong pair of nodes reads back another's
STAGES = {"la2": (3.3, 0.64, 1.9e9), "la3": (2.6, 0.43, 2.4e9), "drv": (1.8, 0.17, 1.1e9)}
LA1 = {"gain": 2.2, "zero": 200e6, "shelf": 165e6, "pole": 1.7e9, "clip": 0.41}
LOOP_UGF_HZ = 120e3
LOOP_SENSE_HZ = 3e6


def stage_responses():
    # each node's response to the source, with the loop's low cut-off on every node after la1
    s = 1j * FREQ
    loop = 1 / (1 + LOOP_UGF_HZ / (s * (1 + s / LOOP_SENSE_HZ)))
    wave = {"gate": np.ones_like(s), "hf": np.ones_like(s), "mf": np.ones_like(s)}
    wave["la1"] = LA1["gain"] * (1 + s / LA1["zero"]) / ((1 + s / LA1["shelf"]) * (1 + s / LA1["pole"])) * loop
    for stage, before in characterise.LIMITERS:
        gain, _, pole = STAGES[stage]
        wave[stage] = wave[before] * gain / (1 + s / pole)
    return wave


def write_ramp(path, columns=None):
    # the large-signal curves: each stage a tanh of the stage before
    x = np.linspace(-0.4, 0.4, 801)
    curve = {"gate": x, "hf": x, "mf": x}
    curve["la1"] = LA1["clip"] * np.tanh(LA1["gain"] * x / LA1["clip"])
    for stage, before in characterise.LIMITERS:
        gain, clip, _ = STAGES[stage]
        curve[stage] = clip * np.tanh(gain * curve[before] / clip)
    data = np.column_stack([np.arange(len(x)) * 1e-10] + [curve[name] for name in characterise.NODES])
    np.savetxt(path, data[:, :columns])


def test_limiting_stages_read_back(tmp_path):
    write_ramp(tmp_path / "ramp.txt")
    params, quality = characterise.fit_after_ctle(FREQ, stage_responses(), tmp_path / "ramp.txt")
    for stage, (gain, clip, pole) in STAGES.items():
        print(f"{stage}: gain {params[f'{stage}_gain']:.4f}, clip {params[f'{stage}_clip_v']:.4f} V, "
              f"pole {params[f'{stage}_pole_hz'] / 1e9:.4f} GHz")
        assert params[f"{stage}_gain"] == pytest.approx(gain, rel=1e-3)
        assert params[f"{stage}_pole_hz"] == pytest.approx(pole, rel=1e-3)
        assert params[f"{stage}_clip_v"] == pytest.approx(clip, rel=0.01)
        assert quality[f"{stage}_fit_rms"] < 1e-3
    assert params["la1_gain"] == pytest.approx(LA1["gain"], rel=0.01)
    assert params["loop_ugf_hz"] == pytest.approx(LOOP_UGF_HZ, rel=0.05)


def test_fitted_parameters_are_the_model_parameters(tmp_path):
    write_ramp(tmp_path / "ramp.txt")
    params, _ = characterise.fit_after_ctle(FREQ, stage_responses(), tmp_path / "ramp.txt")
    ctle = {f"{stage}_{name}": 1e9 for stage in ("hf", "mf")
            for name in ("zero_hz", "pole1_hz", "pole2_hz", "zero2_hz", "pole3_hz")}
    ctle.update(hf_gain=1.0, mf_gain=1.0)
    path = tmp_path / "model_params.txt"
    characterise.write_params(path, {**ctle, **params}, SimpleNamespace(name="tt"))
    read = run_model.read_params(str(path))
    assert tuple(read) == run_model.PARAMETERS
    assert read["la3_gain"] == pytest.approx(STAGES["la3"][0], rel=1e-3)


def test_ramp_without_a_stage_fails(tmp_path):
    write_ramp(tmp_path / "ramp.txt", columns=len(characterise.NODES))
    with pytest.raises(characterise.BenchError, match="expected 8 finite columns"):
        characterise.fit_after_ctle(FREQ, stage_responses(), tmp_path / "ramp.txt")
