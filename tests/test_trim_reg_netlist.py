# Trim register netlist

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "synth_trim_reg.py"
COMMITTED = ROOT / "ip" / "lna_trim_reg.sp"


def synthesise(out, environment=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )


def test_committed_netlist_matches_a_fresh_synthesis(tmp_path):
    fresh = tmp_path / "lna_trim_reg.sp"
    result = synthesise(fresh)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert fresh.read_text() == COMMITTED.read_text(), "ip/lna_trim_reg.sp is stale: rerun the script"


def test_netlist_holds_six_flops_on_kit_cells():
    # Check the register's ports and that every instance is a kit cell
    lines = COMMITTED.read_text().splitlines()
    assert lines[0].startswith("* lna_trim_reg")
    assert "Generated" in lines[1]
    assert ".subckt lna_trim_reg sclk sdata sload rst_n b2 b1 b0 vdd vss" in lines
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    print(f"\ncells: {', '.join(cells)}")
    assert all(cell.startswith("sg13g2_") for cell in cells)
    assert sum("dfrbp" in cell for cell in cells) == 6


def test_wrong_kit_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = synthesise(tmp_path / "out.sp", environment)
    print(result.stderr)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out.sp").exists()
