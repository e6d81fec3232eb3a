# Mixer testbench netlist

from pathlib import Path

from sickle import lo_drive, spice

LO_HZ = lo_drive.LO_HZ
CODES = range(16)
MID_CODE = 8
BITS = ("t3", "t2", "t1", "t0")

# Phases in the order that they turn on, with their IF nodes
PHASES = ("lo0", "lo90", "lo180", "lo270")
IF_NODES = {"lo0": "if0", "lo90": "if90", "lo180": "if180", "lo270": "if270"}

# Clocks whose AND forms each phase (mix_lo), so that holding both high turns that switch on
PHASE_CLOCKS = {
    "lo0": ("loi_p", "loq_n"),
    "lo90": ("loq_p", "loi_p"),
    "lo180": ("loi_n", "loq_p"),
    "lo270": ("loq_n", "loi_n"),
}

# Output impedance of the extracted amplifier at 2.44 GHz, 35.8 - j1.05 ohm at code 3 and 35.8 - j1.10 ohm
# at code 4 (S22 of signoff sim signoff/sickle.toml sparam --corner typ, with the bench's mixer load taken
# out); within 0.1 ohm from 2.40 to 2.48 GHz, so a plain resistor stands for it
SOURCE_OHMS = 36.0
# DC level of the amplifier's out, behind CM
SOURCE_DC = 0.5
IF_LOAD_FARADS = 100e-15
IF_BIAS_OHMS = 1e9
BIT_OHMS = 1e3
# vcm as a share of the supply (mix_bias's divider)
VCM_SHARE = 0.2083


class DeckError(ValueError):
    pass


def supply():
    return float(spice.environment("SIGNOFF_VDD"))


def bit_levels(code, vdd=None):
    """Source level of each Q-pair trim bit (t3 the MSB) for a code of 0 to 15."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise DeckError(f"trim code {code!r} is outside 0 to 15")
    vdd = supply() if vdd is None else vdd
    return {bit: vdd * ((code >> (3 - index)) & 1) for index, bit in enumerate(BITS)}


def alter_code(code, vdd=None):
    """Control lines that set the Q-pair trim to a code within a run."""
    return [f"alter v{bit} dc={level:g}" for bit, level in bit_levels(code, vdd).items()]


def switch_device(phase):
    """The switch's transistor for @...[gds] and other operating-point values."""
    if phase not in PHASES:
        raise DeckError(f"no phase {phase!r}")
    return f"@n.xsw.xs{phase[2:]}.nsg13_lv_nmos"


def alter_switch_on(phase, vdd=None):
    """Control lines that hold the clocks at DC so that .op and .ac see one switch on through the generator.

    The two clocks whose AND forms the phase sit at vdd, the other two at 0 V; a phase of None turns
    every switch off. The clocks' pulses stay as they were for a transient.
    """
    if phase is not None and phase not in PHASES:
        raise DeckError(f"no phase {phase!r}")
    vdd = supply() if vdd is None else vdd
    high = PHASE_CLOCKS[phase] if phase else ()
    return [f"alter vck_{clock} dc={vdd if clock in high else 0:g}" for clock in lo_drive.PHASES]


def alter_probe(node=None):
    """Control lines that put 1 A of AC into one IF node's probe (None for none) and 0 into the others."""
    if node is not None and node not in IF_NODES.values():
        raise DeckError(f"no IF node {node!r}")
    return [f"alter @iprobe_{name}[acmag]={1 if name == node else 0}" for name in IF_NODES.values()]


def source_lines(ac=0, tran="", dc=SOURCE_DC):
    """An ideal EMF (emf) behind the amplifier's output impedance into rf; tran is a transient function."""
    return [
        "* amplifier: ideal EMF behind its output impedance at 2.44 GHz",
        f"vsrc emf 0 dc {dc:g} ac {ac:g} {tran}".rstrip(),
        f"rsrc emf rf {SOURCE_OHMS:g}",
    ]


def convergence_lines(vdd, nodes=("m", "if0", "if90", "if180", "if270"), trims=("xtrimi", "xtrimq")):
    """Option and nodesets that let ngspice find the DC operating point with the switches off.

    nodes are the switch quad's m and IF nets and trims the trim banks' instance paths, as the deck names them.
    """
    # Give every node 1 Tohm to ground and start the floating nodes at their levels: the IF nodes behind off
    # switches and the off trim units' bottom plates otherwise defeat every DC method in some mismatch
    # samples, and ngspice falls back silently on a transient operating point at the clocks' start
    lines = [".option rshunt=1e12"]
    lines += [f".nodeset v({node})={vdd * VCM_SHARE:.4g}" for node in nodes]
    for trim in trims:
        lines += [f".nodeset v({trim}.b{side}{bit})=0" for side in "pn" for bit in range(4)]
    return lines


def mixer_lines(code=MID_CODE, vdd=None):
    """The mixer with its generator, bias, trims and loads, in a fixed element order."""
    lines = convergence_lines(supply() if vdd is None else vdd)
    lines += lo_drive.clock_lines()
    lines += [
        "* LO generator and bias on their own supply",
        "vmix vmix 0 {vdd}",
        "xbias vcm vmix 0 mix_bias",
        "xlo loi_p loi_n loq_p loq_n lo0 lo90 lo180 lo270 vmix 0 mix_lo",
        "* switch quad",
        "xsw rf m if0 if90 if180 if270 lo0 lo90 lo180 lo270 vcm 0 mix_switch",
        "* I-pair trim held at mid code, Q-pair trim from the code sources",
        "xtrimi if0 if180 vmix 0 0 0 0 mix_trim",
        "xtrimq if90 if270 t3 t2 t1 t0 0 mix_trim",
    ]
    for bit, level in bit_levels(code, vdd).items():
        lines += [f"v{bit} n{bit} 0 dc {level:g}", f"r{bit} n{bit} {bit} {BIT_OHMS:g}"]
    # Hold each IF pin at vcm through 1 Gohm, the next stage's input bias, so that the pins keep their DC
    # level with every switch off; it moves their admittance at the IF by 1e-5 of its value
    lines.append("* next stage's input on each IF pin, and an AC probe for the IF admittance")
    for node in IF_NODES.values():
        lines += [
            f"cload_{node} {node} 0 {IF_LOAD_FARADS:g}",
            f"rload_{node} {node} vcm {IF_BIAS_OHMS:g}",
            f"iprobe_{node} 0 {node} dc 0 ac 0",
        ]
    return lines


def check_operating_point(log):
    """Raise where ngspice gave up on the DC operating point and took a transient one in its place."""
    for line in log.splitlines():
        if "stepping failed" in line.lower() and "source" in line.lower() or "transient op started" in line.lower():
            raise spice.SpiceError(f"the DC operating point failed: {line.strip()}")


def deck(title, source, code=MID_CODE, vdd=None):
    """A mixer deck without its control block: header, cells, the mixer and the caller's source at rf.

    Every mixer bench writes its deck here, so that one seed draws the same devices in each of them:
    the kit draws mismatch per device in netlist order, and neither the code, the source nor the analysis
    changes the order. source holds ideal elements only (source_lines() is the amplifier), placed last.
    """
    source = list(source)
    if not source:
        raise DeckError("the deck needs a source at rf")
    devices = [line for line in source if line.strip()[:1].lower() in ("x", "n", "m")]
    if devices:
        raise DeckError(f"the source must hold ideal elements only, not {devices[0].strip()}")
    head = spice.deck_head(title, tops=())
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    lines = lo_drive.cell_lines(netlist) + mixer_lines(code, vdd) + source
    return head + "\n".join(lines) + "\n"
