import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.spice import Corner, SimulationError, table  # noqa: E402

REFERENCE_PERIOD = 2e-9
FEEDBACK_INPUT_PERIOD = 1e-9
SETTLE = 8e-9          # the receiver's coupling capacitor and both rings settle first
COUNTED = 24           # input cycles of each divide-by-4 judged after SETTLE
STOP = SETTLE + (COUNTED + 1) * REFERENCE_PERIOD
GRAY_NEXT = {(0, 0): (0, 1), (0, 1): (1, 1), (1, 1): (1, 0), (1, 0): (0, 0)}  # (q1, q0)
LEAST_STEPS = 16


# MEASUREMENTS
def states(time, q1, q0, sample_times, supply):
    """(q1, q0) at each sample time, or None where either bit lies between 20 and 80 % of the supply."""
    read = []
    for moment in sample_times:
        bits = []
        for trace in (q1, q0):
            level = np.interp(moment, time, trace) / supply
            bits.append(1 if level > 0.8 else 0 if level < 0.2 else None)
        read.append(None if None in bits else tuple(bits))
    return read


def sequence_errors(time, clock, q1, q0, supply, start, least=LEAST_STEPS):
    """Input cycles after start whose (q1, q0) step is not the next Gray state. Each state is read halfway
    between two rising input edges, and a read that is not near a rail counts as an error."""
    for trace in (q1, q0):
        measure.crossings(time, trace, 0.5 * supply)
    edges = measure.crossings(time, clock, 0.5 * supply, "rise")
    edges = edges[edges >= start]
    if edges.size < least + 2:
        raise measure.MeasureError(f"{edges.size} input edges after start, fewer than the {least + 2} needed")
    read = states(time, q1, q0, 0.5 * (edges[:-1] + edges[1:]), supply)
    return sum(1 for before, after in zip(read[:-1], read[1:])
               if before is None or after is None or GRAY_NEXT[before] != after)


def duty_pct(time, value, supply, start):
    """Mean high share of the whole periods that start after start."""
    rise = measure.crossings(time, value, 0.5 * supply, "rise")
    rise = rise[rise >= start]
    if rise.size < 3:
        raise measure.MeasureError(f"{rise.size} rising edges after start, fewer than the 3 needed")
    widths = measure.pulse_widths(time, value, 0.5 * supply, after=start)[:rise.size - 1]
    periods = np.diff(rise)
    if widths.size != periods.size or np.any(widths >= periods):
        raise measure.MeasureError("a high pulse does not end inside its period")
    return float(100 * np.mean(widths / periods))


def delay_share(time, clock, q0, q1, supply, start):
    """Mean delay from each rising edge of q0 to the next rising edge of q1, in input periods."""
    level = 0.5 * supply
    first = measure.crossings(time, q0, level, "rise")
    second = measure.crossings(time, q1, level, "rise")
    first = first[first >= start]
    pairs = [(edge, second[second > edge][0]) for edge in first if np.any(second > edge)]
    if len(pairs) < 2:
        raise measure.MeasureError("fewer than two q0 edges are followed by a q1 edge")
    clock_period = measure.period(measure.crossings(time, clock, level, "rise")[-LEAST_STEPS:])
    return float(np.mean([after - before for before, after in pairs]) / clock_period)


def farthest(values, target):
    """The figure farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite figures to pick from")
    return float(values[np.argmax(np.abs(values - target))])


def average_current(time, current, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("no current samples after start")
    return float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# DECK
def reference_source():
    """0.8 Vpp at 500 MHz with 80 ps edges, starting at its mean so the receiver starts settled."""
    rise, half = 80e-12, REFERENCE_PERIOD / 2
    points = [(0, 0), (rise / 2, 0.4), (half - rise / 2, 0.4), (half + rise / 2, -0.4),
              (REFERENCE_PERIOD - rise / 2, -0.4), (REFERENCE_PERIOD, 0)]
    shape = " ".join(f"{moment:.6e} {volts}" for moment, volts in points)
    return f"vref refsrc 0 pwl({shape}) r=0\nrref refsrc ref_in 50"


def body():
    edge = 40e-12
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vref4 vdd_ref4 0 {vdd}", "vfb4 vdd_fb4 0 {vdd}",

        reference_source(),
        "xrefrx ref_in ref vdd 0 refrx", "cw_ref ref 0 10f",

        f"vclock clocksrc 0 pulse(0 {{vdd}} {FEEDBACK_INPUT_PERIOD / 4:.4e} {edge:.4e} {edge:.4e} "
        f"{FEEDBACK_INPUT_PERIOD / 2 - edge:.4e} {FEEDBACK_INPUT_PERIOD:.4e})",
        "rclock clocksrc c1g 50",
        "xtspc2 c1g fb fbb vdd 0 tspcdiv", "cw_fb fb 0 10f", "cw_fbb fbb 0 2f",

        "xpfd ref fb vdd up upb dn dnb vdd 0 pfd",

        "xref4 ref clk_ref4 ref_q1 vdd_ref4 0 tspcdiv4", "xfb4 fb fb4 fbq vdd_fb4 0 tspcdiv4",
        *(f"cin_{net} {net} 0 5f\ncw_{net} {net} 0 10f" for net in ("clk_ref4", "ref_q1", "fb4", "fbq")),

        # A receiver output near mid-supply leaves the reference ring's nine inversions all half on, and that
        # operating point fails at -40 C with the house 1 Tohm shunt and converges with 10 Gohm, whose 0.1 nA
        # moves a 2 fF dynamic node by under 0.1 mV in a 1 ns clock phase. The receiver with hysteresis no
        # longer rests there, but the shunt is kept.
        ".options method=trap rshunt=1e10",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {STOP:.4e} 0 20p",
        "wrdata johnson.dat v(ref) v(clk_ref4) v(ref_q1) v(fb) v(fb4) v(fbq) i(vref4) i(vfb4) v(vdd)",
        ".endc"])


def main():
    corner = Corner.from_environment()
    corner.run("johnson", "tspcdiv4 on the reference and feedback paths", body())
    data = table(corner.folder / "johnson.dat")
    time, supply = data["time"], float(np.median(data["v(vdd)"]))

    paths = {"ref": ("ref", "clk_ref4", "ref_q1", "vref4"), "fb": ("fb", "fb4", "fbq", "vfb4")}

    # FIGURES (schematic, johnson bench)
    # The sequence comes first, so a ring that stops still prints its errors before the duty fails.
    errors = {}
    for path, (clock, q0, q1, _) in paths.items():
        errors[path] = sequence_errors(time, data[f"v({clock})"], data[f"v({q1})"], data[f"v({q0})"], supply, SETTLE)
        print(f"{path}_sequence_errors = {errors[path]}")
    print(f"sequence_errors = {sum(errors.values())}")

    duties, delays, powers = [], [], []
    for path, (clock, q0, q1, source) in paths.items():
        duties.append(duty_pct(time, data[f"v({q0})"], supply, SETTLE))
        delays.append(delay_share(time, data[f"v({clock})"], data[f"v({q0})"], data[f"v({q1})"], supply, SETTLE))
        powers.append(-1e6 * supply * average_current(time, data[f"i({source})"], SETTLE))
        print(f"{path}_q0_duty_pct = {duties[-1]:.2f}")
        print(f"{path}_q1_duty_pct = {duty_pct(time, data[f'v({q1})'], supply, SETTLE):.2f}")
        print(f"{path}_q0_q1_delay_periods = {delays[-1]:.3f}")
        print(f"{path}_power_uw = {powers[-1]:.1f}")
    print(f"q0_duty_pct = {farthest(duties, 50):.2f}")
    print(f"q0_q1_delay_periods = {farthest(delays, 1):.3f}")
    print(f"power_uw = {measure.worst(powers):.1f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"johnson bench failed: {error}", file=sys.stderr)
        sys.exit(1)
