# Trim register load over its serial port

from dataclasses import dataclass

from sickle import spice

BITS = ("b2", "b1", "b0")
DRIVE_OHMS = 1e3
LEVEL_SHARE = 0.1


@dataclass(frozen=True)
class Load:
    """Timing of one load: reset released at start, three clocks, then the strobe."""

    start: float
    period: float = 1e-9
    edge: float = 100e-12

    @property
    def end(self):
        return self.start + 4.5 * self.period + self.edge


def code_bits(code):
    if not 0 <= int(code) <= 7 or int(code) != code:
        raise ValueError(f"code {code} is not a 3-bit code")
    return [(code >> index) & 1 for index in (2, 1, 0)]


def pwl(levels, load, level):
    """A PWL from (time, 0 or 1) steps, with the load's edge time on every change."""
    points = [(0.0, 0)]
    for time, value in levels:
        if value != points[-1][1]:
            points += [(time, points[-1][1]), (time + load.edge, value)]
    return " ".join(f"{time:.6g} {level if value else 0}" for time, value in points)


def waveforms(code, load):
    """Steps of rst_n, sclk, sdata and sload; data moves on the falling clock, half a period from each rising edge."""
    period, start = load.period, load.start
    sclk, sdata = [], []
    for index, bit in enumerate(code_bits(code)):
        begin = start + (index + 0.5) * period
        sdata.append((begin, bit))
        sclk += [(begin + period / 2, 1), (begin + period, 0)]
    sdata.append((start + 3.5 * period, 0))
    sload = [(start + 4 * period, 1), (start + 4.5 * period, 0)]
    return {"rst_n": [(start, 1)], "sclk": sclk, "sdata": sdata, "sload": sload}


def register_lines(code, load, level="{vdd}"):
    """The register on the amplifier's supply, fed from 1 kohm sources; the code bits are the nets b2 b1 b0."""
    lines = ["* trim register, held in reset through .op, then loaded over its serial port",
             "xreg sclk sdata sload rst_n b2 b1 b0 vdd 0 lna_trim_reg"]
    for pin, steps in waveforms(code, load).items():
        lines += [f"vser_{pin} ser_{pin} 0 dc 0 pwl({pwl(steps, load, level)})",
                  f"rser_{pin} ser_{pin} {pin} {DRIVE_OHMS:g}"]
    return lines


def check_bits(code, levels, supply):
    """Fail unless each code bit sits within 10% of the rail that the code asks for."""
    faults = []
    for bit, want, volts in zip(BITS, code_bits(code), [levels[bit] for bit in BITS]):
        target = want * supply
        if abs(volts - target) > LEVEL_SHARE * supply:
            faults.append(f"{bit} at {volts:.3f} V, not {target:.2f} V")
    print(f"register: code {code}, " + ", ".join(f"{bit} {levels[bit]:.3f} V" for bit in BITS), flush=True)
    if faults:
        raise spice.SpiceError("the register did not load: " + "; ".join(faults))
