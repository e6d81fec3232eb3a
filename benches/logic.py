# Trim register logic bench

import re
import sys

from sickle import external, spice
from sickle import trim_logic as logic

REGISTER = spice.ROOT / "rtl" / "lna_trim_reg.sv"
RESET_TEST = spice.ROOT / "benches" / "lna_trim_reset.sv"
COSIM_TOP = spice.ROOT / "benches" / "lna_trim_cosim.sv"
CODES = range(8)
TOOL_SECONDS = 300

# d_cosim reports a missing or mismatched register only as a warning
COSIM_ERRORS = re.compile(r"unable to open|mismatched|message: .*(failed|cannot)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def tool(command, folder, name):
    """Run one tool in the bench folder and return its output; a missing tool or a crash raises."""
    try:
        result = external.run(command, folder, folder / f"{name}.log", TOOL_SECONDS)
    except external.ToolError as error:
        raise BenchError(str(error)) from None
    return result.stdout + result.stderr


def reset_test(folder):
    """The register alone in Icarus: count outputs that are X or Z after reset."""
    tool(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "lna_trim_reset", RESET_TEST, REGISTER], folder, "reset_build")
    text = tool(["vvp", "-n", "reset.vvp"], folder, "reset_test")
    for line in text.strip().splitlines():
        print(f"reset test: {line}", flush=True)
    return logic.unknown_outputs(text)


def deck(vvp, codes, vdd):
    signals, stop = logic.stimulus(codes)
    lines = [
        "* trim register and model",
        f".include {spice.environment('SIGNOFF_HEADER')}",
        "vdd vdd 0 {vdd}",
        "",
        f"* serial port from ideal sources with {logic.EDGE_NS:g} ns edges",
    ]
    for name, transitions in signals.items():
        lines.append(f"v{name} {name} 0 pwl({logic.pwl(transitions, vdd, stop)})")

    # Give the input bridge one threshold and short delays.
    # Between two thresholds it passes X, and Icarus takes 0 to X to 1 as two rising edges.
    lines += [
        "aport [sclk sdata sload rst_n] [d_sclk d_sdata d_sload d_rst_n] port_bridge",
        ".model port_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p",
        "",
        "* register in Icarus, named relative to the run folder because ngspice lowercases model cards",
        "aregister [d_sclk d_sdata d_sload d_rst_n] [d_b2 d_b1 d_b0] trim_register",
        f'.model trim_register d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "",
        "* code bits driven to the supply rails with real edges",
        "acode [d_b2 d_b1 d_b0] [q_b2 q_b1 q_b0] code_bridge",
        ".model code_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p",
    ]
    for bit in logic.BITS:
        lines.append(f"r{bit} q_{bit} {bit} 1k")
    lines += [
        "",
        "* amplifier model with the 50 ohm source, pad and mixer load",
        "nlna rfin out vdd b2 b1 b0 cres vdd 0 trim_lna",
        ".model trim_lna sickle_lna",
        "vsrc emf 0 0",
        "rsrc emf rfin 50",
        "cpad rfin 0 100f",
        "cmix out 0 250f",
        "rmix out 0 2k",
        "",
        ".control",
        f"tran 0.1n {stop:g}n",
    ]
    for name, time, _ in logic.checkpoints(codes):
        for node in logic.BITS + ("cres",):
            lines.append(f"meas tran {node}_{name} find v({node}) at={time:g}n")
    for parameter in logic.CAPACITANCE_PARAMETERS:
        lines.append(f"print @trim_lna[{parameter}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cosim_failures(folder, codes, vdd):
    """Load each code over the serial port and check the register's outputs and the model's cres."""
    tool(
        ["iverilog", "-g2012", "-o", "cosim.vvp", "-s", "lna_trim_cosim", COSIM_TOP, REGISTER],
        folder, "cosim_build",
    )
    (folder / "logic.sp").write_text(deck("cosim.vvp", codes, vdd))
    text = tool(["ngspice", "-b", "logic.sp"], folder, "logic")
    errors = [
        line.strip() for line in text.splitlines()
        if spice.ERROR_PATTERNS.match(line.strip()) or COSIM_ERRORS.search(line)
    ]
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")

    # Every measure and parameter must be there
    points = logic.checkpoints(codes)
    names = [f"{node}_{name}" for name, _, _ in points for node in logic.BITS + ("cres",)]
    names += [f"@trim_lna[{parameter}]" for parameter in logic.CAPACITANCE_PARAMETERS]
    try:
        found = spice.values(text, names)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    parameters = {parameter: found[f"@trim_lna[{parameter}]"] for parameter in logic.CAPACITANCE_PARAMETERS}
    print("model: " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in parameters.items()), flush=True)

    failures = []
    readings = []
    for name, _, code in points:
        levels = {bit: found[f"{bit}_{name}"] for bit in logic.BITS}
        failures += logic.level_failures(name, levels, code, vdd)
        readings.append((name, code, found[f"cres_{name}"]))
        print(f"{name}: code {code}, cres {found[f'cres_{name}']:.4f} V", flush=True)
    failures += logic.cres_failures(readings, parameters)
    return failures


def main():
    folder = spice.run_dir()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    undecided = []

    # Reset test in Icarus
    try:
        unknown = reset_test(folder)
        print(f"unknown_outputs = {unknown}", flush=True)
    except (BenchError, logic.CheckError) as error:
        undecided.append(f"reset test: {error}")

    # Serial loads against the model; a run that can't finish counts as a failure
    try:
        failures = cosim_failures(folder, list(CODES), vdd)
    except (BenchError, logic.CheckError) as error:
        undecided.append(f"logic bench: {error}")
        failures = [str(error)]
    for failure in failures:
        print(f"failed: {failure}", flush=True)
    print(f"failures = {len(failures)}", flush=True)

    if undecided:
        for reason in undecided:
            print(reason, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
