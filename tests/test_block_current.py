"""Worst block current deviation from the block current bench's log."""
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import block_current  # noqa: E402

LOG = HERE / "cases" / "block_current" / "run.log"
SCRIPT = HERE.parent / "benches" / "block_current.py"


@pytest.fixture
def edited(tmp_path):
    """Figures of the case log with one replacement made."""

    def read(old, new):
        text = LOG.read_text()
        assert old in text
        path = tmp_path / "run.log"
        path.write_text(text.replace(old, new))
        return block_current.read_figures(path)

    return read


def figures():
    return block_current.read_figures(LOG)


def test_known_deviations():
    found = block_current.deviations(figures(), ["la1", "drv"])
    assert [(round(percent, 6), block) for percent, block in found] == [(5.0, "la1"), (10.0, "drv")]


def test_worst_keeps_its_sign(edited):
    percent, block = block_current.worst(block_current.deviations(figures(), ["la1", "drv"]))
    assert (round(percent, 6), block) == (10.0, "drv")
    lower = edited("current_drv_ma = 9.79", "current_drv_ma = 7.743")
    percent, block = block_current.worst(block_current.deviations(lower, ["la1", "drv"]))
    assert (round(percent, 6), block) == (-13.0, "drv")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    found = [(12.0, "la1"), (-13.0, "drv"), (4.0, "eq")][::order]
    assert block_current.worst(found) == (-13.0, "drv")


def test_covered_blocks_only():
    percent, block = block_current.worst(block_current.deviations(figures(), ["la1"]))
    assert (round(percent, 6), block) == (5.0, "la1")


@pytest.mark.parametrize("old, new, reason", [
    ("current_drv_ma = 9.79\n", "", "current_drv_ma is missing"),
    ("design_la1_ma = 1\n", "", "design_la1_ma is missing"),
    ("current_la1_ma = 1.05", "current_la1_ma = 1.05x", "not a number"),
    ("current_la1_ma = 1.05", "current_la1_ma = nan", "not finite"),
    ("design_drv_ma = 8.9", "design_drv_ma = 0", "must be above 0"),
    ("design_drv_ma = 8.9", "design_drv_ma = 8.9\ndesign_drv_ma = 9.9", "more than once"),
])
def test_garbled_log_fails(edited, old, new, reason):
    with pytest.raises(block_current.CurrentError, match=reason):
        block_current.deviations(edited(old, new), ["la1", "drv"])


def test_no_block_fails():
    with pytest.raises(block_current.CurrentError, match="no block"):
        block_current.worst(block_current.deviations(figures(), []))


def test_unprobed_current_fails_above_its_limit(edited):
    block_current.check_unprobed(figures(), 0.05)
    high = edited("unprobed_current_ma = ", "unprobed_current_ma = -0.1\nold_unprobed_current_ma = ")
    with pytest.raises(block_current.CurrentError, match="missing from the deck"):
        block_current.check_unprobed(high, 0.05)
    missing = edited("unprobed_current_ma = ", "old_unprobed_current_ma = ")
    with pytest.raises(block_current.CurrentError, match="unprobed_current_ma is missing"):
        block_current.check_unprobed(missing, 0.05)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_prints_the_spread_and_its_block():
    result = run("--log", LOG, "--blocks", "la1,drv")
    assert result.returncode == 0, result.stderr
    assert "block_current_spread_pct = 10.000" in result.stdout
    assert "block_current_worst: drv at 1.20 V, +10.00 % on 8.9 mA" in result.stdout


@pytest.mark.parametrize("arguments, reason", [
    (["--log", "nofile.log", "--blocks", "la1"], "file not found"),
    (["--log", LOG, "--blocks", "la1,nosuch"], "design_nosuch_ma is missing"),
])
def test_command_fails(arguments, reason):
    result = run(*arguments)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "block_current_spread_pct" not in result.stdout
