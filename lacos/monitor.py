from dataclasses import dataclass

import numpy as np

from . import measure
from .spice import table
from .stimuli import trapezoid

NOMINAL_STEP = 0.82e-12  # reading per code, the datasheet's figure: the step at tt
MID = 32
BITS = 6
CODES = 2 ** BITS
CODE_EDGE = 50e-12  # code inputs, as the logic drives them
CODE_DRIVE = 2e3  # logic output resistance at the code pins

# The receivers turn a source's falling edge into a rising one at ref and fb 0.12 to 0.2 ns later, and the
# sampler's output has settled 0.75 ns after that at slow. The code moves this long after the falling edge,
# while the lines' loaded nodes are still low (they rise 1.25 ns after it at slow), so that no switch opens with
# its node high.
CODE_CHANGE = 1.05e-9
READ_AFTER = 0.3e-9  # the last decision is taken from the data this long after the others, to let a near tie resolve
LATE_READ = 0.1e-9  # after the next source fall, before the next decision can reach the sampler's output

# The line run takes both ends, both sides of every carry and the first steps of the binary bits, a code a
# cycle at about 700 MHz. Its code moves 0.75 ns after each source fall, 0.55 to 0.65 ns after ref rises.
LINE_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 62, 63)
LINE_PERIOD = 1.4e-9
LINE_DELAY = 0.25e-9
LINE_CHANGE = 0.75e-9
LINE_STEP = 10e-12


# SEARCH
def trial(code, bit, early):
    """The code after one decision of the binary search at bit: a trial kept while early, the next bit set."""
    if not 0 <= code < CODES or not 0 <= bit < BITS:
        raise measure.MeasureError(f"code {code} or bit {bit} outside the monitor's {BITS} bits")
    kept = code if early else code & ~(1 << bit)
    return kept | (1 << (bit - 1)) if bit else kept


def search(decisions):
    """Codes tried and the final code of the six-decision binary search, from the sampler's early decisions."""
    decisions = list(decisions)
    if len(decisions) != BITS or any(decision not in (0, 1, False, True) for decision in decisions):
        raise measure.MeasureError(f"the search takes {BITS} decisions of 0 or 1, not {decisions!r}")
    code, tried = MID, []
    for bit, early in zip(range(BITS - 1, -1, -1), decisions):
        tried.append(code)
        code = trial(code, bit, early)
    return tried, code


def reading(code, step=NOMINAL_STEP):
    """Feedback lag behind the reference that a final code stands for."""
    if not 0 <= code < CODES:
        raise measure.MeasureError(f"code {code} outside 0 to {CODES - 1}")
    return (code - MID) * step


def decide(level, vdd):
    """A sampler output level read into a decision, and whether it was still between a quarter and three
    quarters of the supply (a near tie, which the logic's synchroniser settles either way)."""
    if not np.isfinite(level):
        raise measure.MeasureError("the sampler output is not a number")
    return int(level > 0.5 * vdd), bool(0.25 * vdd < level < 0.75 * vdd)


# SEARCH TRANSIENT
def code_sources(code, vdd):
    """Code pins held at code, each from a source behind the logic's output resistance, which alter moves."""
    lines = []
    for bit in range(BITS):
        lines += [f"vcode{bit}_src code{bit}_src 0 dc {vdd * ((code >> bit) & 1):.4f}",
                  f"rcode{bit} code{bit}_src code{bit} {CODE_DRIVE:g}"]
    return lines


def decision_times(first_fall, period, count=BITS):
    """Times at which each decision is read and the next code set, from the source's falling edge of the
    settling cycle."""
    return [first_fall + cycle * period + CODE_CHANGE for cycle in range(1, count + 1)]


def search_control(first_fall, period, vdd, tran, then=()):
    """Control lines of one transient that runs the binary search, a decision a reference cycle after one
    cycle to settle, then holds each code of then for a cycle. The transient stops at each decision, reads the
    sampler, moves the code with alter and resumes. The last decision is read from the written data."""
    times = decision_times(first_fall, period, BITS + len(then))
    events = []
    for time, bit in zip(times, range(BITS - 1, 0, -1)):
        events.append((time, [f"if v(early)[length(time)-1] < {vdd / 2:.4f}", f"alter vcode{bit}_src dc = 0", "end",
                              f"alter vcode{bit - 1}_src dc = {vdd:.4f}"]))
    for time, code in zip(times[BITS - 1:], then):
        events.append((time, [f"alter vcode{bit}_src dc = {vdd * ((code >> bit) & 1):.4f}" for bit in range(BITS)]))
    lines = [f"stop when time > {events[0][0]:.4e}", tran]
    for index, (_, commands) in enumerate(events):
        lines += [*commands, "delete all"]
        if index + 1 < len(events):
            lines.append(f"stop when time > {events[index + 1][0]:.4e}")
        lines.append("resume")
    return lines


def search_stop(first_fall, period, then=()):
    """End of a search transient: the last decision's reading time, or after a held code's edges have passed
    the PFD inputs."""
    return decision_times(first_fall, period, BITS + len(then))[-1] + READ_AFTER


def applied_code(data, at, vdd):
    """The code on the pins at a time, each pin read against vdd/2."""
    return sum(int(np.interp(at, data["time"], data[f"v(code{bit})"]) > vdd / 2) << bit for bit in range(BITS))


@dataclass
class Search:
    final: int
    reading: float
    skews: np.ndarray  # measured at each decision edge, feedback less reference at the PFD inputs
    held: np.ndarray  # the same at each held code's edge
    ties: list  # decisions read between the rails
    late: list  # decisions that changed after they were read, before the next edge


def search_run(data, vdd, first_fall, period, then=()):
    """The search of one transient from its data. The control script took each decision but the last from the
    sampler as the code moved, so those are read back from the code pins, which must step as a binary search
    does and agree with the sampler wherever it had resolved. The last decision is read READ_AFTER later."""
    time = data["time"]
    times = decision_times(first_fall, period, BITS + len(then))
    reference = measure.crossings(time, data["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, data["v(fb)"], vdd / 2)
    edges, skews = [], []
    for decided in times:
        found = reference[(reference > decided - CODE_CHANGE) & (reference < decided)]
        if found.size != 1 or feedback.size == 0:
            raise measure.MeasureError(f"{found.size} reference edges in the cycle read at {decided * 1e9:.2f} ns")
        nearest = feedback[np.argmin(np.abs(feedback - found[0]))]
        if abs(nearest - found[0]) > period / 4:
            raise measure.MeasureError(f"no feedback edge near the reference edge at {found[0] * 1e9:.2f} ns")
        edges.append(found[0])
        skews.append(nearest - found[0])
    codes = [applied_code(data, edge, vdd) for edge in edges]

    # Decisions from the pins, checked against the sampler
    levels = np.interp(np.array(times[:BITS]) - 2e-12, time, data["v(early)"])
    decisions, ties = [], []
    for index, (bit, level) in enumerate(zip(range(BITS - 1, 0, -1), levels)):
        early = (codes[index + 1] >> bit) & 1
        if codes[index + 1] != trial(codes[index], bit, early):
            raise measure.MeasureError(f"the pins step from code {codes[index]} to {codes[index + 1]}, "
                                       "which no binary search does")
        sampled, tie = decide(level, vdd)
        if tie:
            ties.append(index)
        elif sampled != early:
            raise measure.MeasureError(f"decision {index + 1}: the sampler read {sampled}, the pins followed {early}")
        decisions.append(early)
    last, tie = decide(np.interp(times[BITS - 1] + READ_AFTER, time, data["v(early)"]), vdd)
    if tie:
        ties.append(BITS - 1)

    # A decision that settles after the code moved is one the logic would still have taken, since it samples
    # many cycles later. The bench keeps what the pins followed and names the decision.
    settled = np.interp(np.array(times[:BITS - 1]) + period - CODE_CHANGE + LATE_READ, time, data["v(early)"])
    late = [index for index, level in enumerate(settled) if decide(level, vdd)[0] != decisions[index]]
    tried, final = search([*decisions, last])
    if codes[:BITS] != tried or codes[0] != MID:
        raise measure.MeasureError(f"the pins held {codes[:BITS]}, where the search calls for {tried}")
    if codes[BITS:] != list(then):
        raise measure.MeasureError(f"the pins held {codes[BITS:]} after the search, not {list(then)}")
    return Search(final, reading(final), np.array(skews[:BITS]), np.array(skews[BITS:]), ties, late)


# LINE
def step_error(codes, delays):
    """Mean step over the whole range and the largest error of the steps between adjacent codes (signed, the
    first of equal magnitudes), from a line's delays at the given codes, which must hold 0 and 63 and ascend.
    The delay must rise with code, or a bit or the line's sense is swapped."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 2 or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("the line needs one finite delay at each code")
    if codes[0] != 0 or codes[-1] != CODES - 1 or np.any(np.diff(codes) <= 0):
        raise measure.MeasureError(f"the codes must ascend from 0 to {CODES - 1}")
    if np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("the delay does not rise at every code, so a bit or the sense is swapped")
    mean = (delays[-1] - delays[0]) / (CODES - 1)
    adjacent = np.diff(codes) == 1
    if not np.any(adjacent):
        raise measure.MeasureError("no two adjacent codes to take a step from")
    return float(mean), measure.worst_signed(np.diff(delays)[adjacent] - mean)


def sequence_sources(codes, change, period, vdd, prefix="code"):
    """Code sources that step through codes, each through the logic's output resistance. The first code holds
    from the start and each later one from change onwards, a period apart."""
    lines = []
    for bit in range(BITS):
        level = (codes[0] >> bit) & 1
        points = [(0.0, level * vdd)]
        for index, code in enumerate(codes[1:]):
            new = (code >> bit) & 1
            if new != level:
                at = change + index * period
                points += [(at, level * vdd), (at + CODE_EDGE, new * vdd)]
                level = new
        shape = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
        lines += [f"v{prefix}{bit}_src {prefix}{bit}_src 0 pwl({shape})",
                  f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {CODE_DRIVE:g}"]
    return lines


def line_body(corner):
    """The monitor alone, both inputs from one source through a receiver each, its code stepping through
    LINE_CODES one a cycle after a cycle to settle at the first, with the sampler loading both lines."""
    codes = (LINE_CODES[0], *LINE_CODES)
    stop = LINE_DELAY + (len(codes) - 0.5) * LINE_PERIOD + LINE_CHANGE
    return "\n".join([
        "vvdd vdd 0 {vdd}",
        trapezoid("vclk", "clksrc", LINE_DELAY, LINE_PERIOD), "rclk clksrc clk_in 50",
        "xrx_ref clk_in ref vdd 0 refrx", "xrx_fb clk_in fb vdd 0 refrx",
        "cw_ref ref 0 7f", "cw_fb fb 0 7f",  # wire
        *sequence_sources(codes, LINE_DELAY + LINE_PERIOD / 2 + LINE_CHANGE, LINE_PERIOD, corner.vdd),
        "xmon ref fb code5 code4 code3 code2 code1 code0 early vdd 0 monitor",
        "cw_early early 0 5f",  # synchroniser input and wire
        ".options method=trap",
        f".tran 1e-12 {stop:.4e} 0 {LINE_STEP:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(ref) v(fb) v(xmon.ref_late) v(xmon.fb_late)", "run",
        "wrdata line.dat v(ref) v(fb) v(xmon.ref_late) v(xmon.fb_late)", ".endc"])


def line_delays(data, vdd, count=None):
    """Delay of each line from its input to its output at each cycle after the settling one (rising edges at
    vdd/2), reference line first."""
    count = len(LINE_CODES) if count is None else count
    time = data["time"]
    found = []
    for source, late in (("v(ref)", "v(xmon.ref_late)"), ("v(fb)", "v(xmon.fb_late)")):
        inputs = measure.crossings(time, data[source], vdd / 2)[1:count + 1]
        outputs = measure.crossings(time, data[late], vdd / 2)
        if inputs.size < count or outputs.size < count:
            raise measure.MeasureError(f"{inputs.size} input and {outputs.size} output edges, "
                                       f"fewer than the {count} codes")
        delays = np.array([outputs[outputs > edge][0] - edge if np.any(outputs > edge) else np.nan
                           for edge in inputs])
        if not np.all(np.isfinite(delays)) or np.any(delays > LINE_PERIOD / 2):
            raise measure.MeasureError("an input edge has no output edge within half a cycle")
        found.append(delays)
    return found


def line(corner):
    """Step, largest step error and the reference line's delay less the feedback line's at mid code, from one
    run of the monitor alone."""
    corner.run("line", "monitor lines, code stepping", line_body(corner))
    reference, feedback = line_delays(table(corner.folder / "line.dat"), corner.vdd)
    step, worst = step_error(LINE_CODES, reference)
    middle = LINE_CODES.index(MID)
    return step, worst, float(reference[middle] - feedback[middle])
