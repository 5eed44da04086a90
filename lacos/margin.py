import numpy as np

from lacos.measure import MeasureError


def _response(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise MeasureError("frequency and impedance must be one-dimensional and of equal length")
    if frequency.size < 2:
        raise MeasureError("a response needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasureError("the response holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    if np.any(np.abs(impedance) == 0) or np.any(impedance.real < -1e-6 * np.abs(impedance)):
        raise MeasureError("the impedance is zero or has a negative real part, which no passive filter has")
    return frequency, impedance


def open_loop_gain(frequency, impedance, icp, kvco, ratio):
    """G(f) = Icp/(2 pi) Z(f) 2 pi Kvco/(j 2 pi f)/N for a pump current icp (A), an oscillator gain kvco (Hz/V)
    and a divide ratio N, from the filter's impedance Z seen from the control node."""
    frequency, impedance = _response(frequency, impedance)
    if not all(np.isfinite(value) and value > 0 for value in (icp, kvco, ratio)):
        raise MeasureError("icp, kvco and ratio must be positive")
    return icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / (2j * np.pi * frequency) / ratio


def phase_margin(frequency, impedance, icp, kvco, ratio):
    """Phase margin in degrees and the unity-gain frequency in Hz of the loop's open-loop gain, with the gain
    crossing unity once, from above, inside the sweep. Both are interpolated linearly in log frequency."""
    gain = open_loop_gain(frequency, impedance, icp, kvco, ratio)
    frequency, impedance = _response(frequency, impedance)
    level = np.log(np.abs(gain))
    above = level > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError(f"the gain never crosses unity between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    if crossings.size > 1 or not above[0]:
        raise MeasureError(f"the gain crosses unity {crossings.size} times, not once from above")
    index = crossings[0]
    share = level[index] / (level[index] - level[index + 1])
    spot = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])

    # The impedance of a passive filter lies within 90 degrees of real, so the phase of G
    # (Z's less 90 degrees) stays inside -180 to 0 and needs no unwrapping.
    phase = np.degrees(np.angle(impedance)) - 90
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180 + at_unity), float(np.exp(spot))


def network(frequency, impedance):
    """R, C1 and C2 of a second-order filter (R in series with C1, C2 across both) from its admittance, with the
    zero 1/(2 pi R C1) and the pole (C1 + C2)/(2 pi R C1 C2) in Hz. C1 + C2 is read at the lowest frequency, R
    and C2 at the highest, so the sweep must reach well below the zero and well above the pole."""
    frequency, impedance = _response(frequency, impedance)
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    resistance = 1 / admittance[-1].real if admittance[-1].real > 0 else -1.0
    c2 = admittance[-1].imag / omega[-1]
    c1 = total - c2
    if resistance <= 0 or c2 <= 0 or c1 <= 0:
        raise MeasureError("the response is not that of a resistor and capacitor in series with a capacitor across")
    return {"resistance": resistance, "c1": c1, "c2": c2, "zero_hz": 1 / (2 * np.pi * resistance * c1),
            "pole_hz": (c1 + c2) / (2 * np.pi * resistance * c1 * c2)}
