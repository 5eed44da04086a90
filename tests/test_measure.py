import numpy as np
import pytest

from lacos import measure


def square(frequency, duration, delay=0.0, step=1e-12, high=1.2):
    time = np.arange(0.0, duration, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, high, 0.0) * (time >= delay)


def sine(frequency, duration, phase=0.0, points=200):
    time = np.linspace(0.0, duration, int(duration * frequency * points) + 1)
    return time, np.sin(2 * np.pi * (frequency * time + phase))


# CROSSINGS
def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_rising_and_falling_are_not_swapped():
    time, value = square(1e9, 5e-9, delay=0.1e-9)
    rise = measure.crossings(time, value, 0.6, "rise")
    fall = measure.crossings(time, value, 0.6, "fall")
    assert rise[0] == pytest.approx(0.1e-9, abs=1e-12)
    assert fall[0] == pytest.approx(0.6e-9, abs=1e-12)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_crossings_refuse_a_garbled_trace(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# PERIOD AND FREQUENCY
def test_frequency_of_a_sine():
    time, value = sine(15.75e9, 3e-9)
    assert measure.frequency(time, value, 0.0) == pytest.approx(15.75e9, rel=1e-4)


def test_frequency_is_not_off_by_two():
    time, value = square(2e9, 10e-9)
    assert measure.frequency(time, value, 0.6) == pytest.approx(2e9, rel=1e-3)


def test_frequency_skips_the_start():
    time = np.linspace(0.0, 2e-9, 20001)
    value = np.where(time < 1e-9, np.sin(2 * np.pi * 10e9 * time), np.sin(2 * np.pi * 12e9 * time))
    assert measure.frequency(time, value, 0.0, start=1.05e-9, least=5) == pytest.approx(12e9, rel=1e-3)


def test_period_needs_enough_edges():
    with pytest.raises(measure.MeasureError):
        measure.period([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency(*sine(1e9, 2e-9), 0.0, least=10)


# PHASE ERROR
def test_phase_error_sign_late_feedback_is_positive():
    reference = np.arange(10) * 2e-9
    times, errors = measure.phase_errors(reference, reference + 300e-12)
    assert errors == pytest.approx(np.full(10, 300e-12))
    assert times == pytest.approx(reference)


def test_phase_error_sign_early_feedback_is_negative():
    reference = np.arange(1, 11) * 2e-9
    _, errors = measure.phase_errors(reference, reference - 120e-12)
    assert errors == pytest.approx(np.full(10, -120e-12))


def test_phase_error_pairs_only_nearby_edges():
    reference = np.arange(5) * 2e-9
    feedback = np.array([0.1e-9, 4.05e-9])
    times, errors = measure.phase_errors(reference, feedback)
    assert times == pytest.approx([0.0, 4e-9])
    assert errors == pytest.approx([0.1e-9, 0.05e-9])


def test_phase_error_refuses_missing_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0, 2e-9], [])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0, 2e-9, 4e-9], [10e-9])


# PUMP MISMATCH
def test_mismatch_of_known_currents():
    assert measure.mismatch_pct([51e-6], [49e-6]) == pytest.approx([4.0])
    assert measure.mismatch_pct([50e-6], [50e-6]) == pytest.approx([0.0])


def test_mismatch_is_symmetric_and_takes_magnitudes():
    assert measure.mismatch_pct([49e-6], [51e-6]) == pytest.approx([4.0])
    assert measure.mismatch_pct([-51e-6], [49e-6]) == pytest.approx([4.0])


def test_worst_mismatch_in_both_orders():
    up = [50e-6, 51e-6, 50e-6]
    down = [50e-6, 50e-6, 48e-6]
    assert measure.worst(measure.mismatch_pct(up, down)) == pytest.approx(200 * 2 / 98)
    assert measure.worst(measure.mismatch_pct(up[::-1], down[::-1])) == pytest.approx(200 * 2 / 98)


def test_mismatch_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([], [])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([1e-6, 2e-6], [1e-6])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([0.0], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([float("nan")], [1e-6])


def test_worst_picks_the_right_end():
    assert measure.worst([3.0, 1.0, 2.0], "min") == 1.0
    assert measure.worst([1.0, 3.0, 2.0], "max") == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_worst_index_in_both_orders():
    gains = [442e6, 181e6, 530e6]
    assert measure.worst_index(gains, "min") == 1
    assert measure.worst_index(gains[::-1], "min") == 1
    assert measure.worst_index(gains, "max") == 2
    assert measure.worst_index(gains[::-1], "max") == 0
    with pytest.raises(measure.MeasureError):
        measure.worst_index([])
    with pytest.raises(measure.MeasureError):
        measure.worst_index([300e6, float("nan")], "min")


# TUNING
def test_slope_of_a_known_line():
    assert measure.slope([0.35, 0.42], [15.50e9, 15.53e9]) == pytest.approx(0.03e9 / 0.07)
    assert measure.slope([0.42, 0.35], [15.53e9, 15.50e9]) == pytest.approx(0.03e9 / 0.07)
    with pytest.raises(measure.MeasureError):
        measure.slope([0.5, 0.5], [1.0, 2.0])


def test_band_overlap_of_known_bands():
    # step 60 MHz, each band 150 MHz wide: overlap 90 MHz, 150 %
    low = 15.0e9 + 60e6 * np.arange(4)
    high = low + 150e6
    assert measure.band_overlap_pct(low, high) == pytest.approx(150.0)


def test_band_overlap_takes_the_least_pair_in_any_order():
    low = np.array([15.00e9, 15.06e9, 15.12e9])
    high = np.array([15.10e9, 15.14e9, 15.20e9])  # pairs overlap by 40 and 20 MHz
    assert measure.band_overlap_pct(low, high) == pytest.approx(100 * 20e6 / 60e6, rel=1e-6)
    assert measure.band_overlap_pct(low[::-1], high[::-1]) == pytest.approx(100 * 20e6 / 60e6, rel=1e-6)
    # a falling tuning sense gives the same
    assert measure.band_overlap_pct(high, low) == pytest.approx(100 * 20e6 / 60e6, rel=1e-6)


def test_band_gap_is_negative_overlap():
    low = np.array([15.0e9, 15.1e9])
    high = np.array([15.05e9, 15.15e9])
    assert measure.band_overlap_pct(low, high) == pytest.approx(-50.0)


def test_band_overlap_refuses_bad_tables():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([15e9], [15.1e9])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([15e9, float("nan")], [15.1e9, 15.2e9])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([15e9, 15e9], [15.1e9, 15.1e9])


def test_reach():
    assert measure.reach([0, 1], [15.4e9, 15.6e9], [15.6e9, 15.8e9], 15.5e9)
    assert not measure.reach([0, 1], [15.6e9, 15.7e9], [15.7e9, 15.8e9], 15.5e9)
    with pytest.raises(measure.MeasureError):
        measure.reach([0], [15.4e9, 15.6e9], [15.6e9, 15.8e9], 15.5e9)


# PULSES AND COUNTS
def test_pulse_widths_of_known_pulses():
    time, value = square(500e6, 10e-9)  # 1 ns high each 2 ns
    assert measure.pulse_widths(time, value, 0.6) == pytest.approx(np.full(4, 1e-9), abs=2e-12)


def test_pulse_widths_are_not_the_low_time():
    time = np.arange(0.0, 10e-9, 1e-12)
    value = np.where((time % 2e-9) < 0.136e-9, 1.2, 0.0)
    value[0] = 0.0
    widths = measure.pulse_widths(time, value, 0.6, after=1e-9)
    assert widths == pytest.approx(np.full(4, 0.136e-9), abs=2e-12)


def test_pulse_widths_refuse_a_flat_trace():
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.5)


def gates(start, width, duration=6e-9, period=2e-9, edge=40e-12, step=1e-12, high=1.2):
    """A pulse of the given width each period from start, as two complementary gates whose linear edges cross
    at half swing."""
    time = np.arange(0.0, duration, step)
    phase = (time - start + edge / 2) % period
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - width) / edge, 0.0, 1.0)
    true = high * (rising - falling) * (time >= start - edge / 2)
    return time, true, high - true


def test_steering_pulses_of_known_widths():
    time, true, complement = gates(0.5e-9, 150e-12)
    widths, levels = measure.steering_pulses(time, true, complement, [0.4e-9, 2.4e-9], 0.5e-9)
    assert widths == pytest.approx([150e-12, 150e-12], abs=0.5e-12)
    assert levels == pytest.approx([0.6, 0.6], abs=1e-3)


def test_steering_pulses_are_not_the_gap_between_them():
    time, true, complement = gates(0.5e-9, 150e-12)
    widths, _ = measure.steering_pulses(time, complement, true, [0.6e-9], 0.5e-9)
    assert widths == pytest.approx([1850e-12], abs=0.5e-12)


def test_steering_pulses_end_where_a_late_complement_crosses():
    time, true, complement = gates(0.5e-9, 150e-12)
    late = complement.copy()
    ending = time > 0.6e-9
    late[ending] = np.interp(time[ending] - 20e-12, time, complement)  # complement rises 20 ps late
    widths, levels = measure.steering_pulses(time, true, late, [0.4e-9], 0.5e-9)
    assert widths == pytest.approx([160e-12], abs=0.5e-12)  # not 150 (true alone) or 170 (complement alone)
    assert levels[0] == pytest.approx((0.6 + 0.3) / 2, abs=2e-3)


@pytest.mark.parametrize("up_width, down_width", [(150e-12, 120e-12), (120e-12, 150e-12)])
def test_width_offset_keeps_the_sign_in_both_orders(up_width, down_width):
    time, up, upb = gates(0.5e-9, up_width)
    _, down, downb = gates(0.52e-9, down_width)
    edges = [0.45e-9, 2.45e-9]
    ups, _ = measure.steering_pulses(time, up, upb, edges, 0.5e-9)
    downs, _ = measure.steering_pulses(time, down, downb, edges, 0.5e-9)
    assert measure.width_offset(ups, downs) == pytest.approx(up_width - down_width, abs=1e-12)


def test_width_offset_is_the_mean_over_cycles():
    assert measure.width_offset([150e-12, 152e-12], [140e-12, 146e-12]) == pytest.approx(8e-12)


@pytest.mark.parametrize("up, down", [([], []), ([1e-10], [1e-10, 1e-10]), ([1e-10], [float("nan")]),
                                      ([1e-10], [-1e-10])])
def test_width_offset_refuses_garbled_widths(up, down):
    with pytest.raises(measure.MeasureError):
        measure.width_offset(up, down)


def test_steering_pulses_refuse_a_missing_or_unfinished_pulse():
    time, true, complement = gates(0.5e-9, 150e-12)
    with pytest.raises(measure.MeasureError):
        measure.steering_pulses(time, true, complement, [1.0e-9], 0.5e-9)  # no pulse starts in reach
    with pytest.raises(measure.MeasureError):
        measure.steering_pulses(time, true, np.full_like(true, 1.3), [0.4e-9], 0.5e-9)  # the pair never crosses
    cut = time < 4.55e-9
    with pytest.raises(measure.MeasureError):
        measure.steering_pulses(time[cut], true[cut], complement[cut], [4.4e-9], 0.5e-9)
    garbled = true.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.steering_pulses(time, garbled, complement, [0.4e-9], 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.steering_pulses(time, true, complement[:-1], [0.4e-9], 0.5e-9)


def test_cycles_between_counts_each_interval():
    fast = np.arange(0.0, 200.0)
    slow = np.array([0.3, 32.3, 63.3, 96.3])
    assert list(measure.cycles_between(slow, fast)) == [32, 31, 33]


def test_cycles_between_with_edges_on_fast_edges():
    fast = np.arange(0.0, 200.0) * 63.4e-12
    slow = np.array([10, 42, 74, 106]) * 63.4e-12 + np.array([1e-18, -1e-18, 1e-18, -1e-18])
    assert list(measure.cycles_between(slow, fast)) == [32, 32, 32]


def test_cycles_between_refuses_fast_edges_that_stop_early():
    with pytest.raises(measure.MeasureError):
        measure.cycles_between([0.5, 40.5], np.arange(0.0, 20.0))


def test_cycles_between_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.cycles_between([1.0], [0.5, 1.5])


# CHARGE
def test_charge_per_cycle_of_known_pulses():
    time = np.arange(0.0, 20e-9, 1e-12)
    current = np.where((time % 2e-9) < 0.2e-9, 50e-6, 0.0)  # 10 fC each 2 ns
    edges = np.arange(2e-9, 20e-9, 2e-9)
    assert measure.charge_per_cycle(time, current, edges, 6) == pytest.approx(10e-15, rel=1e-2)
    assert measure.charge_per_cycle(time, -current, edges, 6) == pytest.approx(-10e-15, rel=1e-2)


def test_charge_per_cycle_refuses_a_short_trace():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(time, np.zeros_like(time), [1e-9, 3e-9, 5e-9, 7e-9], 3)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(time, np.zeros_like(time), [1e-9, 3e-9], 3)


# COMPARATOR TRIP POINTS
def ramp_and_comparator(threshold, hysteresis, sense, points=6001):
    time = np.linspace(0.0, 2.0, points)
    control = np.where(time < 1.0, 0.3 + 0.6 * time, 0.9 - 0.6 * (time - 1.0))
    output, state = np.zeros(points), sense == "below"
    for index, volts in enumerate(control):
        if sense == "above":
            state = volts > threshold + hysteresis / 2 if not state else volts > threshold - hysteresis / 2
        else:
            state = volts < threshold - hysteresis / 2 if not state else volts < threshold + hysteresis / 2
        output[index] = 1.2 if state else 0.0
    return time, control, output


def test_trip_points_of_an_upper_comparator():
    time, control, output = ramp_and_comparator(0.80, 0.012, "above")
    trips = measure.trip_points(time, control, output, 0.6, 1.0, "above")
    assert trips["assert"] == pytest.approx(0.806, abs=2e-4)
    assert trips["release"] == pytest.approx(0.794, abs=2e-4)
    assert trips["hysteresis"] == pytest.approx(0.012, abs=4e-4)
    assert trips["centre"] == pytest.approx(0.800, abs=2e-4)


def test_trip_points_of_a_lower_comparator():
    time, control, output = ramp_and_comparator(0.40, 0.020, "below")
    trips = measure.trip_points(time, control, output, 0.6, 1.0, "below")
    assert trips["assert"] == pytest.approx(0.390, abs=2e-4)
    assert trips["release"] == pytest.approx(0.410, abs=2e-4)
    assert trips["hysteresis"] == pytest.approx(0.020, abs=4e-4)
    assert trips["times"][0] < 1.0 < trips["times"][1]


def test_trip_points_refuse_a_swapped_sense():
    time, control, output = ramp_and_comparator(0.80, 0.012, "above")
    with pytest.raises(measure.MeasureError):
        measure.trip_points(time, control, output, 0.6, 1.0, "below")


def test_trip_points_refuse_chatter_and_a_stuck_output():
    time, control, output = ramp_and_comparator(0.50, 0.010, "below")
    chatter = output.copy()
    chatter[(time > 1.7) & (time < 1.701)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.trip_points(time, control, chatter, 0.6, 1.0, "below")
    with pytest.raises(measure.MeasureError):
        measure.trip_points(time, control, np.zeros_like(time), 0.6, 1.0, "below")


def test_trip_points_refuse_a_garbled_trace():
    time, control, output = ramp_and_comparator(0.50, 0.010, "below")
    with pytest.raises(measure.MeasureError):
        measure.trip_points(time, control, output[:-1], 0.6, 1.0, "below")
    with pytest.raises(measure.MeasureError):
        measure.trip_points(time, control, output, 0.6, 3.0, "below")
    with pytest.raises(measure.MeasureError):
        measure.trip_points(time, control, output, 0.6, 1.0, "inside")


# KICKBACK
def test_kick_of_a_known_step_on_a_ramp():
    time = np.linspace(0.0, 100e-6, 10001)
    value = 0.5 + 300.0 * time + 1e-4 * np.exp(-np.abs(time - 40e-6) / 0.2e-6)
    assert measure.kick(time, value, [40e-6], 2e-6, 10e-6) == pytest.approx(1e-4, rel=0.02)


def test_kick_takes_the_larger_edge_in_both_orders():
    time = np.linspace(0.0, 100e-6, 10001)
    for first, second in [(2e-4, 5e-5), (5e-5, 2e-4)]:
        value = (300.0 * time + first * np.exp(-np.abs(time - 30e-6) / 0.2e-6)
                 + second * np.exp(-np.abs(time - 70e-6) / 0.2e-6))
        assert measure.kick(time, value, [30e-6, 70e-6], 2e-6, 10e-6) == pytest.approx(2e-4, rel=0.02)


def test_kick_refuses_edges_it_cannot_judge():
    time = np.linspace(0.0, 100e-6, 101)
    value = 300.0 * time
    with pytest.raises(measure.MeasureError):
        measure.kick(time, value, [], 2e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.kick(time, value, [1e-6], 2e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.kick(time, value, [50e-6], 10e-6, 2e-6)

# REFERENCE ERRORS
def test_errors_pct_of_known_values():
    errors = measure.errors_pct({"vlo": 0.41, "vhi": 0.784, "spare": 1.0}, {"vlo": 0.40, "vhi": 0.80})
    assert errors == {"vlo": pytest.approx(2.5), "vhi": pytest.approx(-2.0)}


def test_errors_pct_are_not_against_the_measured_value():
    assert measure.errors_pct({"vmid": 0.3}, {"vmid": 0.6})["vmid"] == pytest.approx(-50.0)


@pytest.mark.parametrize("measured, nominal", [
    ({"vlo": 0.4}, {"vlo": 0.4, "vhi": 0.8}),
    ({"vlo": float("nan")}, {"vlo": 0.4}),
    ({"vlo": 0.4}, {"vlo": 0.0}),
    ({"vlo": "0.4 V"}, {"vlo": 0.4}),
    ({}, {}),
])
def test_errors_pct_refuse_a_missing_or_garbled_value(measured, nominal):
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.errors_pct(measured, nominal)


def test_worst_magnitude_in_either_order():
    assert measure.worst_magnitude([-2.5, 1.0]) == pytest.approx(2.5)
    assert measure.worst_magnitude([1.0, -2.5]) == pytest.approx(2.5)
    assert measure.worst_magnitude([0.5, 1.5]) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])

# DUTY AND DIVISION
def pulse_train(frequency, duty, duration, step=1e-12, high=1.2):
    time = np.arange(0.0, duration, step)
    return time, np.where(((time * frequency) % 1.0) < duty, high, 0.0)


def test_duty_of_a_known_pulse_train():
    time, value = pulse_train(2e9, 0.3, 5e-9)
    assert measure.duty_pct(time, value, 0.6) == pytest.approx(30.0, abs=0.5)


def test_duty_is_the_high_share_not_the_low_share():
    time, value = pulse_train(2e9, 0.3, 5e-9)
    assert measure.duty_pct(time, 1.2 - value, 0.6) == pytest.approx(70.0, abs=0.5)


def test_duty_counts_only_after_the_start():
    time, value = pulse_train(2e9, 0.3, 6e-9)
    value = np.where(time < 2e-9, np.where(((time * 2e9) % 1.0) < 0.8, 1.2, 0.0), value)
    duty = measure.duty_pct(time, value, 0.6, after=2.1e-9)
    assert duty.min() == pytest.approx(30.0, abs=0.5)
    assert duty.max() == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("value", [np.zeros(5000), np.full(5000, 1.2)])
def test_duty_refuses_a_stuck_output(value):
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(np.arange(5000) * 1e-12, value, 0.6)


def test_division_ratios_of_a_divide_by_32():
    edges = 1e-9 + np.arange(5) * 32 / 16e9
    assert list(measure.division_ratios(edges, 1 / 16e9)) == [32, 32, 32, 32]


def test_division_ratios_see_a_lost_cycle_and_survive_a_drift():
    edges = np.array([0.0, 32.0, 63.0, 95.3, 127.6]) / 16e9
    assert list(measure.division_ratios(edges, 1 / 16e9)) == [32, 31, 32, 32]


@pytest.mark.parametrize("edges, period", [([1e-9], 1e-10), ([2e-9, 1e-9], 1e-10), ([1e-9, 2e-9], 0.0),
                                           ([1e-9, 2e-9], float("nan"))])
def test_division_ratios_refuse_bad_input(edges, period):
    with pytest.raises(measure.MeasureError):
        measure.division_ratios(edges, period)

# TEMPERATURE WALK
VOLTS = np.arange(0.40, 0.801, 0.05)


def line(volts, at_half, gain):
    return at_half + gain * (np.asarray(volts) - 0.5)


def test_tuned_frequency_of_a_known_line():
    curve = line(VOLTS, 15.0e9, 600e6)
    assert measure.tuned_frequency(VOLTS, curve, 0.62) == pytest.approx(15.072e9)


@pytest.mark.parametrize("gain", [600e6, -600e6])
def test_control_voltage_inverts_either_sense(gain):
    curve = line(VOLTS, 15.0e9, gain)
    assert measure.control_voltage(VOLTS, curve, 15.0e9 + gain * 0.17) == pytest.approx(0.67, abs=1e-9)


def test_walk_sign_follows_the_relock():
    cold = line(VOLTS, 15.75e9, 600e6)
    hot = line(VOLTS, 15.72e9, 600e6)
    heated = measure.lock_walk(VOLTS, cold, hot, (0.5, 0.6, 0.7))
    cooled = measure.lock_walk(VOLTS, hot, cold, (0.5, 0.6, 0.7))
    assert heated == pytest.approx([0.05, 0.05, 0.05], abs=1e-9)
    assert cooled == pytest.approx([-0.05, -0.05, -0.05], abs=1e-9)


def test_walk_of_fanning_curves_grows_towards_the_top():
    cold = line(VOLTS, 15.75e9, 750e6)
    hot = line(VOLTS, 15.75e9, 600e6)
    heated = measure.lock_walk(VOLTS, cold, hot, (0.5, 0.6, 0.7))
    assert heated == pytest.approx([0.0, 0.025, 0.05], abs=1e-9)


@pytest.mark.parametrize("volts, curve", [
    (VOLTS, np.where(VOLTS > 0.6, 15.0e9, line(VOLTS, 15.0e9, 600e6))),
    (VOLTS, np.append(line(VOLTS[:-1], 15.0e9, 600e6), np.nan)),
    (VOLTS[:-1], line(VOLTS, 15.0e9, 600e6)),
    (VOLTS[:2], line(VOLTS[:2], 15.0e9, 600e6)),
])
def test_walk_refuses_a_garbled_curve(volts, curve):
    with pytest.raises(measure.MeasureError):
        measure.lock_walk(volts, curve, curve, (0.6,))


def test_walk_refuses_a_relock_off_the_curve():
    cold = line(VOLTS, 15.75e9, 600e6)
    hot = line(VOLTS, 15.55e9, 600e6)
    with pytest.raises(measure.MeasureError):
        measure.lock_walk(VOLTS, cold, hot, (0.7,))
    with pytest.raises(measure.MeasureError):
        measure.lock_walk(VOLTS, cold, cold, (0.85,))


def test_step_response_of_a_first_order_node():
    time = np.linspace(0, 1e-6, 20001)
    volts = 0.5 + np.where(time > 100e-9, 2e3 * 5e-6 * (1 - np.exp(-(time - 100e-9) / 50e-9)), 0.0)
    response = measure.step_response(time, volts, 100e-9, 5e-6, 2e-9, 100)
    assert response.shape == (101,)
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[25] == pytest.approx(2e3 * (1 - np.exp(-1.0)), rel=1e-3)
    assert response[100] == pytest.approx(2e3 * (1 - np.exp(-4.0)), rel=1e-3)
    falling = measure.step_response(time, 1.0 - volts, 100e-9, -5e-6, 2e-9, 100)
    assert np.allclose(falling, response)


@pytest.mark.parametrize("start, step, count", [(100e-9, 5e-6, 500), (-1e-9, 5e-6, 10), (100e-9, 0.0, 10)])
def test_step_response_refuses_a_short_trace_or_no_step(start, step, count):
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, np.zeros_like(time), start, step, 2e-9, count)


def test_step_response_refuses_a_garbled_trace():
    time = np.linspace(0, 1e-6, 1001)
    volts = np.zeros_like(time)
    volts[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, volts, 100e-9, 5e-6, 2e-9, 100)


# EDGES AFTER A STOP
def stopped_clock(first, step=1e-12):
    """A 1 GHz clock that starts at level first, stops at 10.25 ns and makes one more edge at 20 ns."""
    time = np.arange(0.0, 30e-9, step)
    running = np.where(((time * 1e9) % 1.0) < 0.5, first, 1.2 - first)
    held = running[np.searchsorted(time, 10.25e-9)]
    return time, np.where(time < 10.25e-9, running, np.where(time < 20e-9, held, 1.2 - held))


@pytest.mark.parametrize("first", [0.0, 1.2])
def test_edges_after_counts_both_directions_in_either_order(first):
    time, value = stopped_clock(first)
    assert measure.edges_after(time, value, 0.6, 10.4e-9) == 1
    assert measure.edges_after(time, value, 0.6, 5.2e-9) == 11
    assert measure.edges_after(time, value, 0.6, 20.5e-9) == 0


def test_edges_after_sees_a_clock_that_runs_on():
    time, value = square(300e6, 200e-9)
    assert measure.edges_after(time, value, 0.6, 50.5e-9) == 89


@pytest.mark.parametrize("time, value, start", [
    ([0.0, 1e-9, 2e-9], [0.0, 1.2, 0.0], 2e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.2, 0.0], -1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.2, 0.0], float("nan")),
    ([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0], 0.5e-9),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 0.0], 0.5e-9),
    ([], [], 0.0),
])
def test_edges_after_refuses_a_short_or_garbled_trace(time, value, start):
    with pytest.raises(measure.MeasureError):
        measure.edges_after(time, value, 0.6, start)


def test_mean_after_of_a_known_settling():
    time = np.linspace(0.0, 100e-9, 10001)
    value = 1.2 * (1 - np.exp(-time / 10e-9))
    expected = 1.2 - 1.2 * 10e-9 * (np.exp(-5.0) - np.exp(-10.0)) / 50e-9
    assert measure.mean_after(time, value, 50e-9) == pytest.approx(expected, rel=1e-6)
    assert measure.mean_after(time, 1.2 - value, 50e-9) == pytest.approx(1.2 - expected, rel=1e-6)


@pytest.mark.parametrize("start", [100e-9, -1e-9, float("inf")])
def test_mean_after_refuses_a_start_outside_the_trace(start):
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_after(time, np.zeros_like(time), start)


def test_time_in_band_of_a_known_settling():
    time = np.linspace(0.0, 100e-6, 100001)
    value = 0.6 * (1 - np.exp(-time / 5e-6))
    # inside 2% of 0.6 V once exp(-t/tau) < 0.02, that is from tau ln 50, whatever the start before it
    expected = 5e-6 * np.log(50.0)
    assert measure.time_in_band(time, value, 0.588, 0.612, 0.0) == pytest.approx(expected, rel=1e-4)
    assert measure.time_in_band(time, value, 0.588, 0.612, 5e-6) == pytest.approx(expected - 5e-6, rel=1e-4)
    assert measure.time_in_band(time, 1.2 - value, 0.588, 0.612, 0.0) == pytest.approx(expected, rel=1e-4)


def test_time_in_band_is_zero_inside_from_the_start_and_none_outside_at_the_end():
    time = np.linspace(0.0, 10e-6, 101)
    assert measure.time_in_band(time, np.full_like(time, 0.6), 0.588, 0.612, 0.0) == 0.0
    # a state that rests low all run, and one that leaves the band again before the end
    assert measure.time_in_band(time, np.full_like(time, 0.26), 0.588, 0.612, 0.0) is None
    assert measure.time_in_band(time, np.where(time < 9e-6, 0.6, 0.3), 0.588, 0.612, 0.0) is None


@pytest.mark.parametrize("low, high, start", [(0.612, 0.588, 0.0), (0.588, 0.612, 10e-6), (0.588, 0.612, float("nan"))])
def test_time_in_band_refuses_an_empty_band_or_a_start_outside_the_trace(low, high, start):
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.time_in_band(time, np.full_like(time, 0.6), low, high, start)
