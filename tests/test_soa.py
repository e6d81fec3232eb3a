# Device voltage check

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sickle import soa, spice
from sickle.raw import Raw, RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "soa_cells_library.spice"
LIMITS = {model: {pair: 1.6 for pair, _, _ in soa.PAIRS} for model in soa.CARD_MODELS}

NAMING_DECK = """\
Device voltage check, net names as ngspice writes them
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.include {cases}/soa_wake_cells.sp
.include {stdcell}
xdut x gp sp g vdd 0 wake_core
xinv inv g vdd 0 sg13g2_inv_1
vdd vdd 0 1.2
vsp sp 0 1.2
vg g 0 pulse(0 1.2 0.5n 0.1n 0.1n 1n 3n)
rgp gp vdd 100k
cload x 0 1p
.control
tran 10p 3n
write naming.raw
.endc
.end
"""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's model card and standard cells can't be read")
    return Path(root)


def wake_devices(library=(CELLS,)):
    return soa.transistors(soa.read_deck(CASES / "soa_wake.sp", library=library))


def negated(raw):
    vectors = {name: raw[name] if index == 0 else -raw[name] for index, name in enumerate(raw.names)}
    return Raw(raw.path, raw.plotname, vectors)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_device_and_pair_in_either_order(order, sign):
    devices = wake_devices()[::order]
    raw = read_raw(CASES / "soa_wake.raw")
    raw = raw if sign > 0 else negated(raw)
    worst = soa.least_margin(devices, [("wake", raw)], LIMITS)
    print(f"\norder {order:+d}, sign {sign:+d}: {worst.describe()}")

    # gp at 1.70 V over x at 0.01 V at 1 ns
    assert worst.device.path == "xdut.xmp1"
    assert worst.pair == "vgd"
    assert worst.volts == pytest.approx(sign * 1.69)
    assert worst.margin_mv == pytest.approx(-90.0)
    assert worst.time == pytest.approx(1e-9)


def test_margin_by_hand():
    # Check the second PMOS alone, whose drain xdut.xb sits at 0.2 V when gp peaks
    devices = [device for device in wake_devices() if device.path == "xdut.xmpb"]
    raw = read_raw(CASES / "soa_wake.raw")
    worst = soa.least_margin(devices, [("wake", raw)], LIMITS)
    expected = 1.6 - abs(1.7 - 0.2)
    print(f"\nxdut.xmpb: {worst.margin_mv:.1f} mV, by hand {expected * 1e3:.1f} mV")
    assert (worst.pair, worst.device.drain) == ("vgd", "xdut.xb")
    assert worst.margin == pytest.approx(expected)
    assert worst.time == pytest.approx(1e-9)


def test_check_runs_prints_the_worst(capsys):
    runs = [("wake", CASES / "soa_wake.sp", read_raw(CASES / "soa_wake.raw"))]
    worst = soa.check_runs(runs, library=[CELLS], limits=LIMITS)
    printed = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + printed, end="")
    assert "soa wake: 5 transistors over 4 points, least margin -90.0 mV" in printed
    assert "soa worst: xdut.xmp1 (sg13_lv_pmos), VGD from gp to x" in printed
    assert worst.run == "wake"


@pytest.mark.parametrize("library", ["case", "kit"])
def test_cells_from_the_library(library):
    files = [CELLS] if library == "case" else [pdk_root() / soa.STDCELL_FILE]
    devices = {device.path: device for device in wake_devices(files)}
    print(f"\n{library} library: " + ", ".join(sorted(devices)))
    assert devices["xinv.xn0"] == soa.Transistor("xinv.xn0", "sg13_lv_nmos", "inv", "g", "0", "0")
    assert devices["xinv.xp0"] == soa.Transistor("xinv.xp0", "sg13_lv_pmos", "inv", "g", "vdd", "vdd")


def test_save_lines_cover_every_terminal():
    deck = CASES / "soa_wake.sp"
    lines = soa.save_lines(deck.read_text(), deck, vectors=["i(vdd)"], library=[CELLS])
    print("\n" + "\n".join(lines))
    saved = [word for line in lines for word in line.split()[1:]]
    assert all(line.startswith("save ") for line in lines)
    assert saved == ["i(vdd)", "v(g)", "v(gp)", "v(inv)", "v(sp)", "v(vdd)", "v(x)", "v(xdut.xb)"]


def test_undefined_cell_without_library_fails():
    with pytest.raises(soa.SoaError, match="sg13g2_inv_1, which is not defined") as caught:
        wake_devices(library=())
    print(f"\n{caught.value}")


def test_missing_node_fails():
    devices = soa.transistors(soa.read_deck(CASES / "soa_missing_node.sp"))
    raw = read_raw(CASES / "soa_wake.raw")
    with pytest.raises(soa.SoaError, match=r"no v\(xx\)") as caught:
        soa.least_margin(devices, [("wake", raw)], LIMITS)
    print(f"\n{caught.value}")


def test_garbled_netlist_fails():
    with pytest.raises(soa.SoaError, match="'l' follows the parameters of xmn2") as caught:
        soa.read_deck(CASES / "soa_garbled.sp")
    print(f"\n{caught.value}")


def test_undefined_subcircuit_fails():
    with pytest.raises(soa.SoaError, match="xbias instantiates lna_nothing") as caught:
        soa.transistors(soa.read_deck(CASES / "soa_undefined.sp", library=[CELLS]))
    print(f"\n{caught.value}")


def test_empty_and_operating_point_raw_files_fail():
    with pytest.raises(RawFileError) as caught:
        read_raw(CASES / "soa_empty.raw")
    print(f"\nempty: {caught.value}")

    raw = read_raw(CASES / "soa_op.raw")
    with pytest.raises(soa.SoaError, match="not a transient") as caught:
        soa.least_margin(wake_devices(), [("op", raw)], LIMITS)
    print(f"operating point: {caught.value}")


def test_card_without_a_limit_fails():
    with pytest.raises(soa.SoaError, match="sg13g2_lv_pmos_psp_rf has no VGB_MAX") as caught:
        soa.card_limits(CASES / "soa_card_no_vgb.lib")
    print(f"\n{caught.value}")


def test_kit_card_gives_the_limits():
    path = pdk_root() / soa.CARD_FILE
    limits = soa.card_limits(path)
    print(f"\n{path}: {limits}")
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        assert limits[model] == {pair: 1.6 for pair, _, _ in soa.PAIRS}


def test_kit_card_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(soa.SoaError, match="PDK_ROOT is not set") as caught:
        soa.card_limits()
    print(f"\n{caught.value}")


def test_ngspice_names_the_nets_as_the_check_does(tmp_path):
    # Run the case circuit on the kit's models, so that every flattened net must turn up in ngspice's own raw file
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = pdk_root()
    deck = tmp_path / "naming.sp"
    deck.write_text(NAMING_DECK.format(
        models=root / "ihp-sg13g2/libs.tech/ngspice/models", cases=CASES.resolve(), stdcell=root / soa.STDCELL_FILE,
    ))
    (tmp_path / ".spiceinit").write_text(spice.spiceinit_text())
    print(f"\nrunning ngspice in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if spice.ERROR_PATTERNS.match(line.strip())]
    if result.returncode != 0 or errors or not (tmp_path / "naming.raw").is_file():
        pytest.fail(f"ngspice failed:\n{log}")

    devices = soa.transistors(soa.read_deck(deck))
    raw = read_raw(tmp_path / "naming.raw")
    worst = soa.least_margin(devices, [("naming", raw)], soa.card_limits())
    print(worst.describe())
    assert "v(xdut.xb)" in raw
    assert len(devices) == 5

    # Recompute the worst pair from the raw file directly
    _, first, second = next(pair for pair in soa.PAIRS if pair[0] == worst.pair)
    wave = {node: raw[f"v({node})"] if node != "0" else np.zeros(raw.scale.size)
            for node in (worst.device.node(first), worst.device.node(second))}
    difference = wave[worst.device.node(first)] - wave[worst.device.node(second)]
    assert worst.margin == pytest.approx(1.6 - np.abs(difference).max())
