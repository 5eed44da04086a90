import numpy as np
import pytest

from lacos import spur
from lacos.measure import MeasureError

FREF = 500e6


def trace(cycles=10, points=300, jitter=False):
    time = np.linspace(0.0, cycles / FREF, cycles * points + 1)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, time.size - 2) * (time[1] - time[0])
    return time


# RIPPLE AT FREF
def test_amplitude_of_a_known_sine():
    time = trace(jitter=True)
    value = 0.6 + 120e-6 * np.sin(2 * np.pi * FREF * time + 0.4)
    assert spur.harmonic_amplitude(time, value, FREF, 2 / FREF, 6) == pytest.approx(120e-6, rel=1e-3)


def test_fundamental_is_picked_out_of_harmonics_and_a_drift():
    time = trace()
    value = (0.6 + 2e3 * time  # 4 uV a cycle of drift
             + 50e-6 * np.cos(2 * np.pi * FREF * time)
             + 300e-6 * np.sin(2 * np.pi * 2 * FREF * time)
             + 80e-6 * np.cos(2 * np.pi * 3 * FREF * time + 1.0))
    assert spur.harmonic_amplitude(time, value, FREF, 3 / FREF, 5) == pytest.approx(50e-6, rel=1e-3)


def test_amplitude_of_a_narrow_pulse_train():
    # A 100 ps pulse of 1 mV each cycle: its fundamental is 2 mV sin(pi d)/pi with d = 0.05. Its edges fall
    # between the points of the resampling grid.
    time = trace(points=2000)
    phase = (time * FREF - 0.01125) % 1.0
    value = np.where(phase < 0.05, 1e-3, 0.0)
    expected = 2e-3 * np.sin(np.pi * 0.05) / np.pi
    assert spur.harmonic_amplitude(time, value, FREF, 2 / FREF, 6) == pytest.approx(expected, rel=0.01)


def test_window_outside_the_trace_fails():
    time = trace(cycles=4)
    value = np.sin(2 * np.pi * FREF * time)
    with pytest.raises(MeasureError, match="leave the trace"):
        spur.harmonic_amplitude(time, value, FREF, 2 / FREF, 4)


@pytest.mark.parametrize("time, value, frequency, cycles", [
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 0.0], FREF, 1),
    ([0.0, 1e-9], [0.0], FREF, 1),
    ([0.0, 2e-9, 1e-9, 3e-9], [0.0, 0.0, 0.0, 0.0], FREF, 1),
    (np.linspace(0, 1e-8, 101), np.zeros(101), 0.0, 1),
    (np.linspace(0, 1e-8, 101), np.zeros(101), FREF, 1.5),
    (np.linspace(0, 1e-8, 101), np.zeros(101), FREF, 1),
])
def test_garbled_ripple_fails(time, value, frequency, cycles):
    with pytest.raises(MeasureError):
        spur.harmonic_amplitude(time, value, frequency, 0.0, cycles)


# SPUR
def test_spur_of_known_values():
    # 600 MHz/V and 115 uV at 500 MHz: index 1.38e-4, sideband 6.9e-5
    assert spur.spur_dbc(600e6, 115e-6, FREF) == pytest.approx(-83.22, abs=0.01)


def test_spur_grows_6_db_with_twice_the_ripple_or_the_gain():
    base = spur.spur_dbc(600e6, 100e-6, FREF)
    assert spur.spur_dbc(600e6, 200e-6, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(1200e6, 100e-6, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(600e6, 100e-6, 2 * FREF) - base == pytest.approx(-6.02, abs=0.01)
    assert spur.spur_dbc(-600e6, 100e-6, FREF) == pytest.approx(base)


@pytest.mark.parametrize("kvco, amplitude, frequency", [
    (600e6, 0.0, FREF), (600e6, -1e-4, FREF), (0.0, 1e-4, FREF), (600e6, 1e-4, 0.0),
    (float("nan"), 1e-4, FREF), (600e6, 0.5, FREF),
])
def test_spur_refuses_bad_input(kvco, amplitude, frequency):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude, frequency)


# LOCK POINT
@pytest.mark.parametrize("sense", [1, -1])
def test_lock_point_of_a_known_curve(sense):
    def curve(vctrl):
        return 15.9e9 + sense * (600e6 * (vctrl - 0.6) - 200e6 * (vctrl - 0.6) ** 2)
    volts = [0.5, 0.6, 0.7]
    target = curve(0.63)
    found, gain = spur.lock_point(volts, [curve(v) for v in volts], target)
    assert found == pytest.approx(0.63, abs=1e-9)
    assert gain == pytest.approx(sense * (600e6 - 400e6 * 0.03), rel=1e-6)
    again = spur.lock_point(volts[::-1], [curve(v) for v in volts[::-1]], target)
    assert again == pytest.approx((found, gain))


@pytest.mark.parametrize("volts, frequencies, target", [
    ([0.5, 0.6, 0.7], [15.8e9, 15.9e9, 16.0e9], 16.1e9),
    ([0.5, 0.6, 0.7], [15.8e9, 16.1e9, 16.0e9], 15.9e9),
    ([0.5, 0.6], [15.8e9, 16.0e9], 15.9e9),
    ([0.5, 0.5, 0.7], [15.8e9, 15.8e9, 16.0e9], 15.9e9),
    ([0.5, 0.6, 0.7], [15.8e9, float("nan"), 16.0e9], 15.9e9),
])
def test_lock_point_refuses_what_it_cannot_place(volts, frequencies, target):
    with pytest.raises(MeasureError):
        spur.lock_point(volts, frequencies, target)
