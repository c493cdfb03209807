"""Ground probe netlist generator."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import ground_probe  # noqa: E402

CASE = HERE / "cases" / "ground_probe"
SOURCE = CASE / "receiver.sp"
SCRIPT = HERE.parent / "benches" / "ground_probe.py"


def cells():
    return ground_probe.read_library([SOURCE, *sorted((CASE / "cells").glob("*.sp"))])


def probe(text=None):
    return ground_probe.probe_grounds(text or SOURCE.read_text(), "receiver", cells())


def test_each_block_returns_through_its_own_source():
    body, probes = probe()
    lines = body.splitlines()
    assert lines[0] == ".subckt receiver_currents inp inn outp outn bias vdd vss"
    assert "xamp inp inn midp midn bias vdd xamp_vss amp gain=4 $ first stage" in lines
    assert "Vxamp xamp_vss vss 0" in lines
    assert "xbuf midp midn outp outn xbuf_vss bias vdd buffer fingers=6" in lines
    assert "Vxbuf xbuf_vss vss 0" in lines
    assert lines[-1] == ".ends receiver_currents"
    assert probes == [("xamp", "amp", "vss"), ("xbuf", "buffer", "vss")]


def test_source_follows_its_instance():
    lines = probe()[0].splitlines()
    for name in ("xamp", "xbuf"):
        index = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
        assert lines[index + 1].startswith(f"V{name} ")


def test_kit_devices_and_cells_without_vss_are_left_alone():
    lines = probe()[0].splitlines()
    assert "XCin inp vss cparasitic c=10f" in lines
    assert "xload outp outn load" in lines
    assert "XM1 bias bias vss vss sg13_lv_nmos w=1u l=0.5u" in lines
    assert sum(line.startswith("V") for line in lines) == 2


def test_ground_on_another_net_keeps_that_net():
    text = SOURCE.read_text().replace("bias vdd vss amp", "bias vdd quiet amp")
    lines = probe(text)[0].splitlines()
    assert "xamp inp inn midp midn bias vdd xamp_vss amp gain=4 $ first stage" in lines
    assert "Vxamp xamp_vss quiet 0" in lines


def test_missing_cell_fails():
    text = SOURCE.read_text().replace("outp outn load", "outp outn nosuch")
    with pytest.raises(ground_probe.ProbeError, match="no .subckt nosuch"):
        probe(text)


@pytest.mark.parametrize("old, new", [
    ("bias vdd vss amp", "bias vss amp"),
    ("xload outp outn load", "xload outp outn extra load"),
])
def test_node_count_that_does_not_match_fails(old, new):
    with pytest.raises(ground_probe.ProbeError, match="nodes, but"):
        probe(SOURCE.read_text().replace(old, new))


def test_missing_subckt_fails():
    with pytest.raises(ground_probe.ProbeError, match="expected one .subckt"):
        ground_probe.probe_grounds(SOURCE.read_text(), "nosuch", cells())


def test_subckt_without_ends_fails():
    with pytest.raises(ground_probe.ProbeError, match="no .ends"):
        probe(SOURCE.read_text().replace(".ends receiver", ""))


def test_cell_defined_twice_fails(tmp_path):
    copy = tmp_path / "amp_copy.sp"
    copy.write_text((CASE / "cells" / "amp.sp").read_text())
    with pytest.raises(ground_probe.ProbeError, match="defined in both"):
        ground_probe.read_library([CASE / "cells" / "amp.sp", copy])


def test_name_already_used_fails():
    text = SOURCE.read_text().replace("XM1 bias bias", "XM1 xamp_vss bias")
    with pytest.raises(ground_probe.ProbeError, match="already used"):
        probe(text)


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          cwd=tmp_path, env=dict(os.environ))


def test_command_writes_the_probed_copy(tmp_path):
    target = tmp_path / "out" / "receiver_currents.sp"
    result = run(tmp_path, SOURCE, "receiver", target, "--library", CASE / "cells")
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert text.startswith("* receiver with a 0 V source in each block's vss return\n")
    assert "Vxamp xamp_vss vss 0" in text
    assert "wrote" in result.stdout


@pytest.mark.parametrize("arguments, reason", [
    (["none.sp", "receiver"], "not found"),
    ([SOURCE, "receiver", "--library", "nofolder"], "library folder nofolder not found"),
    ([SOURCE, "receiver"], "no .subckt amp"),
    ([CASE / "cells" / "amp.sp", "amp", "--library", CASE / "cells"], "no instance in amp has a port vss"),
])
def test_command_fails_without_writing(tmp_path, arguments, reason):
    target = tmp_path / "out.sp"
    source, subckt, *rest = arguments
    result = run(tmp_path, source, subckt, target, *rest)
    assert result.returncode != 0
    assert reason in result.stderr
    assert not target.exists()
