# Own LU.b and wide-metal spacing measurement

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# The test runs under the venv, which has no klayout module, so the layouts are
# written by the kit's Python in a subprocess.
WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


def kit_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it must name a Python with the klayout module"
    return python


def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def nplus(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


# Base: a substrate tie at the origin and a narrow Metal1 strip far away
BASE = tie(0, 0, 1, 1) + [box(METAL1, -50, -40, -49.8, -30)]


def write_gds(path, shapes):
    subprocess.run([kit_python(), "-c", WRITER, str(path), json.dumps(shapes)], check=True)
    return path


def run_rules(path):
    result = subprocess.run([kit_python(), str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(output, rule):
    """The measured value in um and the verdict of one rule's line."""
    for line in output.splitlines():
        if line.split()[:1] == [rule]:
            verdict = line.split()[-1]
            match = re.search(r"\s(>?) ?(\d+\.\d+) um\s", line)
            exact = match and not match.group(1)
            return (float(match.group(2)) if exact else None), verdict, line
    raise AssertionError(f"no line for {rule} in:\n{output}")


def check(tmp_path, shapes, name="case.gds"):
    return run_rules(write_gds(tmp_path / name, BASE + shapes))


# Latch-up

def test_nplus_15_um_from_tie_passes(tmp_path):
    result = check(tmp_path, nplus(15, 0, 16, 1))
    value, verdict, _ = figure(result.stdout, "LU.b")
    assert value == pytest.approx(15.0, abs=0.01)
    assert verdict == "pass"
    assert result.returncode == 0


def test_nplus_25_um_from_tie_fails(tmp_path):
    result = check(tmp_path, nplus(25, 0, 26, 1))
    value, verdict, _ = figure(result.stdout, "LU.b")
    assert value == pytest.approx(25.0, abs=0.01)
    assert verdict == "FAIL"
    assert result.returncode == 1


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_nplus_is_picked_in_either_order(tmp_path, order):
    areas = [nplus(15, 0, 16, 1), nplus(0, 25, 1, 26)][::order]
    result = check(tmp_path, areas[0] + areas[1])
    value, verdict, _ = figure(result.stdout, "LU.b")
    assert value == pytest.approx(25.0, abs=0.01)
    assert verdict == "FAIL"


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    shapes = nplus(5, 0, 6, 1) + nplus(40, 0, 41, 1) + [box(NWELL, 38, -2, 43, 3)]
    result = check(tmp_path, shapes)
    value, verdict, _ = figure(result.stdout, "LU.b")
    assert value == pytest.approx(5.0, abs=0.01)
    assert verdict == "pass"


def test_pplus_inside_nwell_is_no_tie(tmp_path):
    shapes = nplus(25, 0, 26, 1) + tie(27, 0, 28, 1) + [box(NWELL, 26.5, -2, 30, 3)]
    result = check(tmp_path, shapes)
    value, verdict, _ = figure(result.stdout, "LU.b")
    assert value == pytest.approx(25.0, abs=0.01)
    assert verdict == "FAIL"


def test_far_end_of_a_long_area_counts(tmp_path):
    # The kit's deck passes this strip: it flags only N+ shapes that do not touch
    # the tie sized by 20 um, and this one reaches to 15 um of it.
    result = check(tmp_path, nplus(16, 0, 26, 1))
    value, verdict, _ = figure(result.stdout, "LU.b")
    assert value == pytest.approx(25.0, abs=0.01)
    assert verdict == "FAIL"


def test_distance_is_euclidean(tmp_path):
    # 15 um off both edges of the tie's corner is 21.2 um away
    result = check(tmp_path, nplus(15.5, 15.5, 16, 16))
    value, verdict, _ = figure(result.stdout, "LU.b")
    assert value == pytest.approx(15 * 2 ** 0.5, abs=0.01)
    assert verdict == "FAIL"


def test_no_nplus_fails(tmp_path):
    result = check(tmp_path, [])
    assert result.returncode == 2
    assert "no N+ active" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stdout


def test_empty_metal1_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1) + nplus(5, 0, 6, 1))
    result = run_rules(path)
    assert result.returncode == 2
    assert "Metal1" in result.stdout


# Wide-line spacing

NEAR_TIE = nplus(5, 0, 6, 1)


def metal1_pair(gap, y=10.0):
    """A Metal1 line 0.5 um wide and a 0.2 um neighbour, 5 um of run, the given gap apart."""
    return [box(METAL1, 0, y, 5, y + 0.5), box(METAL1, 0, y + 0.5 + gap, 5, y + 0.7 + gap)]


def test_metal1_wide_line_at_025_passes(tmp_path):
    result = check(tmp_path, NEAR_TIE + metal1_pair(0.25))
    value, verdict, _ = figure(result.stdout, "M1.e")
    assert value == pytest.approx(0.25, abs=0.001)
    assert verdict == "pass"
    assert result.returncode == 0


def test_metal1_wide_line_at_020_fails(tmp_path):
    result = check(tmp_path, NEAR_TIE + metal1_pair(0.20))
    value, verdict, _ = figure(result.stdout, "M1.e")
    assert value == pytest.approx(0.20, abs=0.001)
    assert verdict == "FAIL"
    assert result.returncode == 1


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_metal1_space_is_picked_in_either_order(tmp_path, order):
    pairs = [metal1_pair(0.25, y=10), metal1_pair(0.20, y=20)][::order]
    result = check(tmp_path, NEAR_TIE + pairs[0] + pairs[1])
    value, verdict, _ = figure(result.stdout, "M1.e")
    assert value == pytest.approx(0.20, abs=0.001)
    assert verdict == "FAIL"


def test_metal1_line_of_exactly_03_is_not_wide(tmp_path):
    shapes = [box(METAL1, 0, 10, 5, 10.3), box(METAL1, 0, 10.5, 5, 10.8)]
    result = check(tmp_path, NEAR_TIE + shapes)
    _, verdict, line = figure(result.stdout, "M1.e")
    assert "no Metal1 line wider than 0.3 um" in line
    assert verdict == "pass"


def test_metal1_run_of_one_um_is_exempt(tmp_path):
    shapes = [box(METAL1, 0, 10, 5, 10.5), box(METAL1, 1, 10.7, 2, 10.9)]
    result = check(tmp_path, NEAR_TIE + shapes)
    value, verdict, line = figure(result.stdout, "M1.e")
    assert value is None
    assert "> 0.880 um" in line
    assert verdict == "pass"


# The kit's deck passes both wide pairs below at any gap above the plain space
# rule, because its shielded check lets each wide line hide the other.
def metal3_pair(gap):
    return [box(METAL3, 0, 10, 12, 22), box(METAL3, 12 + gap, 10, 24 + gap, 22)]


def test_metal3_wide_pair_at_05_fails(tmp_path):
    result = check(tmp_path, NEAR_TIE + metal3_pair(0.5))
    value, verdict, _ = figure(result.stdout, "M3.f")
    assert value == pytest.approx(0.5, abs=0.001)
    assert verdict == "FAIL"
    value, verdict, _ = figure(result.stdout, "M3.e")
    assert value == pytest.approx(0.5, abs=0.001)
    assert verdict == "pass"
    assert "no Metal2 line" in figure(result.stdout, "M2.f")[2]
    assert "no Metal4 line" in figure(result.stdout, "M4.f")[2]
    assert result.returncode == 1


def test_metal3_wide_pair_at_07_passes(tmp_path):
    result = check(tmp_path, NEAR_TIE + metal3_pair(0.7))
    value, verdict, _ = figure(result.stdout, "M3.f")
    assert value == pytest.approx(0.7, abs=0.001)
    assert verdict == "pass"
    assert result.returncode == 0


def test_metal2_wide_line_is_not_read_as_metal3(tmp_path):
    shapes = [box(METAL2, 0, 10, 5, 10.5), box(METAL2, 0, 10.7, 5, 10.9)]
    result = check(tmp_path, NEAR_TIE + shapes)
    value, verdict, _ = figure(result.stdout, "M2.e")
    assert value == pytest.approx(0.2, abs=0.001)
    assert verdict == "FAIL"
    assert "no Metal3 line wider than 0.39 um" in figure(result.stdout, "M3.e")[2]


def topmetal2_pair(gap):
    return [box(TOPMETAL2, 0, 10, 6, 70), box(TOPMETAL2, 6 + gap, 10, 12 + gap, 70)]


def test_topmetal2_pair_at_4_fails(tmp_path):
    result = check(tmp_path, NEAR_TIE + topmetal2_pair(4.0))
    value, verdict, _ = figure(result.stdout, "TM2.bR")
    assert value == pytest.approx(4.0, abs=0.001)
    assert verdict == "FAIL"
    assert result.returncode == 1


def test_topmetal2_pair_at_6_passes(tmp_path):
    result = check(tmp_path, NEAR_TIE + topmetal2_pair(6.0))
    value, verdict, _ = figure(result.stdout, "TM2.bR")
    assert value == pytest.approx(6.0, abs=0.001)
    assert verdict == "pass"
    assert result.returncode == 0


def test_topmetal2_under_ind_is_not_checked(tmp_path):
    shapes = topmetal2_pair(4.0) + [box(IND, -1, 9, 23, 71)]
    result = check(tmp_path, NEAR_TIE + shapes)
    _, verdict, line = figure(result.stdout, "TM2.bR")
    assert "no TopMetal2 line wider than 5 um outside IND" in line
    assert verdict == "pass"


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-v"]))
