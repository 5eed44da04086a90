import numpy as np

from lacos.measure import MeasureError, _trace, time_in_band


class NotSettled(MeasureError):
    """A step response still outside its band at the end of the trace."""


def _span(time, start, end):
    if not (np.isfinite(start) and np.isfinite(end)) or not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the trace from {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to "
                           f"{end:.4g} s")


def _inside(time, value, start, end):
    """The trace from start to end, with both ends interpolated."""
    _span(time, start, end)
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return times, values


def level(time, value, start, end):
    """Time average of value from start to end."""
    time, value = _trace(time, value)
    times, values = _inside(time, value, start, end)
    return float(np.trapezoid(values, times) / (end - start))


def largest_distance(time, value, reference, start, end, offset=0.0):
    """Largest magnitude of value less reference less offset from start to end, with its sign."""
    time, value = _trace(time, value)
    _, reference = _trace(time, reference)
    if not np.isfinite(offset):
        raise MeasureError("the offset is not a number")
    _, distance = _inside(time, value - reference - offset, start, end)
    return float(distance[np.argmax(np.abs(distance))])


def peak_to_peak(time, value, start, end):
    """Largest less least of value from start to end."""
    time, value = _trace(time, value)
    _, inside = _inside(time, value, start, end)
    return float(np.ptp(inside))


def step_settling(time, value, start, step, band, span):
    """Settling time and overshoot of value after a step of its input of size step (signed) at start. The level
    before is value's average over span before start and the final level its average over the trace's last span.
    The settling time runs from start to the moment after which value stays within band of the final level, and
    the overshoot is value's largest excursion beyond the final level in the step's sense, in percent of the
    move. value must move the step's way by at least half of it and end settled."""
    time, value = _trace(time, value)
    if not (np.isfinite(step) and step != 0 and np.isfinite(band) and band > 0 and np.isfinite(span) and span > 0):
        raise MeasureError("step, band and span must be numbers, the step not zero and band and span positive")
    _span(time, start - span, start)
    _span(time, start, time[-1] - span)
    before = level(time, value, start - span, start)
    final = level(time, value, time[-1] - span, time[-1])
    move = final - before
    if move * np.sign(step) < abs(step) / 2:
        raise MeasureError(f"value moved {move:.4g} for a step of {step:.4g}")
    after = time > start
    times, values = np.concatenate([[start], time[after]]), np.concatenate([[np.interp(start, time, value)],
                                                                            value[after]])
    outside = np.abs(values - final) > band
    if np.any(outside[times >= time[-1] - span]):
        raise NotSettled(f"value is still more than {band:.4g} from its final level in the trace's last "
                         f"{span:.4g} s")
    settling = time_in_band(time, value, final - band, final + band, start)
    overshoot = max(0.0, float(np.max((values - final) * np.sign(step))))
    return settling, 100 * overshoot / abs(move)
