import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import johnson  # noqa: E402
from lacos.measure import MeasureError  # noqa: E402

PERIOD = 2e-9
SUPPLY = 1.2
GRAY = [(0, 0), (0, 1), (1, 1), (1, 0)]


def traces(sequence, delay=100e-12, step=5e-12):
    """Clock and (q1, q0) that take each state of sequence in turn, delay after each rising clock edge."""
    time = np.arange(0.0, (len(sequence) + 1) * PERIOD, step)
    clock = np.where(((time / PERIOD) % 1.0) < 0.5, 0.0, SUPPLY)
    cycle = np.clip(np.floor((time - PERIOD / 2 - delay) / PERIOD).astype(int), 0, len(sequence) - 1)
    bits = np.array(sequence)[cycle]
    return time, clock, SUPPLY * bits[:, 0], SUPPLY * bits[:, 1]


def gray(count, first=0):
    return [GRAY[(first + index) % 4] for index in range(count)]


# SEQUENCE
def test_a_gray_count_has_no_errors():
    time, clock, q1, q0 = traces(gray(24))
    assert johnson.sequence_errors(time, clock, q1, q0, SUPPLY, 0.0) == 0


def test_a_count_from_every_state_has_no_errors():
    for first in range(4):
        time, clock, q1, q0 = traces(gray(24, first))
        assert johnson.sequence_errors(time, clock, q1, q0, SUPPLY, 0.0) == 0


def test_a_skipped_state_is_one_error():
    sequence = gray(10) + gray(14, 11)
    time, clock, q1, q0 = traces(sequence)
    assert johnson.sequence_errors(time, clock, q1, q0, SUPPLY, 0.0) == 1


def test_a_reversed_count_is_all_errors():
    sequence = gray(24)[::-1]
    time, clock, q1, q0 = traces(sequence)
    assert johnson.sequence_errors(time, clock, q1, q0, SUPPLY, 0.0) == 23


def test_swapped_outputs_are_all_errors():
    time, clock, q1, q0 = traces(gray(24))
    assert johnson.sequence_errors(time, clock, q0, q1, SUPPLY, 0.0) == 23


def test_a_level_near_mid_supply_is_an_error():
    time, clock, q1, q0 = traces(gray(24))
    q0 = np.where((time > 9.8 * PERIOD) & (time < 10.2 * PERIOD), 0.5 * SUPPLY, q0)
    assert johnson.sequence_errors(time, clock, q1, q0, SUPPLY, 0.0) == 2


def test_too_few_cycles_fail():
    time, clock, q1, q0 = traces(gray(12))
    with pytest.raises(MeasureError):
        johnson.sequence_errors(time, clock, q1, q0, SUPPLY, 0.0)


def test_missing_or_garbled_data_fail():
    time, clock, q1, q0 = traces(gray(24))
    with pytest.raises(MeasureError):
        johnson.sequence_errors(time, clock, q1[:-1], q0, SUPPLY, 0.0)
    q0 = q0.copy()
    q0[100] = np.nan
    with pytest.raises(MeasureError):
        johnson.sequence_errors(time, clock, q1, q0, SUPPLY, 0.0)
    with pytest.raises(MeasureError):
        johnson.sequence_errors([], [], [], [], SUPPLY, 0.0)


# DUTY AND DELAY
def test_duty_of_a_gray_count_is_half():
    time, clock, q1, q0 = traces(gray(24))
    assert johnson.duty_pct(time, q0, SUPPLY, 0.0) == pytest.approx(50, abs=0.5)


def test_duty_of_a_quarter_pulse():
    time, clock, q1, q0 = traces([(0, 1), (0, 0), (0, 0), (0, 0)] * 6)
    assert johnson.duty_pct(time, q0, SUPPLY, 0.0) == pytest.approx(25, abs=0.5)
    assert johnson.duty_pct(time, SUPPLY - q0, SUPPLY, 0.0) == pytest.approx(75, abs=0.5)


def test_duty_needs_whole_periods():
    time, clock, q1, q0 = traces(gray(24))
    with pytest.raises(MeasureError):
        johnson.duty_pct(time, np.zeros_like(q0), SUPPLY, 0.0)


def test_q1_lags_q0_by_one_input_period():
    time, clock, q1, q0 = traces(gray(24))
    assert johnson.delay_share(time, clock, q0, q1, SUPPLY, 0.0) == pytest.approx(1.0, abs=0.01)
    assert johnson.delay_share(time, clock, q1, q0, SUPPLY, 0.0) == pytest.approx(3.0, abs=0.01)


# WORST FIGURE
def test_farthest_picks_either_order():
    assert johnson.farthest([48.0, 53.0], 50) == 53.0
    assert johnson.farthest([53.0, 48.0], 50) == 53.0
    assert johnson.farthest([47.0, 52.0], 50) == 47.0
    assert johnson.farthest([52.0, 47.0], 50) == 47.0


def test_farthest_refuses_no_figures():
    with pytest.raises(MeasureError):
        johnson.farthest([], 50)
    with pytest.raises(MeasureError):
        johnson.farthest([50.0, float("nan")], 50)
