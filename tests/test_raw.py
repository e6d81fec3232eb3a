# Raw file reading

import shutil
import subprocess

import numpy as np
import pytest

from sickle.raw import RawFileError, read_raw

DECK = """\
Raw file source, divider
vsrc in 0 dc 0 ac 1
rtop in out 30
rbottom out 0 10
.control
set num_threads=1
ac lin 4 1e9 4e9
write ac_binary.raw v(out) v(in)
noise v(out) vsrc lin 4 1e9 4e9
setplot noise1
write noise_binary.raw inoise_spectrum onoise_spectrum
set filetype=ascii
write noise_ascii.raw inoise_spectrum onoise_spectrum
setplot ac1
write ac_ascii.raw v(out) v(in)
.endc
.end
"""


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw_source")
    (folder / "divider.cir").write_text(DECK)
    print(f"\nwriting raw files with ngspice in {folder}")
    result = subprocess.run(
        [ngspice, "-b", "divider.cir"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return folder


def test_reads_binary_and_ascii(good):
    for kind in ("binary", "ascii"):
        ac = read_raw(good / f"ac_{kind}.raw")
        noise = read_raw(good / f"noise_{kind}.raw")
        print(f"{kind}: {ac} with {ac.names}, {noise} with {noise.names}")

        # Check the scale and the complex AC vectors
        assert ac.scale.dtype == np.float64
        assert np.allclose(ac.scale, [1e9, 2e9, 3e9, 4e9])
        assert np.iscomplexobj(ac["v(out)"])
        assert np.allclose(ac["V(OUT)"], 0.25)
        assert np.allclose(ac["v(in)"], 1.0)

        # Check the real noise vectors against 4kTR of the divider
        assert not np.iscomplexobj(noise["inoise_spectrum"])
        onoise = np.sqrt(4 * 1.38064852e-23 * 300.15 * 7.5)
        assert np.allclose(noise["onoise_spectrum"], onoise, rtol=1e-9)
        assert np.allclose(noise["INOISE_spectrum"], onoise * 4, rtol=1e-9)
        assert "Inoise_Spectrum" in noise and "v(out)" not in noise

    print("binary and ASCII agree")
    assert np.array_equal(read_raw(good / "ac_binary.raw")["v(out)"],
                          read_raw(good / "ac_ascii.raw")["v(out)"])


def test_missing_file_and_vector(good, tmp_path):
    print("\nmissing file and missing vector")
    with pytest.raises(RawFileError, match="no such file") as caught:
        read_raw(tmp_path / "absent.raw")
    assert "absent.raw" in str(caught.value)

    raw = read_raw(good / "ac_binary.raw")
    with pytest.raises(RawFileError, match="no vector 'v\\(mid\\)'") as caught:
        raw["v(mid)"]
    assert "ac_binary.raw" in str(caught.value)


def replace_once(data, old, new):
    assert old in data, old
    return data.replace(old, new, 1)


def replace_first_ascii_value(data, text):
    # Replace the first vector value after the scale, one line below the point index
    start = data.index(b"\n\t", data.index(b"Values:\n")) + 2
    end = data.index(b"\n", start)
    return data[:start] + text + data[end:]


def overwrite_first_value(data, value):
    # Put a float64 over the first data vector after the scale
    start = data.index(b"\nBinary:\n") + len(b"\nBinary:\n") + 16
    return data[:start] + np.array([value, 0.0]).tobytes() + data[start + 16:]


GARBLED = {
    "binary cut short": ("ac_binary.raw", lambda d: d[:-10], "not enough data"),
    "binary cut in the header": ("ac_binary.raw", lambda d: d[:150], "no plot with data"),
    "binary with bytes left over": ("ac_binary.raw", lambda d: d + d[-32:], "padded"),
    "binary with fewer points in the header": (
        "ac_binary.raw", lambda d: replace_once(d, b"No. Points: 4", b"No. Points: 3"), "padded"),
    "binary with more points in the header": (
        "ac_binary.raw", lambda d: replace_once(d, b"No. Points: 4", b"No. Points: 5"), "not enough data"),
    "binary flagged real": (
        "ac_binary.raw", lambda d: replace_once(d, b"Flags: complex", b"Flags: real"), "truncated or padded"),
    "wrong variable count": (
        "ac_binary.raw", lambda d: replace_once(d, b"No. Variables: 3", b"No. Variables: 4"), "4 variables"),
    "wrong data keyword": (
        "ac_binary.raw", lambda d: replace_once(d, b"Binary:", b"Binery:"), "no plot with data"),
    "missing plot name": (
        "ac_binary.raw", lambda d: replace_once(d, b"Plotname: AC Analysis\n", b""), "lacks the field 'Plotname'"),
    "junk before the header": ("ac_binary.raw", lambda d: b"\x00\xff\x13 " + d, "not a readable"),
    "empty file": ("ac_binary.raw", lambda d: b"", "no plot with data"),
    "two plots": ("ac_binary.raw", lambda d: d + d, "2 plots"),
    "NaN in binary": ("ac_binary.raw", lambda d: overwrite_first_value(d, np.nan), "NaN or inf"),
    "inf in binary": ("ac_binary.raw", lambda d: overwrite_first_value(d, np.inf), "NaN or inf"),
    "ASCII cut at a line": (
        "noise_ascii.raw", lambda d: d[:d.rindex(b"\n\t")], "end of file encountered too early"),
    "ASCII cut in the last number": (
        "noise_ascii.raw", lambda d: d.rstrip(b"\n")[:-4], "last value line is incomplete"),
    "ASCII with fewer points in the header": (
        "noise_ascii.raw", lambda d: replace_once(d, b"No. Points: 4", b"No. Points: 3"), "value lines"),
    "ASCII with no points": (
        "noise_ascii.raw",
        lambda d: replace_once(d[:d.index(b"Values:\n") + 8], b"No. Points: 4", b"No. Points: 0"),
        "No points"),
    "ASCII non-numeric value": (
        "noise_ascii.raw", lambda d: replace_first_ascii_value(d, b"abc"), "could not convert"),
    "ASCII NaN value": ("noise_ascii.raw", lambda d: replace_first_ascii_value(d, b"nan"), "NaN or inf"),
    "ASCII bad variable line": (
        "noise_ascii.raw", lambda d: replace_once(d, b"\tinoise_spectrum\tvoltage-density", b" inoise_spectrum"),
        "Variables section"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_file_is_refused(good, tmp_path, case):
    source, garble, reason = GARBLED[case]
    path = tmp_path / "garbled.raw"
    path.write_bytes(garble((good / source).read_bytes()))

    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    message = str(caught.value)
    print(f"\n{case}: {message}")
    assert message.startswith(str(path))
    assert reason.lower() in message.lower()
