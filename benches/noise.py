# Noise figure bench

import numpy as np

from sickle import bench, nodeset, rf, spice
from sickle.raw import read_raw

# One summary a point, so that ngspice keeps each device's output noise
NOISE = "noise v(out) vsrc lin 9 2.40e9 2.48e9 1"
PLOT_NOISE = "noise v(out) vsrc lin 31 2.30e9 2.60e9"

# Gate and sink-gate resistors of the bias (MN1, MP1, MP2, MN3, MN4), each the kit's NR1 device
BIAS_RESISTORS = ("xrg", "xrgp", "xrgt", "xrgf", "xrbs")


def resistor_vector(instance):
    return f"onoise_n.xdut.xamp.xbias.{instance}.nr1"


def main():
    nodesets = nodeset.operating_point("noise op", bench.fixture(bench.MID_CODE, bench.sp_ports()))
    report, _ = bench.trim_sweep("noise trim sweep", nodesets)
    code = report["code"]

    # Run .noise at the picked code
    control = [".control"] + bench.op_lines()
    vectors = " ".join(resistor_vector(instance) for instance in BIAS_RESISTORS)
    control += [NOISE, "setplot noise1", f"write noise.raw inoise_spectrum onoise_spectrum {vectors}"]
    control += [PLOT_NOISE, "setplot noise3", "write noise_plot.raw inoise_spectrum", ".endc", ".end"]
    deck = spice.deck_head("noise") + bench.fixture(code, bench.emf_source() + nodesets)
    log = spice.run(deck + "\n".join(control) + "\n", "noise")
    bench.check_op(log)
    raw = read_raw(spice.run_dir() / "noise.raw")

    # Refer to a 290 K source: the source resistor sits at the die temperature
    temp_c = float(spice.environment("SIGNOFF_TEMP"))
    nf = rf.noise_figure_db(raw["inoise_spectrum"], bench.SOURCE_OHMS, temp_c, source_noisy=True)

    # Print the NF with each gate resistor of the bias left out, the other sources unchanged
    total = np.asarray(raw["onoise_spectrum"]) ** 2
    for resistor in BIAS_RESISTORS:
        share = np.asarray(raw[resistor_vector(resistor)]) ** 2
        quiet = raw["inoise_spectrum"] * np.sqrt(1 - share / total)
        without = rf.noise_figure_db(quiet, bench.SOURCE_OHMS, temp_c, source_noisy=True)
        print(f"{resistor}: nf {np.max(nf):.3f} dB with its noise, {np.max(without):.3f} dB without", flush=True)

    bench.figure("code", code)
    bench.figure("nf_centre_db", float(np.interp(bench.CENTRE_HZ, raw.scale, nf)))
    bench.figure("nf_db", float(np.max(nf)))


if __name__ == "__main__":
    bench.run_bench("noise", main)
