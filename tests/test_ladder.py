"""RLGC ladder cable deck and the cable comparison."""
import csv
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))
import cable_compare  # noqa: E402
import signoff_files  # noqa: E402

CONFIG = os.path.join(ROOT, "sweeps", "cable_compare.toml")
VALUES = [
    ("bridged_t_bit_errors", "eye", "bit_errors", 0),
    ("ladder_bit_errors", "eye_ladder", "bit_errors", 0),
    ("bridged_t_jitter_pp", "eye", "jitter_pp_ps", 87.6),
    ("ladder_jitter_pp", "eye_ladder", "jitter_pp_ps", 101.2),
    ("bridged_t_eye_height", "eye", "eye_height_mv", 330.4),
    ("ladder_eye_height", "eye_ladder", "eye_height_mv", 325.0),
]


def test_committed_ladder_matches_its_generator(tmp_path):
    deck = tmp_path / "cable_ladder.sp"
    subprocess.run([sys.executable, "benches/ladder_fit.py", "--deck", str(deck)], cwd=ROOT, check=True,
                   capture_output=True)
    with open(os.path.join(ROOT, "benches", "cable_ladder.sp")) as handle:
        assert handle.read() == deck.read_text(), "benches/cable_ladder.sp is stale: rerun benches/ladder_fit.py"


def test_ladder_deck_has_both_sides():
    with open(os.path.join(ROOT, "benches", "cable_ladder.sp")) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    assert [".subckt", "cable_ladder", "inp", "inn", "outp", "outn"] in lines
    sections = [line for line in lines if line[-1] == "cable_ladder_section"]
    assert len(sections) > 300
    # every shunt path of a section ends on a capacitor to node 0, so the common mode has no DC load
    start = lines.index([".subckt", "cable_ladder_section", "in", "out"])
    body = lines[start + 1:lines.index([".ends"], start)]
    grounded = [line[0] for line in body if "0" in line[1:3]]
    assert grounded and all(name.startswith("C") for name in grounded)


def write_run(root, values, corners=("tt", "ss_cold", "ss_hot_bcs"), skip=None):
    spec = root / "spec"
    spec.mkdir(parents=True)
    with open(spec / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(signoff_files.VALUES_HEADER)
        for corner in corners:
            for row, bench, _, value in values:
                if (row, corner) != skip:
                    writer.writerow([row, f"{corner} source_vpp=0.2", value, "", "schematic"])
    for corner in corners:
        for bench in cable_compare.CABLES:
            folder = spec / bench / f"{corner}_source_vpp_0.2"
            folder.mkdir(parents=True)
            for name in ("run.log.cmd", "run.log", "post.log"):
                (folder / name).write_text("")
            os.utime(folder / "run.log.cmd", (1000, 1000))
            os.utime(folder / "run.log", (1000 + (300 if bench == "eye_ladder" else 50),) * 2)


def test_compare_writes_changes(tmp_path):
    write_run(tmp_path / "run", VALUES)
    out = tmp_path / "compare.csv"
    status = cable_compare.main(["--run", str(tmp_path / "run"), "--config", CONFIG, "--wall-s", "700",
                                 "--cores", "2", "--out", str(out)])
    assert status == 0
    with open(out, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["cable"] for row in rows] == ["bridged-T", "ladder"] * 3
    ladder = rows[1]
    assert ladder["jitter_change_ps"] == "13.60"
    assert ladder["eye_height_change_mv"] == "-5.40"
    assert ladder["within_limits"] == "no"
    assert ladder["run_wall_s"] == "300"
    assert rows[0]["within_limits"] == "yes"


def test_compare_fails_on_a_missing_figure(tmp_path):
    write_run(tmp_path / "run", VALUES, skip=("ladder_eye_height", "ss_cold"))
    status = cable_compare.main(["--run", str(tmp_path / "run"), "--config", CONFIG, "--wall-s", "700",
                                 "--cores", "2", "--out", str(tmp_path / "compare.csv")])
    assert status == 2
    assert not (tmp_path / "compare.csv").exists()


def test_compare_fails_on_a_run_without_log(tmp_path):
    write_run(tmp_path / "run", VALUES)
    os.remove(tmp_path / "run" / "spec" / "eye_ladder" / "tt_source_vpp_0.2" / "post.log")
    with pytest.raises(cable_compare.CompareError, match="did not finish"):
        cable_compare.compare(str(tmp_path / "run"), CONFIG, None, "0.2")
