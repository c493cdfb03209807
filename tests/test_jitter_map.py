"""Jitter map tables from a run folder of known content."""
import csv
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sweeps"))
import jitter_map  # noqa: E402

CASE = os.path.join(HERE, "cases", "jitter_map")
CONFIG = os.path.join(CASE, "sweep.toml")


def run_map(run, tmp_path, *extra):
    return jitter_map.main([run, "--config", CONFIG, "--runs", str(tmp_path), "--date", "2026-01-02",
                            "--no-plots", *extra])


def read_table(tmp_path):
    with open(tmp_path / "jitter_map_2026-01-02.csv", newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASE, "run"), folder)
    return folder


def test_every_pair_is_listed(tmp_path):
    assert run_map(os.path.join(CASE, "run"), tmp_path, "--wall-s", "3620", "--cores", "6") == 0
    table = read_table(tmp_path)
    assert [(line["corner"], line["hf_code"], line["mf_code"]) for line in table] == [
        ("tt", "3", "4"), ("tt", "3", "5"), ("tt", "4", "4"), ("tt", "4", "5"),
        ("ss_cold", "3", "4"), ("ss_cold", "3", "5"), ("ss_cold", "4", "4"), ("ss_cold", "4", "5"),
    ]
    assert list(table[0]) == jitter_map.COLUMNS
    assert {line["source"] for line in table} == {"extracted core, transistors"}


def test_figures_come_from_values_and_post_log(tmp_path):
    run_map(os.path.join(CASE, "run"), tmp_path)
    line = read_table(tmp_path)[0]
    assert line["bit_errors"] == "0"
    assert float(line["jitter_pp_ps"]) == pytest.approx(94.8613)
    assert float(line["eye_height_mv"]) == pytest.approx(330.916)
    assert float(line["eye_height_best_mv"]) == pytest.approx(333.176)
    assert line["status"] == "ok"


def test_failures_carry_their_reasons(tmp_path):
    run_map(os.path.join(CASE, "run"), tmp_path)
    status = {(line["corner"], line["hf_code"], line["mf_code"]): line["status"] for line in read_table(tmp_path)}
    assert status[("tt", "4", "5")].startswith("failed: ngspice had not finished after 25 minutes")
    assert status[("ss_cold", "3", "5")] == "failed: 2 bit errors"
    assert status[("ss_cold", "4", "4")] == "failed: eye: error: pattern lag of 47 bits is outside 40:44"
    assert status[("ss_cold", "4", "5")].startswith("failed: no run folder")


def test_failed_pairs_have_empty_figures(tmp_path):
    run_map(os.path.join(CASE, "run"), tmp_path)
    for line in read_table(tmp_path):
        if line["status"].startswith("failed") and "bit errors" not in line["status"]:
            assert line["jitter_pp_ps"] == line["eye_height_mv"] == line["bit_errors"] == ""


def test_best_pair_needs_eye_height_and_no_errors(tmp_path):
    config = jitter_map.read_config(CONFIG)
    report, table = jitter_map.collect(os.path.join(CASE, "run"), config)
    best = jitter_map.best_pair(table, "tt", config["height_min"])
    # hf 3 mf 5 has less jitter, but its eye is under 150 mV
    assert (best["hf_code"], best["mf_code"]) == (4, 4)
    best = jitter_map.best_pair(table, "ss_cold", config["height_min"])
    assert (best["hf_code"], best["mf_code"]) == (3, 4)


def test_best_pair_tie_goes_to_the_taller_eye():
    line = {"corner": "tt", "status": "ok", "jitter_pp_ps": 90.0}
    table = [dict(line, hf_code=1, mf_code=1, eye_height_mv=200.0), dict(line, hf_code=2, mf_code=1, eye_height_mv=250.0)]
    best = jitter_map.best_pair(table, "tt", 150.0)
    assert best["hf_code"] == 2


def test_run_record_holds_time_and_cores(tmp_path):
    run_map(os.path.join(CASE, "run"), tmp_path, "--wall-s", "3620", "--cores", "6")
    text = (tmp_path / "jitter_map_2026-01-02_run.txt").read_text()
    assert "wall_s = 3620\n" in text
    assert "cores = 6\n" in text
    assert "verdict = FAIL\n" in text
    assert "pairs = 8\n" in text
    assert "pairs_failed = 4\n" in text


def test_run_without_values_fails(tmp_path, run_copy):
    (run_copy / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert run_map(str(run_copy), tmp_path) == 1
    assert not (tmp_path / "jitter_map_2026-01-02.csv").exists()


def test_missing_values_file_fails(tmp_path, run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    assert run_map(str(run_copy), tmp_path) == 1


def test_missing_report_fails(tmp_path, run_copy):
    (run_copy / "report.json").unlink()
    assert run_map(str(run_copy), tmp_path) == 1


def test_unknown_row_fails(tmp_path, run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text() + "power,tt hf_code=3 mf_code=4 source_vpp=0.2,17.3,mW,schematic\n")
    assert run_map(str(run_copy), tmp_path) == 1


def test_unparsed_value_fails(tmp_path, run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("94.8613", "nan"))
    assert run_map(str(run_copy), tmp_path) == 1


def test_lost_best_phase_height_fails(tmp_path, run_copy):
    post = run_copy / "spec" / "eye" / "tt_hf_code_3_mf_code_4_source_vpp_0.2" / "post.log"
    post.write_text(post.read_text().replace("eye_height_best_mv", "eye_height_other_mv"))
    assert run_map(str(run_copy), tmp_path) == 1


def test_pair_left_out_of_values_is_failed(tmp_path, run_copy):
    path = run_copy / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "tt hf_code=3 mf_code=4 " not in line))
    assert run_map(str(run_copy), tmp_path) == 0
    line = read_table(tmp_path)[0]
    assert line["status"] == "failed: gave no value, see spec/eye/tt_hf_code_3_mf_code_4_source_vpp_0.2/post.log"
    assert line["jitter_pp_ps"] == ""
