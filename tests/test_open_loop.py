"""Open-loop netlist generator."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import open_loop  # noqa: E402

CASE = os.path.join(HERE, "cases", "loop_netlist.sp")


def text():
    with open(CASE) as handle:
        return handle.read()


def test_renames_inner_net_and_adds_both_ports():
    body = open_loop.open_loop(text(), "amp_loop", "xa", 1, "fb")
    lines = body.splitlines()
    assert lines[0] == ".subckt amp_loop_probed in out vdd vss fb fb_loop gain=2"
    assert "xa in fb_loop out vdd vss stage" in lines
    assert "xb out fb vss feedback" in lines
    assert lines[-1] == ".ends amp_loop_probed"


def test_port_net_is_not_added_twice():
    body = open_loop.open_loop(text(), "amp_loop", "xa", 2, "out")
    assert body.splitlines()[0] == ".subckt amp_loop_probed in out vdd vss out_loop gain=2"
    assert "xa in fb out_loop vdd vss stage" in body
    assert "xb out fb vss feedback" in body


@pytest.mark.parametrize("subckt, instance, pin, net, reason", [
    ("nosuch", "xa", 1, "fb", "expected one .subckt"),
    ("amp_loop", "xc", 1, "fb", "exactly once"),
    ("amp_loop", "xa", 0, "fb", "does not have fb"),
])
def test_wrong_target_fails(subckt, instance, pin, net, reason):
    with pytest.raises(open_loop.OpenLoopError, match=reason):
        open_loop.open_loop(text(), subckt, instance, pin, net)


def test_doubled_instance_fails():
    doubled = text().replace("xb out fb vss feedback", "xa out fb vss feedback")
    with pytest.raises(open_loop.OpenLoopError, match="found 2"):
        open_loop.open_loop(doubled, "amp_loop", "xa", 1, "fb")


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "open_loop.py"),
                             str(tmp_path / "none.sp"), "amp_loop", "xa", "1", "fb", str(tmp_path / "out.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not (tmp_path / "out.sp").exists()
