"""Source patterns against their known properties."""
import itertools
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import prbs  # noqa: E402


def runs(bits):
    return [(bit, len(list(group))) for bit, group in itertools.groupby(bits)]


def test_prbs15_has_full_period():
    bits = prbs.prbs15(2 * prbs.PRBS15_PERIOD)
    assert bits[:prbs.PRBS15_PERIOD] == bits[prbs.PRBS15_PERIOD:]
    assert sum(bits[:prbs.PRBS15_PERIOD]) == 16384
    # no shorter period divides 32767 = 7 x 31 x 151
    for period in (7, 31, 151, 217, 1057, 4681):
        assert bits[period:period + prbs.PRBS15_PERIOD] != bits[:prbs.PRBS15_PERIOD], period


def test_prbs15_longest_runs():
    period = runs(prbs.prbs15(prbs.PRBS15_PERIOD))
    assert max(length for bit, length in period if bit == 1) == 15
    assert max(length for bit, length in period if bit == 0) == 14
    # all-ones start: the first 14 bits are zeros and the period ends on 15 ones
    bits = prbs.prbs15(prbs.PRBS15_PERIOD)
    assert bits[:15] == [0] * 14 + [1]
    assert bits[-16:] == [0] + [1] * 15


def test_prbs15_piece_holds_longest_runs():
    piece = prbs.prbs15_piece()
    assert len(piece) == 600
    period = prbs.prbs15(prbs.PRBS15_PERIOD)
    assert piece[:301] == period[32466:]
    assert piece[301:] == period[:299]
    assert piece[286:301] == [1] * 15 and piece[285] == 0
    assert piece[301:315] == [0] * 14 and piece[315] == 1


def test_prbs15_record_plays_period_twice():
    bits = prbs.pattern_bits("prbs15")
    assert len(bits) == 2 * prbs.PRBS15_PERIOD
    assert bits[:prbs.PRBS15_PERIOD] == bits[prbs.PRBS15_PERIOD:] == prbs.prbs15(prbs.PRBS15_PERIOD)


def test_prbs7_unchanged():
    bits = prbs.prbs7(127 * 2)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert prbs.pattern_bits("prbs7") == prbs.prbs7(prbs.RECORD_BITS)


def test_unknown_pattern_fails():
    with pytest.raises(ValueError, match="unknown pattern"):
        prbs.pattern_bits("prbs9")


@pytest.mark.parametrize("pattern, include", [
    ("prbs7", "prbs7.inc"),
    ("prbs15-piece", "prbs15_piece.inc"),
])
def test_includes_match_generator(tmp_path, pattern, include):
    output = tmp_path / include
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "prbs.py"), "--pattern", pattern, str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    with open(os.path.join(BENCHES, include), "rb") as committed:
        assert output.read_bytes() == committed.read()
