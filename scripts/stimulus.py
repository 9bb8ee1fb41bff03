UI = 125e-12
WORD_PERIOD = 8 * UI
START = 0.5e-9  # first clk_word rising edge, after the operating point settles
SOURCE_EDGE = 15e-12  # bench clock and data sources, behind 100 or 200 ohm
TIME_STEP = 3e-12  # also the largest step ngspice takes
SUPPLY_RAMP = 100e-12  # every run starts from 0 V with the supplies ramping up
LEGS_ON = 5  # 5 x 240 ohm = 48 ohm


# Every source here reaches the IP through a resistor in the deck, so its levels are open-circuit
# voltages behind that resistance.
def pwl(name, node, edges, level, initial=0.0):
    """A PWL source stepping between 0 and level at the given (time, 0 or 1) edges, SOURCE_EDGE long."""
    points, state = [(0.0, initial)], initial
    for time, bit in edges:
        value = level * bit
        if value == state:
            continue
        points += [(time, state), (time + SOURCE_EDGE, value)]
        state = value
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 PWL({body})"


def ramp_pwl(name, node, times, bits, level, edge):
    """A bit stream with linear edges of the given duration, each centred on its bit boundary."""
    points, state = [(0.0, level * bits[0])], bits[0]
    for time, bit in zip(times, bits):
        if bit != state:
            points += [(time - edge / 2, level * state), (time + edge / 2, level * bit)]
            state = bit
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 PWL({body})"


def clocks(vdd, stop, ui=UI):
    """clk_word and the four quarter-rate phases; phi0 and clk_word rise together at START."""

    def square(name, node, first_rise, period):
        high = lambda time: ((time - first_rise) % period) < period / 2
        count = int((stop - first_rise) / (period / 2)) + 4
        edges = [(first_rise + n * period / 2, (n + 1) % 2) for n in range(-4, count)]
        return pwl(name, node, [(time, bit) for time, bit in edges if time > 0], vdd, vdd * high(0.0))

    lines = [square("Vclk_word_src", "clk_word_src", START, 8 * ui)]
    lines += [square(f"Vph{phase}_src", f"ph{phase}_src", START + phase * ui, 4 * ui) for phase in range(4)]
    return lines


def static(name, level, vdd):
    """A register level through 1 kohm and its 1 fF of wire, coming up with the supplies."""
    return [f"V{name}_level {name}_level 0 PWL(0 0 {SUPPLY_RAMP:.6g} {level * vdd:.6g})",
            f"R{name}_source {name}_level {name} 1k",
            f"C{name}_wire {name} 0 1f"]


def driver_controls(vdd, trim_pu, trim_pd, enable, legs_on=LEGS_ON):
    """Register levels: leg and trim enables, the pull-up trim and pull-down leg enables active low."""
    lines = static("en_pu", enable, vdd) + static("en_pd", enable, vdd)
    for leg in range(9):
        on = 1 if leg < legs_on else 0
        lines += static(f"lpu{leg}", on, vdd) + static(f"lpdb{leg}", 1 - on, vdd)
    for bit in range(4):
        lines += static(f"tpb{bit}", 1 - ((trim_pu >> bit) & 1), vdd) + static(f"tn{bit}", (trim_pd >> bit) & 1, vdd)
    return lines


def phase_codes(vdd, codes=(0, 0, 0)):
    """Register levels of phase_code1 to phase_code3 (signed, -64 to 63) on p<k>c0..p<k>c6, two's
    complement with c6 the sign."""
    if len(codes) != 3 or any(not isinstance(code, int) or not -64 <= code <= 63 for code in codes):
        raise ValueError(f"phase codes must be three whole numbers from -64 to 63, not {codes}")
    lines = []
    for phase, code in zip((1, 2, 3), codes):
        bits = code % 128
        for bit in range(7):
            lines += static(f"p{phase}c{bit}", (bits >> bit) & 1, vdd)
    return lines
