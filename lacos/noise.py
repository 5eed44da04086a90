import math
import re

import numpy as np

from .measure import MeasureError

BAND = (10e3, 100e6)
ENTRY = re.compile(r"^(\S[^=\n]*?)[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$", re.M)
BLOCK = re.compile(r"^@@begin (\S+)\s*$(.*?)^@@end\s*$", re.M | re.S)


# IMPULSE SENSITIVITY
def matched_shifts(kicked, unkicked, period):
    """Kicked crossing time less the unkicked one, for each unkicked crossing that has a kicked crossing
    within a quarter period."""
    kicked = np.sort(np.asarray(kicked, dtype=float))
    unkicked = np.sort(np.asarray(unkicked, dtype=float))
    if kicked.size < 2 or unkicked.size < 2:
        raise MeasureError("the kicked and unkicked runs need two or more crossings each")
    index = np.clip(np.searchsorted(kicked, unkicked), 1, kicked.size - 1)
    left, right = kicked[index - 1], kicked[index]
    nearest = np.where(np.abs(left - unkicked) < np.abs(right - unkicked), left, right)
    keep = np.abs(nearest - unkicked) < period / 4
    return unkicked[keep], (nearest - unkicked)[keep]


def kick_shifts(kicks, kicked, unkicked, period, spacing, window=2.0):
    """Time shift that each kick adds, read over the last `window` periods before the next kick (or, for the
    last kick, `spacing` seconds after it) less the same reading before the kick."""
    kicks = np.sort(np.asarray(kicks, dtype=float))
    times, shifts = matched_shifts(kicked, unkicked, period)

    def reading(end):
        inside = (times > end - (window + 0.2) * period) & (times < end - 0.2 * period)
        if not np.any(inside):
            raise MeasureError(f"no matched crossing in the window before {end * 1e9:.3f} ns")
        return float(np.mean(shifts[inside]))

    ends = np.append(kicks[1:], kicks[-1] + spacing)
    if np.any(ends - kicks < (window + 0.5) * period):
        raise MeasureError("kicks are closer together than the reading window")
    return np.array([reading(end) - reading(kick) for kick, end in zip(kicks, ends)])


def kick_phases(kicks, rising, period):
    """Phase in cycles, 0 to 1, of each kick after the last rising crossing of the unkicked output."""
    rising = np.sort(np.asarray(rising, dtype=float))
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rising[rising <= kick]
        if before.size == 0:
            raise MeasureError(f"no rising crossing before the kick at {kick * 1e9:.3f} ns")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def fourier_fit(phases, values, harmonics=3):
    """Coefficients (a0, a1, b1, a2, b2 ...) of a least-squares Fourier series in the phase (cycles)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise MeasureError(f"{phases.size} kicks can't fit {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a kick gave no shift")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.column_stack(columns)


# SPECTRA
def white_timing_psd(sensitivity, current_psd, frequency):
    """One-sided timing PSD (s^2/Hz) from white current noise (A^2/Hz, one-sided) at the bias points of a
    cycle, each weighted by the square of the sensitivity (s/C) at that point."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    if sensitivity.shape != current_psd.shape or sensitivity.size == 0:
        raise MeasureError("one sensitivity is needed for each bias point")
    floor = float(np.mean(sensitivity ** 2 * current_psd))
    return floor / (2 * np.pi * np.asarray(frequency, dtype=float)) ** 2


def tuning_phase_psd(frequency_psd, frequency):
    """Output phase PSD (rad^2/Hz) from a PSD of the oscillator's frequency (Hz^2/Hz)."""
    return np.asarray(frequency_psd, dtype=float) / np.asarray(frequency, dtype=float) ** 2


def pump_timing_psd(current_psd, duty, icp, reference):
    """Timing PSD at the PFD from the pump's output current noise, on for `duty` of each cycle. Gating a slow
    noise leaves duty^2 of it and a white one duty, so duty is the larger and is taken for both."""
    if not 0 < duty <= 1 or icp <= 0:
        raise MeasureError("the pump needs a duty in (0, 1] and a positive current")
    return np.asarray(current_psd, dtype=float) * duty / (icp * reference) ** 2


def edge_timing_psd(current_psd, white_psd, current, transition, rate):
    """Timing PSD of one switching node, timed once a cycle at `rate`. White current noise gathered on the
    node during the edge gives a white jitter, and the slow excess over it shifts every edge alike."""
    if current <= 0 or transition <= 0 or rate <= 0:
        raise MeasureError("an edge needs a positive switching current, transition time and rate")
    excess = np.clip(np.asarray(current_psd, dtype=float) - white_psd, 0.0, None)
    return white_psd * transition / (current ** 2 * rate) + excess * (transition / current) ** 2


def shaped(psd, gain, source):
    """A PSD through the loop: the oscillator's own noise through 1/(1+G), an in-band source through
    G/(1+G)."""
    gain = np.asarray(gain, dtype=complex)
    transfer = {"oscillator": 1 / (1 + gain), "reference": gain / (1 + gain)}[source]
    return np.asarray(psd, dtype=float) * np.abs(transfer) ** 2


def integrate(frequency, psd, low=BAND[0], high=BAND[1]):
    """Integral of a PSD from low to high, exact for a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a PSD needs two or more rising frequencies, each with a value")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the PSD covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("a PSD must be finite and not negative")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = interpolate(frequency, psd, grid)
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def interpolate(frequency, psd, grid):
    """Log-log interpolation of a positive PSD; zeros interpolate linearly."""
    frequency, psd, grid = (np.asarray(x, dtype=float) for x in (frequency, psd, grid))
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    return np.interp(grid, frequency, psd)


def rms_jitter(frequency, phase_psd, carrier, low=BAND[0], high=BAND[1]):
    """RMS jitter (s) at the carrier from a one-sided phase PSD (rad^2/Hz)."""
    return math.sqrt(integrate(frequency, phase_psd, low, high)) / (2 * np.pi * carrier)


# NGSPICE NOISE SUMMARIES
def blocks(log):
    """The 'name = value' lines between '@@begin TAG' and '@@end' markers of a log, by tag."""
    found = {}
    for tag, text in BLOCK.findall(log):
        entries = {name.strip().lower(): float(value) for name, value in ENTRY.findall(text)}
        if not entries:
            raise MeasureError(f"the noise summary {tag} is empty")
        found[tag] = entries
    if not found:
        raise MeasureError("the log holds no noise summary")
    return found


def device_densities(entries):
    """Each device's total output noise density from an ngspice noise summary, by instance path, checked
    against the summary's own total."""
    names = [name for name in entries if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in entries:
        raise MeasureError("the noise summary has no onoise_spectrum")
    known = set(names)
    power = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if " " in name or any(name[:index] in known for index in cuts):
            continue
        # onoise_KIND.INSTANCE.PATH.ELEMENT, the element inside a kit or coil subcircuit dropped, or a top-level
        # element's own name
        body = name[len("onoise_"):]
        parts = body.split(".")[1:]
        path = ".".join(parts[:-1] if len(parts) > 1 else parts) if "." in body else body
        power[path] = power.get(path, 0.0) + entries[name] ** 2
    totals = {path: math.sqrt(value) for path, value in power.items()}
    whole = entries["onoise_spectrum"]
    summed = math.sqrt(sum(value ** 2 for value in totals.values()))
    if whole > 0 and abs(summed - whole) > 0.05 * whole:
        raise MeasureError(f"device noise sums to {summed:.4g}, not the total {whole:.4g}")
    return totals


def grouped_power(densities, groups):
    """Noise power by group: groups is a list of (label, pattern) tried in order; a device that no pattern
    matches is an error, so that none is dropped."""
    power = {label: 0.0 for label, _ in groups}
    for path, density in densities.items():
        if density == 0:
            continue
        for label, pattern in groups:
            if re.match(pattern, path):
                power[label] += density ** 2
                break
        else:
            raise MeasureError(f"device {path} belongs to no noise group")
    return power


def largest(spectra):
    """Point-by-point largest of several PSDs on one grid."""
    spectra = np.asarray(spectra, dtype=float)
    if spectra.ndim != 2 or spectra.shape[0] == 0 or not np.all(np.isfinite(spectra)):
        raise MeasureError("largest needs one or more finite PSDs of equal length")
    return spectra.max(axis=0)


# SPECTRA FILE
def write_spectra(path, frequency, spectra):
    """Output phase PSD by source and their sum, one row a frequency."""
    labels = list(spectra)
    total = np.sum([spectra[label] for label in labels], axis=0)
    columns = [np.asarray(frequency, dtype=float), *(np.asarray(spectra[label], dtype=float) for label in labels), total]
    np.savetxt(path, np.column_stack(columns), delimiter=",", fmt="%.6e", comments="",
               header=",".join(["frequency_hz", *labels, "total"]))


def read_spectra(path):
    try:
        with open(path) as handle:
            names = handle.readline().strip().split(",")
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"phase noise table {path}: {error}") from error
    if names[0] != "frequency_hz" or "total" not in names or data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasureError(f"phase noise table {path} is not a frequency column and its sources")
    return {name: data[:, index] for index, name in enumerate(names)}
