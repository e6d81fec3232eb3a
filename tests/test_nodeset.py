# Nodesets from a solved operating point

import shutil
import subprocess

import pytest

from sickle import nodeset
from sickle.spice import SpiceError

# Divider under a subcircuit named as the benches name the amplifier: mid at 0.3 V, top at 1.2 V
DECK = """\
Divider for wrnodev
.subckt divider top mid bottom
rupper top mid 30k
rlower mid bottom 10k
.ends
vdd vdd 0 1.2
xdut vdd tap 0 divider
rload tap 0 1g
.control
set num_threads=1
op
wrnodev op_nodes.ic
.endc
.end
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("wrnodev")
    (folder / "divider.cir").write_text(DECK)
    print(f"\nwriting node voltages with ngspice in {folder}")
    result = subprocess.run([ngspice, "-b", "divider.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return folder / "op_nodes.ic"


def test_nodesets_from_wrnodev(written):
    print(written.read_text())
    lines = nodeset.read_nodesets(written, prefix="")
    values = {line.split("=")[0]: float(line.split("=")[1]) for line in lines}
    assert values[".nodeset v(tap)"] == pytest.approx(0.3, rel=1e-4)
    assert values[".nodeset v(vdd)"] == pytest.approx(1.2, rel=1e-6)


def test_only_the_amplifier_nodes_by_default(tmp_path):
    path = tmp_path / "op_nodes.ic"
    path.write_text("* Recorded at simulation time: 0\n.ic v(xdut.g) = 0.6\n.ic v(p1) = 0\n"
                    ".ic v(xdut.xamp.x) = 0.55\n")
    assert nodeset.read_nodesets(path) == [".nodeset v(xdut.g)=0.6", ".nodeset v(xdut.xamp.x)=0.55"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no such file"):
        nodeset.read_nodesets(tmp_path / "op_nodes.ic")


@pytest.mark.parametrize("line, message", [
    (".ic v(xdut.g) 0.6", "not a node voltage"),
    (".ic v(xdut.g) = 0.6V", "not a number"),
    (".ic v(xdut.g) = nan", "is nan"),
    ("v(xdut.g) = 0.6", "not a node voltage"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "op_nodes.ic"
    path.write_text(f".ic v(xdut.x) = 0.5\n{line}\n")
    with pytest.raises(SpiceError, match=message):
        nodeset.read_nodesets(path)


def test_no_amplifier_node_fails(tmp_path):
    path = tmp_path / "op_nodes.ic"
    path.write_text(".ic v(vdd) = 1.2\n")
    with pytest.raises(SpiceError, match="no node of the amplifier"):
        nodeset.read_nodesets(path)


def test_sample_is_told_by_the_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert not nodeset.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not nodeset.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert nodeset.mismatch_sample()
