import numpy as np
from scipy import interpolate


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the trace holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation, for edge 'rise' or 'fall'."""
    time, value = _trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges, least=2):
    """Mean period of a list of edge times, from a straight-line fit."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < least + 1:
        raise MeasureError(f"{edges.size} edges, fewer than the {least + 1} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise")
    count = np.arange(edges.size)
    slope, _ = np.polyfit(count, edges, 1)
    return float(slope)


def frequency(time, value, level, start=0.0, least=10):
    """Mean frequency from rising crossings after start."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    return 1.0 / period(edges, least)


def phase_errors(reference, feedback):
    """Feedback edge time less the nearest reference edge time, for each reference edge that has a feedback edge
    within half a reference period. Positive means the feedback is late."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase error needs two reference edges and one feedback edge")
    half = 0.5 * np.median(np.diff(reference))
    times, errors = [], []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < half:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def mismatch_pct(up, down):
    """2|Iup - Idn| / (Iup + Idn) in percent, point by point."""
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise MeasureError("up and down currents must be equal, non-empty lists")
    total = up + down
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise MeasureError("pump currents must be finite and not both zero")
    return 200.0 * np.abs(up - down) / total


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a slope needs two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


def band_overlap_pct(low, high):
    """Least overlap of adjacent bands as a share of their step, in percent.

    low[k] and high[k] are band k's frequencies at the two ends of the control window, in any code order and
    either tuning sense. Bands are ordered by their centre; the overlap of a neighbouring pair is the lower band's
    top less the upper band's bottom, and their step is the distance between their centres."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2 or not np.all(np.isfinite(low + high)):
        raise MeasureError("each band needs a finite frequency at both window ends")
    bottom, top = np.minimum(low, high), np.maximum(low, high)
    order = np.argsort(0.5 * (bottom + top))
    bottom, top = bottom[order], top[order]
    centre = 0.5 * (bottom + top)
    step = np.diff(centre)
    if np.any(step <= 0):
        raise MeasureError("two bands share a centre frequency")
    overlap = top[:-1] - bottom[1:]
    return float(np.min(100.0 * overlap / step))


def reach(codes, low, high, target):
    """Whether target lies inside any band, given each band's frequencies at the two window ends."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size != len(codes) or low.size == 0:
        raise MeasureError("each code needs two frequencies")
    return bool(np.any((np.minimum(low, high) <= target) & (target <= np.maximum(low, high))))


def worst(values, sense="max"):
    """The worst of a list of figures: the largest for sense 'max', the smallest for 'min'."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite figures to pick from")
    return float(values.max() if sense == "max" else values.min())


def worst_index(values, sense="max"):
    """Index of the worst of a list of figures (as worst picks it); the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite figures to pick from")
    return int(np.argmax(values) if sense == "max" else np.argmin(values))


def pulse_widths(time, value, level, after=0.0):
    """Width of each high pulse that starts after the given time and ends inside the trace."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    rise = rise[rise > after]
    widths = []
    for start in rise:
        later = fall[fall > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise MeasureError("no complete pulse in the trace")
    return np.array(widths)


def steering_pulses(time, true, complement, edges, reach):
    """Width of the pulse of a complementary pair of switch gates that starts within reach after each edge, from
    where true rises through complement to where it falls back through it, and the mean gate voltage at those
    two crossings. A steering pair hands its current from one switch to the other where its two gates cross,
    whatever level that is."""
    time, true = _trace(time, true)
    _, complement = _trace(time, complement)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("the pulses need one or more edges to start from")
    if reach <= 0:
        raise MeasureError("reach must be positive")
    starts = crossings(time, true - complement, 0.0, "rise")
    ends = crossings(time, true - complement, 0.0, "fall")
    widths, levels = [], []
    for edge in edges:
        found = starts[(starts >= edge) & (starts < edge + reach)]
        if found.size != 1:
            raise MeasureError(f"{found.size} pulses start within {reach * 1e12:.0f} ps of the edge at "
                               f"{edge * 1e9:.4f} ns, not one")
        later = ends[ends > found[0]]
        if later.size == 0:
            raise MeasureError(f"the pulse from {found[0] * 1e9:.4f} ns does not end inside the trace")
        widths.append(later[0] - found[0])
        levels.append(np.mean(np.interp([found[0], later[0]], time, true)))
    return np.array(widths), np.array(levels)


def width_offset(up, down):
    """Up less down pulse width, the mean over the cycles."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise MeasureError("each cycle needs one up and one down width")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pulse width is not a positive number")
    return float(np.mean(up - down))


def cycles_between(edges, fast_edges):
    """Fast cycles in each interval between consecutive edges.

    Each edge is matched to its nearest fast edge and the cycles are counted between those, so a fast edge that
    falls on a slow one, as a divider's own input edge does, is counted once."""
    edges = np.asarray(edges, dtype=float)
    fast_edges = np.asarray(fast_edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("counting needs two or more edges")
    if fast_edges.size < 2 or edges[0] < fast_edges[0] or edges[-1] > fast_edges[-1]:
        raise MeasureError("the fast edges must span the slow ones")
    nearest = np.array([int(np.argmin(np.abs(fast_edges - edge))) for edge in edges])
    return np.diff(nearest)


def charge_per_cycle(time, current, edges, cycles):
    """Charge a cycle, from the integral of current over whole periods that start half a period before the
    first of the given edges."""
    time, current = _trace(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} edges, fewer than the {cycles + 1} needed")
    span = edges[cycles] - edges[0]
    start = edges[0] - 0.5 * span / cycles
    end = start + span
    if start < time[0] or end > time[-1]:
        raise MeasureError("the integration window leaves the trace")
    grid = np.linspace(start, end, 20001)
    return float(np.trapezoid(np.interp(grid, time, current), grid) / cycles)


def step_response(time, value, start, step, period, count):
    """Change of value since start, per unit of a step applied at start, at start and at each of count periods
    after it."""
    time, value = _trace(time, value)
    if step == 0:
        raise MeasureError("a step response needs a step that is not zero")
    if start < time[0] or start + count * period > time[-1]:
        raise MeasureError("the trace does not cover the step response's span")
    return (np.interp(start + period * np.arange(count + 1), time, value) - np.interp(start, time, value)) / step


def trip_points(time, control, output, level, turn, sense):
    """Control voltages at which a comparator output asserts and releases, over a ramp of control that rises
    until turn and then falls.

    For sense 'above' the output asserts (rises) on the way up and releases (falls) on the way down; for
    'below' it releases on the way up and asserts on the way down. Each half must hold exactly that one edge,
    so chatter, a missing switch or a swapped sense fails. Hysteresis is positive when the output holds its
    state past the point where it changed."""
    time, control = _trace(time, control)
    _, output = _trace(time, output)
    if sense not in ("above", "below"):
        raise MeasureError(f"sense must be 'above' or 'below', not {sense!r}")
    if not time[0] < turn < time[-1]:
        raise MeasureError("the turn of the ramp lies outside the trace")
    edges = {edge: crossings(time, output, level, edge) for edge in ("rise", "fall")}
    first, second = ("rise", "fall") if sense == "above" else ("fall", "rise")
    up = edges[first][edges[first] < turn]
    down = edges[second][edges[second] > turn]
    stray = np.count_nonzero(edges[first] > turn) + np.count_nonzero(edges[second] < turn)
    if up.size != 1 or down.size != 1 or stray:
        raise MeasureError(f"expected one {first} on the way up and one {second} on the way down, found "
                           f"{up.size} and {down.size} with {stray} more")
    up_v = float(np.interp(up[0], time, control))
    down_v = float(np.interp(down[0], time, control))
    asserts, releases = (up_v, down_v) if sense == "above" else (down_v, up_v)
    hysteresis = asserts - releases if sense == "above" else releases - asserts
    return {"assert": asserts, "release": releases, "hysteresis": hysteresis, "centre": 0.5 * (up_v + down_v),
            "times": (float(up[0]), float(down[0]))}


def kick(time, value, edges, near, far):
    """Largest departure of value from its local straight line within near of each edge. The line is fitted to
    the points between near and far on both sides of the edge, so a slow ramp does not count."""
    time, value = _trace(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not 0 < near < far:
        raise MeasureError("a kick needs edges and 0 < near < far")
    worst_kick = 0.0
    for edge in edges:
        offset = time - edge
        fit = (np.abs(offset) > near) & (np.abs(offset) <= far)
        if np.count_nonzero(fit & (offset < 0)) < 3 or np.count_nonzero(fit & (offset > 0)) < 3:
            raise MeasureError(f"too few points either side of the edge at {edge:.4g} s")
        line = np.polyfit(offset[fit], value[fit], 1)
        inside = np.abs(offset) <= near
        if not np.any(inside):
            raise MeasureError(f"no point within {near:.3g} s of the edge at {edge:.4g} s")
        worst_kick = max(worst_kick, float(np.max(np.abs(value[inside] - np.polyval(line, offset[inside])))))
    return worst_kick

def errors_pct(measured, nominal):
    """Signed error of each measured value against its nominal, in percent of the nominal, by name."""
    if not nominal:
        raise MeasureError("no nominal values given")
    errors = {}
    for name, target in nominal.items():
        if name not in measured:
            raise MeasureError(f"{name} was not measured")
        value = float(measured[name])
        if not (np.isfinite(value) and np.isfinite(target)) or target == 0:
            raise MeasureError(f"{name}: {value} against {target} is not a usable pair")
        errors[name] = 100.0 * (value - target) / target
    return errors


def worst_magnitude(values):
    """The largest magnitude of a list of signed figures."""
    return worst(np.abs(np.asarray(values, dtype=float)))


def duty_pct(time, value, level, after=0.0):
    """High time over period in percent, for each period from one rising crossing to the next after the given
    time."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    rise = rise[rise > after]
    duties = []
    for start, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings between the rising ones at {start:.4g} "
                               f"and {end:.4g}")
        duties.append(100.0 * (inside[0] - start) / (end - start))
    if not duties:
        raise MeasureError("no whole period in the trace")
    return np.array(duties)


def division_ratios(edges, period):
    """Input periods in each interval between consecutive output edges, rounded to whole cycles. A slow drift of
    the divider's delay moves no count, as it would when edges are matched one by one."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("counting needs two or more rising edge times")
    if not np.isfinite(period) or period <= 0:
        raise MeasureError("the input period must be a positive number")
    return np.rint(np.diff(edges) / period).astype(int)

def _curve(volts, frequencies):
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.shape != frequencies.shape or volts.size < 3:
        raise MeasureError("a tuning curve needs three or more points, one frequency a voltage")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(frequencies)):
        raise MeasureError("the tuning curve holds a value that is not a number")
    order = np.argsort(volts)
    volts, frequencies = volts[order], frequencies[order]
    step = np.diff(frequencies)
    if np.any(np.diff(volts) <= 0) or not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("the tuning curve must be strictly monotonic on distinct voltages")
    return volts, frequencies


def tuned_frequency(volts, frequencies, vctrl):
    """Frequency of a tuning curve at vctrl, by monotonic cubic interpolation."""
    volts, frequencies = _curve(volts, frequencies)
    if not volts[0] <= vctrl <= volts[-1]:
        raise MeasureError(f"{vctrl:.3f} V is off the tuning curve ({volts[0]:.3f} to {volts[-1]:.3f} V)")
    return float(interpolate.PchipInterpolator(volts, frequencies)(vctrl))


def control_voltage(volts, frequencies, target):
    """Control voltage at which a tuning curve reaches target, by monotonic cubic interpolation."""
    volts, frequencies = _curve(volts, frequencies)
    order = np.argsort(frequencies)
    if not frequencies[order[0]] <= target <= frequencies[order[-1]]:
        raise MeasureError(f"{target / 1e9:.4f} GHz is off the tuning curve")
    return float(interpolate.PchipInterpolator(frequencies[order], volts[order])(target))


def lock_walk(volts, start, end, locks):
    """Signed walk of each lock voltage in locks, when the band is frozen with the loop at that voltage on
    tuning curve start and the loop relocks to the same frequency on curve end (both sampled at volts)."""
    return [control_voltage(volts, end, tuned_frequency(volts, start, lock)) - lock for lock in locks]


def worst_signed(values):
    """The figure of largest magnitude, with its sign; the first of equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite figures to pick from")
    return float(values[np.argmax(np.abs(values))])


def charge_zero(skews, charges, reach=1.0):
    """Skew at which the net pump charge a cycle is zero, from a straight line through two or more (skew,
    charge) points, and whether it lies outside their span.

    Charge must rise with skew (feedback later gives more up charge), so a falling line means a swapped edge or
    sign and fails. A zero outside the span is extrapolated along the line, which holds while both pulses are
    on, up to reach times the span beyond its nearer end; further out it fails."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 2:
        raise MeasureError("the zero needs two or more skews, each with one charge")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("a skew or charge is not a number")
    span = np.ptp(skews)
    if span == 0:
        raise MeasureError("the skews must differ")
    gain, offset = np.polyfit(skews, charges, 1)
    if gain <= 0:
        raise MeasureError(f"net charge falls with skew ({gain * 1e6:.3g} uA), so an edge or sign is swapped")
    found = -offset / gain
    beyond = max(skews.min() - found, found - skews.max())
    if beyond > reach * span:
        raise MeasureError(f"the zero at {found * 1e12:.2f} ps lies more than {reach:g} spans outside "
                           f"{skews.min() * 1e12:.2f} to {skews.max() * 1e12:.2f} ps")
    return float(found), bool(beyond > 0)


def edges_after(time, value, level, start):
    """Crossings of level in either direction after start. The trace must run on past start."""
    time, value = _trace(time, value)
    if not np.isfinite(start) or not time[0] <= start < time[-1]:
        raise MeasureError(f"the trace from {time[0]:.4g} to {time[-1]:.4g} s does not run past {start:.4g} s")
    found = np.concatenate([crossings(time, value, level, edge) for edge in ("rise", "fall")])
    return int(np.count_nonzero(found > start))


def mean_after(time, value, start):
    """Time average of value from start to the end of the trace."""
    time, value = _trace(time, value)
    if not np.isfinite(start) or not time[0] <= start < time[-1]:
        raise MeasureError(f"the trace from {time[0]:.4g} to {time[-1]:.4g} s does not run past {start:.4g} s")
    inside = time > start
    times = np.concatenate([[start], time[inside]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside]])
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def time_in_band(time, value, low, high, start):
    """The time after start from which value stays inside low to high to the end of the trace: 0 where it is inside
    from start on, None where it ends outside."""
    time, value = _trace(time, value)
    if not low < high:
        raise MeasureError(f"the band {low:.4g} to {high:.4g} is empty")
    if not np.isfinite(start) or not time[0] <= start < time[-1]:
        raise MeasureError(f"the trace from {time[0]:.4g} to {time[-1]:.4g} s does not run past {start:.4g} s")
    outside = (value < low) | (value > high)
    if outside[-1]:
        return None
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    # the band's edge between the last point outside and the next, by linear interpolation
    edge = low if value[last] < low else high
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    return float(max(t0 + (edge - v0) * (t1 - t0) / (v1 - v0), start) - start)
