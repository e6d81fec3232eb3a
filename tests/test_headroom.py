# Saturation headroom: netlist flattening and the least margin

from pathlib import Path

import pytest

from benches import headroom as bench_headroom
from sickle import headroom

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
TOP_NETS = ["in", "ref", "out", "en", "vdd", "0"]


def flat():
    files = [CASES / "headroom_two_level.sp"]
    return headroom.flatten(headroom.read_subcircuits(files), "top", "xdut", TOP_NETS)


def write_case(tmp_path, text):
    path = tmp_path / "case.sp"
    path.write_text(text)
    return path


def test_flatten_known_paths_and_nets():
    devices = {device.path: device for device in flat()}
    print("\nflattened: " + ", ".join(sorted(devices)))
    assert sorted(devices) == [
        "xdut.xamp.xa", "xdut.xamp.xb", "xdut.xamp.xc", "xdut.xamp.xd",
        "xdut.xbias", "xdut.xoff", "xdut.xtail",
    ]

    # Port nets take the caller's names, inner nets the instance path, and the continuation line is read
    xb = devices["xdut.xamp.xb"]
    assert (xb.drain, xb.gate, xb.source) == ("out", "ref", "xdut.tail")
    assert devices["xdut.xamp.xa"].drain == "xdut.xamp.mid"
    assert devices["xdut.xtail"].source == "0"
    assert devices["xdut.xamp.xc"].model == "sg13_lv_pmos"
    assert xb.vector == "@n.xdut.xamp.xb.nsg13_lv_nmos"


def test_diodes_and_switches():
    devices = {device.path: device for device in flat()}
    diodes = sorted(path for path, device in devices.items() if headroom.is_diode(device))
    switches = sorted(path for path, device in devices.items() if headroom.gated_by(device, {"en"}))
    print(f"\ndiodes {diodes}, switches {switches}")
    assert diodes == ["xdut.xamp.xc", "xdut.xbias"]
    assert switches == ["xdut.xoff"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_in_either_order(order):
    devices = flat()[:3]
    vds = {device.path: value for device, value in zip(devices, [0.30, 0.25, 0.40][::order])}
    vdsat = {device.path: value for device, value in zip(devices, [0.20, 0.20, 0.10][::order])}
    margin = headroom.margins(devices, vds, vdsat)
    name, least = headroom.worst(margin)
    print(f"\norder {order}: least {least * 1e3:.1f} mV at {name}")
    assert least == pytest.approx(0.05)
    assert name == devices[1].path


def test_negative_margin_is_kept():
    devices = flat()[:2]
    margin = headroom.margins(devices, {d.path: 0.1 for d in devices}, {devices[0].path: 0.15, devices[1].path: 0.05})
    assert headroom.worst(margin) == (devices[0].path, pytest.approx(-0.05))


def test_missing_operating_point_fails():
    devices = flat()[:2]
    with pytest.raises(headroom.NetlistError):
        headroom.margins(devices, {devices[0].path: 0.3}, {devices[0].path: 0.1})
    with pytest.raises(headroom.NetlistError):
        headroom.worst({})


@pytest.mark.parametrize("text", [
    ".subckt top in ref out en vdd vss\nxa out in vss vss sg13_lv_nmos w=1u l=1u\n",
    ".ends top\n",
    ".subckt top in ref out en vdd vss\nxa out in vss sg13_lv_nmos w=1u l=1u\n.ends top\n",
    ".subckt top in ref out en vdd vss\nxa out in vss vss missing_cell w=1u\n.ends top\n",
    "+ w=1u\n",
    ".subckt top in out vdd vss\n.ends top\n",
])
def test_garbled_netlists_fail(tmp_path, text):
    with pytest.raises(headroom.NetlistError) as error:
        files = [write_case(tmp_path, text)]
        headroom.flatten(headroom.read_subcircuits(files), "top", "xdut", TOP_NETS)
    print(f"\n{text.splitlines()[0]!r}: {error.value}")


def test_no_top_subcircuit_fails():
    with pytest.raises(headroom.NetlistError):
        headroom.flatten(headroom.read_subcircuits([CASES / "headroom_two_level.sp"]), "nothere", "xdut", TOP_NETS)


def test_amplifier_device_list():
    # The bias and the hand-written core, as the bench reads them
    files = [ROOT / "ip" / "lna_bias.sp", ROOT / "ip" / "inductor_q10.sp"]
    files += [ROOT / "ip" / f"{name}.sp" for name in bench_headroom.CORE_FILES]
    judged, left_out = bench_headroom.judged_devices(files)
    judged = {device.path for device in judged}
    print(f"\n{len(judged)} judged, {len(left_out)} left out")
    for path in ("xdut.xamp.xcore.xinv.xmn1", "xdut.xamp.xcore.xfol.xmn4", "xdut.xamp.xbias.xms1c",
                 "xdut.xamp.xbias.xsv2.xa2", "xdut.xamp.xbias.xmp3", "xdut.xamp.xbias.xms5"):
        assert path in judged
    assert left_out["xdut.xamp.xbias.xmr"].startswith("diode")
    assert left_out["xdut.xamp.xcore.xbank.xs0"] == "a switch"

    # Every power-down device is a switch, so none of them is judged
    offs = [path for path in left_out if path.startswith("xdut.xamp.xbias.xoff")]
    assert len(offs) >= 10
    assert all(left_out[path] == "a switch" for path in offs)
