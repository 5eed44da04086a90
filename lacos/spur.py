import numpy as np

from .measure import MeasureError, _trace

GRID = 400  # points a cycle on the resampled ripple


def harmonic_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the component at frequency over whole cycles from start.

    The trace is resampled on an even grid. The loop's slow drift is taken from the mean of each cycle and
    removed first, since a ramp over whole cycles still projects onto the sine; a fit of the ramp together with a
    few harmonics would take part of the higher harmonics of a pulse-shaped ripple into the fundamental."""
    time, value = _trace(time, value)
    if not (np.isfinite(frequency) and frequency > 0) or int(cycles) != cycles or cycles < 2:
        raise MeasureError("the ripple needs a positive frequency and two or more whole cycles")
    cycles = int(cycles)
    end = start + cycles / frequency
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{cycles} cycles from {start:.4g} s leave the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    offset = np.arange(cycles * GRID) / (GRID * frequency)
    sampled = np.interp(start + offset, time, value)
    means = sampled.reshape(cycles, GRID).mean(axis=1)
    drift = np.polyfit(np.arange(cycles) / frequency, means, 1)[0]
    ripple = sampled - drift * offset
    phase = 2 * np.pi * frequency * offset
    return float(2 * np.abs(np.mean(ripple * np.exp(-1j * phase))))


def spur_dbc(kvco, amplitude, frequency):
    """Sideband of a sinusoidal control ripple of this amplitude at frequency, through an oscillator gain kvco
    (Hz/V), in dBc. Narrow-band FM gives each sideband half the modulation index Kvco A / f."""
    kvco, amplitude, frequency = float(kvco), float(amplitude), float(frequency)
    if not all(np.isfinite([kvco, amplitude, frequency])) or frequency <= 0 or amplitude <= 0 or kvco == 0:
        raise MeasureError("the spur needs a finite gain, a positive ripple and a positive frequency")
    index = abs(kvco) * amplitude / frequency
    if index > 0.2:
        raise MeasureError(f"modulation index {index:.3g} is too large for the narrow-band formula")
    return float(20 * np.log10(index / 2))


def lock_point(volts, frequencies, target):
    """Control voltage at which a quadratic through three or more tuning points reaches target, and the
    oscillator's gain (Hz/V) there. The target must lie between the outer points."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.shape != frequencies.shape or np.unique(volts).size < 3:
        raise MeasureError("a lock point needs three or more distinct control voltages, one frequency each")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a tuning point is not a number")
    order = np.argsort(volts)
    volts, frequencies = volts[order], frequencies[order]
    if not (np.all(np.diff(frequencies) > 0) or np.all(np.diff(frequencies) < 0)):
        raise MeasureError("the tuning points are not monotonic")
    if not min(frequencies[0], frequencies[-1]) <= target <= max(frequencies[0], frequencies[-1]):
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside {frequencies[0] / 1e9:.4f} to "
                           f"{frequencies[-1] / 1e9:.4f} GHz")
    curve = np.poly1d(np.polyfit(volts, frequencies, 2))
    roots = [root.real for root in (curve - target).roots
             if abs(root.imag) < 1e-12 and volts[0] - 1e-9 <= root.real <= volts[-1] + 1e-9]
    if len(roots) != 1:
        raise MeasureError("the tuning fit does not cross the target once between the outer points")
    return float(roots[0]), float(curve.deriv()(roots[0]))
