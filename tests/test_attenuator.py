# Matched attenuator in ngspice

import math
import shutil
import subprocess

import numpy as np
import pytest

from sickle import rf
from sickle.raw import read_raw

# Matched 6.02 dB pi pad in 50 ohm, voltage ratio 2, so the available loss is exactly 4
LOSS = 4.0
SHUNT_OHMS = 150.0
SERIES_OHMS = 37.5
RS = 50.0

PAD = f"""\
rshunt1 in 0 {SHUNT_OHMS}
rseries in out {SERIES_OHMS}
rshunt2 out 0 {SHUNT_OHMS}
"""


def run_ngspice(folder, name, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / f"{name}.cir"
    path.write_text(deck)
    result = subprocess.run(
        [ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {path}:\n{result.stdout}\n{result.stderr}")


def pad_noise_deck(temp_c, source_noisy):
    # Make the load noiseless so that only the source and the pad are described
    source_flag = "" if source_noisy else " noisy=0"
    return f"""\
Matched pi pad, gain and noise
.temp {temp_c}
vsrc emf 0 dc 0 ac 1
rsource emf in {RS}{source_flag}
{PAD}rload out 0 {RS} noisy=0
.control
set num_threads=1
ac lin 5 1e9 3e9
write ac.raw v(out) v(emf)
noise v(out) vsrc lin 5 1e9 3e9
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
"""


def expected_nf_db(temp_c):
    t_die = temp_c + 273.15
    return 10 * math.log10(1 + (LOSS - 1) * t_die / 290)


def simulate_pad(tmp_path, temp_c, source_noisy):
    folder = tmp_path / f"pad_{temp_c}c_{'noisy' if source_noisy else 'quiet'}"
    folder.mkdir()
    run_ngspice(folder, "pad", pad_noise_deck(temp_c, source_noisy))
    ac = read_raw(folder / "ac.raw")
    noise = read_raw(folder / "noise.raw")
    return ac, noise


@pytest.mark.parametrize("temp_c", [27, 85])
def test_pad_gain_and_noise_figure(tmp_path, temp_c):
    print(f"\nsimulating the pi pad at {temp_c} C with a noisy source")
    ac, noise = simulate_pad(tmp_path, temp_c, source_noisy=True)

    # Check the gain from half the EMF against the loss
    gain = rf.voltage_gain_db(ac["v(out)"], ac["v(emf)"])
    print(f"gain {gain.min():.4f} to {gain.max():.4f} dB, expected {-10 * math.log10(LOSS):.4f} dB")
    assert np.allclose(gain, -10 * math.log10(LOSS), atol=1e-3)

    # Check the noise figure against the attenuator formula
    nf = rf.noise_figure_db(noise["inoise_spectrum"], RS, temp_c)
    expected = expected_nf_db(temp_c)
    print(f"NF {nf.min():.4f} to {nf.max():.4f} dB, expected {expected:.4f} dB")
    assert noise.scale.size == 5
    assert np.all(abs(nf - expected) < 0.05)

    # Treating the source as noiseless by mistake must not pass
    wrong = rf.noise_figure_db(noise["inoise_spectrum"], RS, temp_c, source_noisy=False)
    print(f"NF with the source noise left in {wrong.mean():.4f} dB")
    assert np.all(wrong - expected > 0.5)


def test_pad_noiseless_source(tmp_path):
    print("\nsimulating the pi pad at 85 C with a noiseless source resistor")
    _, noise = simulate_pad(tmp_path, 85, source_noisy=False)

    nf = rf.noise_figure_db(noise["inoise_spectrum"], RS, 85, source_noisy=False)
    expected = expected_nf_db(85)
    print(f"NF {nf.mean():.4f} dB, expected {expected:.4f} dB")
    assert np.all(abs(nf - expected) < 0.05)

    # Subtracting a source noise that is not there must not pass
    wrong = rf.noise_figure_db(noise["inoise_spectrum"], RS, 85, source_noisy=True)
    print(f"NF with a source noise subtracted that is not there {wrong.mean():.4f} dB")
    assert np.all(expected - wrong > 0.5)


def test_pad_temperature_reaches_resistor_noise(tmp_path):
    print("\ncomparing the pad's input noise at 27 C and 85 C")
    _, cold = simulate_pad(tmp_path, 27, source_noisy=True)
    _, hot = simulate_pad(tmp_path, 85, source_noisy=True)

    # Input noise power must scale with absolute temperature
    ratio = hot["inoise_spectrum"] ** 2 / cold["inoise_spectrum"] ** 2
    expected_ratio = (85 + 273.15) / (27 + 273.15)
    print(f"noise power ratio {ratio.mean():.6f}, expected {expected_ratio:.6f}")
    assert np.allclose(ratio, expected_ratio, rtol=1e-6)

    # The NF step between the two must be the formula's own
    step = rf.noise_figure_db(hot["inoise_spectrum"], RS, 85) - rf.noise_figure_db(
        cold["inoise_spectrum"], RS, 27
    )
    expected_step = expected_nf_db(85) - expected_nf_db(27)
    print(f"NF step {step.mean():.4f} dB, expected {expected_step:.4f} dB")
    assert np.all(abs(step - expected_step) < 0.01)


def test_pad_s_parameters(tmp_path):
    print("\nsimulating the pi pad with .sp")
    folder = tmp_path / "pad_sp"
    folder.mkdir()
    run_ngspice(folder, "pad_sp", f"""\
Matched pi pad, S-parameters
v1 in 0 dc 0 ac 1 portnum 1 z0 {RS}
v2 out 0 dc 0 ac 0 portnum 2 z0 {RS}
{PAD}.control
set num_threads=1
sp lin 11 1e8 10e9
write sp.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
""")
    sp = read_raw(folder / "sp.raw")

    # Read the ports and check transmission against the loss
    net = rf.network(sp.scale, sp["S_1_1"], sp["S_1_2"], sp["S_2_1"], sp["S_2_2"])
    s21 = net.s[:, 1, 0]
    print(f"|S21| {abs(s21).min():.6f} to {abs(s21).max():.6f}, |S11| max {abs(net.s[:, 0, 0]).max():.2e}")
    assert np.allclose(abs(s21) ** 2, 1 / LOSS, rtol=1e-6)
    assert np.allclose(rf.zin_from_s11(net.s[:, 0, 0]), RS, atol=1e-6)

    # Check Rollett K and |delta| against the matched-pad values
    k, delta = rf.rollett(net)
    print(f"K {k.min():.6f}, |delta| {delta.max():.6f}, expected {(1 + LOSS ** -2) * LOSS / 2:.6f} and {1 / LOSS:.6f}")
    assert np.allclose(k, (1 + LOSS ** -2) * LOSS / 2, rtol=1e-6)
    assert np.allclose(delta, 1 / LOSS, rtol=1e-6)
