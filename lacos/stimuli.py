from .oscillator import bits

RATIO = 32
REFERENCE_HZ = 492.1875e6  # 15.75 GHz, mid-range
PERIOD = 1.0 / REFERENCE_HZ
SOURCE_DELAY = PERIOD / 4
EDGE = 80e-12  # reference source rise and fall
SWING = 0.8  # reference source, peak to peak
SEQUENCER_EDGE = 50e-12


def trapezoid(name, node, delay, period=PERIOD):
    """A 0.8 Vpp trapezoid with 80 ps edges that starts at its mean, mid-way up its first rising edge, at delay
    (seconds, or a parameter expression in a string)."""
    half, peak = period / 2, SWING / 2
    points = [(0, 0), (EDGE / 2, peak), (half - EDGE / 2, peak), (half + EDGE / 2, -peak),
              (period - EDGE / 2, -peak), (period, 0)]
    shape = " ".join(f"{time:.6e} {volts}" for time, volts in points)
    when = delay if isinstance(delay, str) else f"{delay:.6e}"
    return f"{name} {node} 0 pwl({shape}) r=0 td={when}"


def reference_source(delay, period=PERIOD):
    """The reference from a 50 ohm source into ref_in. Starting at the mean leaves the receiver's coupling
    capacitor charged to its running value."""
    return trapezoid("vref", "refsrc", delay, period) + "\nrref refsrc ref_in 50"


def supplies():
    return "vvdd vdd 0 {vdd}\nvvdda vdda 0 {vdda}"


def step(name, node, start, end, at):
    """A source that moves once from start to end at time at, with a 50 ps edge; at or before 0 it holds end."""
    if at <= 0:
        return f"{name} {node} 0 {end}"
    return f"{name} {node} 0 pwl(0 {start} {at:.4e} {start} {at + SEQUENCER_EDGE:.4e} {end})"


def sequencer(preset_until, enable_from, reset_until):
    """The sequencer's preset, pump enable and PFD reset, each switching once."""
    return "\n".join([step("vpreset", "preset", "{vdd}", 0, preset_until),
                      step("ven", "en", 0, "{vdd}", enable_from),
                      step("vrst", "rst", "{vdd}", 0, reset_until)])


def band_sources(code, vdd):
    return "\n".join(f"vb{bit} b{bit} 0 {level * vdd}" for bit, level in zip((4, 3, 2, 1, 0), bits(code)))
