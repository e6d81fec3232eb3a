# Touchstone views

import shutil
import subprocess

import numpy as np
import pytest
import skrf

from sickle import rf, touchstone
from sickle.raw import RawFileError

# Series 50 ohm, then 100 ohm to ground, between two DC-blocked 50 ohm ports:
# S11 = 0.25, S21 = S12 = 0.5, S22 = 0 once the blocks are taken off
DECK = """\
Two-port with DC blocks
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cb1 p1 a 1n
rseries a b 50
rshunt b 0 100
cb2 b p2 1n
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp dec 5 1e8 1e10
write wide_0.raw S_1_1 S_1_2 S_2_1 S_2_2
write only_s11.raw S_1_1
.endc
.end
"""
EXPECTED = np.array([[0.25, 0.5], [0.5, 0.0]])

HEADER = """\
* hot
.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.08
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("sp_run")
    (folder / "two_port.cir").write_text(DECK)
    print(f"\nwriting an sp sweep with ngspice in {folder}")
    result = subprocess.run([ngspice, "-b", "two_port.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return folder


def test_blocks_come_off(runs):
    net = touchstone.read_two_port(runs / "wide_0.raw")
    print(f"read {net.f.size} points, {net.f[0]:g} to {net.f[-1]:g} Hz")

    # Check that the blocks show at 100 MHz and are gone once de-embedded
    assert abs(net.s[0, 0, 0] - 0.25) > 0.01
    bare = touchstone.deembed_blocks(net)
    assert np.allclose(bare.s, EXPECTED, atol=1e-6)


def test_written_view_reads_back(runs, tmp_path):
    bare = touchstone.deembed_blocks(touchstone.read_two_port(runs / "wide_0.raw"))
    conditions = {"corner": "hot", "process": "ff", "res": "bcs", "cap": "bcs", "temp": 85.0, "vdd": 1.08,
                  "extracted": True}
    path = touchstone.write_view(bare, tmp_path / "lna_hot_code5.s2p",
                                 touchstone.header_lines(conditions, 5, deembedded=True))
    text = path.read_text()
    print(text.splitlines()[:8])

    # Check the comment lines and the option line
    assert "! sickle-front LNA, corner hot, trim code 5" in text
    assert "supply 1.08 V, temperature 85 C, passives bcs" in text
    assert "extracted core" in text and "DC blocks at both ports de-embedded" in text
    assert "# Hz S RI R 50" in text

    back = skrf.Network(str(path))
    assert np.allclose(back.f, bare.f)
    assert np.allclose(back.s, EXPECTED, atol=1e-6)
    assert back.s[0, 0, 0].real == pytest.approx(0.25, abs=1e-6)
    assert abs(back.s[0, 1, 1]) < 1e-6


def test_header_names_the_schematic_and_blocks_left_in():
    conditions = {"corner": "typ", "process": "tt", "res": "typ", "cap": "wcs", "temp": 27.0, "vdd": 1.2,
                  "extracted": False}
    text = "\n".join(touchstone.header_lines(conditions, 0, deembedded=False))
    assert "schematic core" in text and "extracted" not in text
    assert "DC blocks at both ports included" in text
    assert "passives res typ, cap wcs" in text


def test_run_conditions(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* lna_core, extracted by Magic\n")
    conditions = touchstone.run_conditions(tmp_path)
    assert conditions == {"corner": "hot", "process": "ff", "res": "bcs", "cap": "bcs", "temp": 85.0,
                          "vdd": 1.08, "extracted": True}
    (tmp_path / "cells.spice").write_text("* lna_core\n")
    assert not touchstone.run_conditions(tmp_path)["extracted"]


def test_header_without_supply_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace(".param vdd=1.08\n", ""))
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(touchstone.ViewError, match="vdd"):
        touchstone.run_conditions(tmp_path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        touchstone.read_two_port(tmp_path / "wide_3.raw")


def test_truncated_raw_fails(runs, tmp_path):
    cut = tmp_path / "wide_0.raw"
    cut.write_bytes((runs / "wide_0.raw").read_bytes()[:-40])
    with pytest.raises(RawFileError):
        touchstone.read_two_port(cut)


def test_raw_without_every_s_parameter_fails(runs):
    with pytest.raises(touchstone.ViewError, match="S_1_2"):
        touchstone.read_two_port(runs / "only_s11.raw")


def test_failed_or_short_bench_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ngspice sweep\ncode = 3\ngain_db = 13.85\n")
    touchstone.check_bench_log(log)
    log.write_text("ngspice sweep\nsparam failed: wrong operating point\n")
    with pytest.raises(touchstone.ViewError, match="failed"):
        touchstone.check_bench_log(log)
    log.write_text("ngspice sweep\ncode = 3\n")
    with pytest.raises(touchstone.ViewError, match="last figure"):
        touchstone.check_bench_log(log)


def test_view_must_be_a_two_port(tmp_path):
    one_port = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="Hz"), s=np.zeros((2, 1, 1)),
                            z0=rf.REFERENCE_OHMS)
    with pytest.raises(touchstone.ViewError, match="two-port"):
        touchstone.write_view(one_port, tmp_path / "one.s2p", ["x"])


def two_port(freq, s11):
    """A two-port whose S11 is the given value at every frequency and whose other terms are zero."""
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz"), s=s, z0=50)


def test_merged_sweeps_take_the_narrow_points_in_order():
    wide = two_port([1e8, 1e9, 2.4e9, 1e10], 0.1)
    narrow = two_port([2.3e9, 2.4e9, 2.5e9], 0.2)
    merged = touchstone.merge_sweeps(wide, narrow)
    assert list(merged.f) == [1e8, 1e9, 2.3e9, 2.4e9, 2.5e9, 1e10]
    assert list(merged.s[:, 0, 0].real) == [0.1, 0.1, 0.2, 0.2, 0.2, 0.1]


def test_merging_a_one_port_fails():
    wide = two_port([1e8, 1e10], 0.1)
    one = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="hz"), s=np.zeros((2, 1, 1)), z0=50)
    with pytest.raises(touchstone.ViewError):
        touchstone.merge_sweeps(wide, one)
