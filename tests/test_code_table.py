"""Code table: reading, choosing and the cut ladders."""
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))
import code_characterise  # noqa: E402
import code_table  # noqa: E402

CASE = os.path.join(HERE, "cases", "code_table")


def case_text(name):
    with open(os.path.join(CASE, name)) as handle:
        return handle.read()


def entry(hf, mf, jitter7, height7, jitter15, height15, errors7=0, errors15=0, status="ok"):
    return {"hf": hf, "mf": mf, "seconds": 1.0,
            "prbs7": {"bit_errors": errors7, "jitter_pp_ps": jitter7, "eye_height_mv": height7, "status": status},
            "prbs15": {"bit_errors": errors15, "jitter_pp_ps": jitter15, "eye_height_mv": height15, "status": "ok"}}


# figures

def test_read_figures_takes_the_eye_figures():
    figures = code_table.read_figures(case_text("eye_ok.log"), "eye_ok.log")
    assert figures == {"bit_errors": 0, "jitter_pp_ps": 102.528, "eye_height_mv": 349.262}
    assert isinstance(figures["bit_errors"], int)


@pytest.mark.parametrize("text, message", [
    (case_text("eye_garbled.log"), "not a number"),
    (case_text("eye_lag_error.log"), "no bit_errors, jitter_pp_ps, eye_height_mv"),
    ("bit_errors = 0\njitter_pp_ps = nan\neye_height_mv = 300\n", "not finite"),
    ("bit_errors = 0.5\njitter_pp_ps = 90\neye_height_mv = 300\n", "not a count"),
    ("bit_errors = 0\njitter_pp_ps = 90\njitter_pp_ps = 91\neye_height_mv = 300\n", "printed twice"),
    ("", "no bit_errors"),
])
def test_read_figures_fails_on_a_bad_record(text, message):
    with pytest.raises(code_table.TableError, match=message):
        code_table.read_figures(text, "record")


def test_error_reason_is_the_last_error_line():
    assert code_table.error_reason(case_text("eye_lag_error.log")) == \
        "eye: error: pattern lag of 47 bits is outside 40:44"
    assert code_table.error_reason(case_text("eye_ok.log")) is None


# choosing

def test_choose_known_pair():
    entries = [entry(3, 4, 90.0, 300.0, 140.0, 280.0), entry(4, 4, 85.0, 310.0, 120.0, 290.0),
               entry(4, 5, 95.0, 320.0, 130.0, 295.0)]
    assert (code_table.choose(entries)["hf"], code_table.choose(entries)["mf"]) == (4, 4)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_worse_of_the_two_patterns(order):
    # the first has less PRBS7 jitter, the second less on its worse pattern
    entries = [entry(2, 2, 70.0, 300.0, 150.0, 300.0), entry(3, 3, 100.0, 300.0, 120.0, 300.0)][::order]
    assert code_table.choose(entries)["hf"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_choose_breaks_a_tie_by_the_worse_eye_height(order):
    entries = [entry(2, 2, 90.0, 250.0, 120.0, 320.0), entry(3, 3, 90.0, 300.0, 120.0, 280.0)][::order]
    assert code_table.choose(entries)["hf"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_choose_passes_over_bit_errors_and_failed_runs(order):
    entries = [entry(1, 1, 60.0, 300.0, 70.0, 300.0, errors15=1), entry(2, 2, 50.0, 300.0, 60.0, 300.0, status="failed: x"),
               entry(3, 3, 110.0, 200.0, 130.0, 190.0)][::order]
    assert code_table.choose(entries)["hf"] == 3


def test_choose_gives_none_without_a_clean_pair():
    assert code_table.choose([entry(1, 1, 60.0, 300.0, 70.0, 300.0, errors7=2)]) is None
    assert code_table.choose([]) is None


@pytest.mark.parametrize("pair, count", [((3, 4), 9), ((0, 0), 4), ((7, 3), 6), ((0, 7), 4)])
def test_neighbourhood_is_clipped_at_the_code_range(pair, count):
    pairs = code_table.neighbourhood(*pair, range(8))
    assert pairs[0] == pair
    assert len(pairs) == len(set(pairs)) == count
    assert all(abs(hf - pair[0]) <= 1 and abs(mf - pair[1]) <= 1 for hf, mf in pairs)


# inputs of the model runs

def test_pair_params_take_each_stage_at_its_own_code():
    stages = code_table.read_stage_table(os.path.join(CASE, "code_stages.csv"))
    base = {"hf_gain": 9.0, "mf_gain": 9.0, "la1_gain": 2.5}
    params = code_table.pair_params(base, stages, 2, 0)
    assert params["hf_gain"] == 1.8 and params["hf_zero_hz"] == 1.9e8
    assert params["mf_gain"] == 0.82 and params["mf_pole2_hz"] == 2.1e9
    assert params["la1_gain"] == 2.5 and base["hf_gain"] == 9.0
    with pytest.raises(code_table.TableError, match="code 5"):
        code_table.pair_params(base, stages, 5, 0)


@pytest.mark.parametrize("name, message", [("code_stages_garbled.csv", "positive finite"), ("absent.csv", "not found")])
def test_stage_table_fails_on_a_bad_file(name, message):
    with pytest.raises(code_table.TableError, match=message):
        code_table.read_stage_table(os.path.join(CASE, name))


def characterisation(tmp_path, pulses=(1, 3), pulse_text=None):
    stages = tmp_path / "spec" / "stages" / "tt"
    stages.mkdir(parents=True)
    shutil.copy(os.path.join(CASE, "code_stages.csv"), stages)
    shutil.copy(os.path.join(CASE, "model_params.txt"), stages)
    for length in pulses:
        folder = tmp_path / "spec" / f"pulse_{length}m" / "tt"
        folder.mkdir(parents=True)
        (folder / "model_pulse.txt").write_text(pulse_text or "0.01\n" * 96 * 64)
    return str(tmp_path)


def test_characterisation_gives_stages_params_and_pulses(tmp_path):
    inputs = code_table.read_characterisation(characterisation(tmp_path), "tt", [1, 3])
    assert inputs["failure"] is None and sorted(inputs["stages"]) == [0, 1, 2]
    assert inputs["base"]["la1_gain"] == 2.23142184 and inputs["base"]["la3_gain"] == 2.56302109
    assert sorted(inputs["pulses"]) == [1, 3] and not inputs["pulse_failures"]


def test_characterisation_records_a_failed_run(tmp_path):
    out = characterisation(tmp_path, pulses=(1,))
    os.remove(os.path.join(out, "spec", "stages", "tt", "code_stages.csv"))
    with open(os.path.join(out, "spec", "stages", "tt", "command.log"), "w") as handle:
        handle.write("model: running stages at tt\ncode_characterise: error: stages: ngspice failed (timestep too small)\n")
    inputs = code_table.read_characterisation(out, "tt", [1, 3])
    assert inputs["failure"] == "characterisation failed: code_characterise: error: stages: ngspice failed (timestep too small)"
    inputs = code_table.read_characterisation(characterisation(tmp_path / "other", pulses=(1,)), "tt", [1, 3])
    assert inputs["pulse_failures"] == {3: "pulse failed: no run folder, signoff did not start the run"}


def test_characterisation_without_la3_is_an_error(tmp_path):
    out = characterisation(tmp_path)
    shutil.copy(os.path.join(CASE, "model_params_without_la3.txt"),
                os.path.join(out, "spec", "stages", "tt", "model_params.txt"))
    with pytest.raises(code_table.TableError, match="missing parameters: la3_gain, la3_clip_v, la3_pole_hz"):
        code_table.read_characterisation(out, "tt", [1, 3])


def test_characterisation_with_a_garbled_pulse_is_an_error(tmp_path):
    with pytest.raises(code_table.TableError, match="not a number"):
        code_table.read_characterisation(characterisation(tmp_path, pulse_text="0.01\n0.0x2\n"), "tt", [1])


# the pulse's cut, from the eye decks' run times

@pytest.mark.parametrize("deck, stop_ns", [("benches/eye.sp", 235.2), ("benches/eye_ladder_8m.sp", 269.2),
                                           ("benches/eye_ladder_1m.sp", 237.7)])
def test_tran_stop_reads_the_deck(deck, stop_ns):
    assert code_characterise.tran_stop(deck) == pytest.approx(stop_ns * 1e-9)


def test_tran_stop_fails_on_two_runs():
    with pytest.raises(code_characterise.model_bench.BenchError, match="found 2"):
        code_characterise.tran_stop(os.path.join(CASE, "two_tran.sp"))


# transistor runs

def transistor_run(tmp_path, post):
    folder = tmp_path / "spec" / "eye_1m" / "tt_hf_code_4.0_mf_code_3.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    if post:
        shutil.copy(os.path.join(CASE, post), folder / "post.log")
    return str(tmp_path)


@pytest.mark.parametrize("post, status", [
    ("eye_ok.log", "ok"),
    ("eye_bit_errors.log", "failed: 3 bit errors"),
    ("eye_lag_error.log", "failed: eye: error: pattern lag of 47 bits is outside 40:44"),
    (None, "failed: the post script did not run"),
])
def test_transistor_run_gives_figures_or_its_reason(tmp_path, post, status):
    unreadable = []
    result = code_table.read_transistor_run(transistor_run(tmp_path, post), "eye_1m", "tt", unreadable)
    assert result["status"] == status
    assert not unreadable


def test_transistor_run_with_a_garbled_figure_is_an_error(tmp_path):
    unreadable = []
    result = code_table.read_transistor_run(transistor_run(tmp_path, "eye_garbled.log"), "eye_1m", "tt", unreadable)
    assert result["status"].startswith("error:") and len(unreadable) == 1


def test_transistor_run_without_a_folder_fails(tmp_path):
    result = code_table.read_transistor_run(str(tmp_path), "eye_1m", "tt", [])
    assert result["status"].startswith("failed:")


def test_group_rows_keep_failures_and_summarise_neighbours():
    entries = [entry(hf, mf, 90.0 + hf, 300.0, 120.0, 290.0) for hf in (0, 1) for mf in (0, 1)]
    eye = lambda jitter, height: {"bit_errors": 0, "jitter_pp_ps": jitter, "eye_height_mv": height, "status": "ok",
                                  "seconds": 10.0}
    confirm = [{"pair": (0, 0), "eye": eye(95.0, 320.0), "prbs15": eye(180.0, 250.0)},
               {"pair": (0, 1), "eye": eye(130.0, 280.0)},
               {"pair": (1, 0), "eye": {"status": "failed: ngspice had not finished", "seconds": 1500.0}},
               {"pair": (1, 1), "eye": eye(110.0, 300.0)}]
    group = {"length": 8, "corner": "tt", "chosen": (0, 0), "entries": entries, "confirm": confirm}
    rows = code_table.group_rows(group)
    assert [row["role"] for row in rows] == ["chosen", "neighbour", "neighbour", "neighbour"]
    chosen = rows[0]
    assert chosen["neighbours_run"] == 3 and chosen["neighbours_failed"] == 1
    assert chosen["neighbours_worst_jitter_ps"] == "130" and chosen["neighbours_least_eye_height_mv"] == "280"
    assert chosen["transistor_prbs15_piece_jitter_ps"] == "180"
    assert rows[2]["status"] == "failed: ngspice had not finished"
    failed = code_table.group_rows({"length": 1, "corner": "ss_cold", "failure": "pulse failed: x"})
    assert failed == [{"length_m": 1, "corner": "ss_cold", "role": "none", "status": "pulse failed: x"}]


# cut ladders and their eye decks

def test_committed_lengths_match_their_generator(tmp_path):
    subprocess.run([sys.executable, "benches/ladder_fit.py", "--deck", str(tmp_path / "cable_ladder.sp")], cwd=ROOT,
                   check=True, capture_output=True)
    made = (tmp_path / "cable_ladder_lengths.sp").read_text().replace(str(tmp_path / "cable_ladder.sp"),
                                                                       "benches/cable_ladder.sp")
    with open(os.path.join(ROOT, "benches", "cable_ladder_lengths.sp")) as handle:
        assert handle.read() == made, "benches/cable_ladder_lengths.sp is stale: rerun benches/ladder_fit.py"


def test_each_length_has_its_share_of_sections():
    with open(os.path.join(ROOT, "benches", "cable_ladder_lengths.sp")) as handle:
        text = handle.read()
    for length, sections in ((1, 56), (3, 167), (8, 445)):
        body = text.split(f".subckt cable_ladder_{length}m_side in out")[1].split(".ends")[0]
        assert len(re.findall(r"cable_ladder_section$", body, re.M)) == sections


def test_eye_benches_wait_for_their_decks_stop():
    with open(os.path.join(ROOT, "sweeps", "code_table.toml"), "rb") as handle:
        config = tomllib.load(handle)
    decks = [bench for bench in config["bench"] if "deck" in bench]
    assert len(decks) == 2 * len(code_table.LENGTHS_M)
    for bench in decks:
        with open(os.path.join(ROOT, bench["deck"])) as handle:
            stop = re.search(r"(?m)^tran 5p (\S+) ", handle.read())[1]
        assert f"--stop {stop} " in bench["post"], bench["name"]
