import re

import numpy as np
import pytest

from lacos import measure, monitor, static

STEP = monitor.NOMINAL_STEP
PERIOD = 2e-9
FIRST_FALL = 1.5e-9


def ideal_decisions(skew, step=STEP, offset=0.0):
    """Decisions of a monitor whose reference line is (code - 32) steps late: early while it still leads."""
    decisions, code = [], monitor.MID
    for bit in range(monitor.BITS - 1, -1, -1):
        early = int((code - monitor.MID) * step + offset < skew)
        decisions.append(early)
        code = monitor.trial(code, bit, early)
    return decisions


# SEARCH
def test_search_of_a_late_feedback_reads_positive():
    decisions = ideal_decisions(5.3e-12)
    tried, final = monitor.search(decisions)
    assert tried == [32, 48, 40, 36, 38, 39]
    assert final == 38
    assert monitor.reading(final) == pytest.approx(6 * STEP)


def test_search_of_an_early_feedback_reads_negative():
    tried, final = monitor.search(ideal_decisions(-5.3e-12))
    assert final == 25
    assert monitor.reading(final) == pytest.approx(-7 * STEP)


def test_search_ends_at_both_ends_of_the_range():
    assert monitor.search([1] * 6)[1] == 63
    assert monitor.search([0] * 6)[1] == 0


def test_search_reading_is_within_a_step_below_the_skew():
    for skew in np.linspace(-24e-12, 24e-12, 37):
        reading = monitor.reading(monitor.search(ideal_decisions(skew))[1])
        assert skew - STEP <= reading < skew + 1e-18


def test_search_follows_the_logic_sweep():
    # The RTL keeps a trial code on a majority of early votes and then sets the next bit.
    assert monitor.trial(32, 5, True) == 48
    assert monitor.trial(32, 5, False) == 16
    assert monitor.trial(39, 0, False) == 38
    assert monitor.trial(39, 0, True) == 39


def test_search_refuses_garbled_decisions():
    with pytest.raises(measure.MeasureError):
        monitor.search([1, 0, 1, 1, 0])
    with pytest.raises(measure.MeasureError):
        monitor.search([1, 0, 2, 1, 0, 1])
    with pytest.raises(measure.MeasureError):
        monitor.reading(64)


def test_decide_reads_rails_and_flags_a_near_tie():
    assert monitor.decide(1.19, 1.2) == (1, False)
    assert monitor.decide(0.01, 1.2) == (0, False)
    assert monitor.decide(0.7, 1.2) == (1, True)
    assert monitor.decide(0.5, 1.2) == (0, True)
    with pytest.raises(measure.MeasureError):
        monitor.decide(np.nan, 1.2)


# LINE
ALL = list(range(64))


def test_step_and_step_error_of_a_known_line():
    delays = 300e-12 + STEP * np.arange(64)
    delays[40:] += 0.3e-12  # the step into code 40 is 0.3 ps long
    step, worst = monitor.step_error(ALL, delays)
    assert step == pytest.approx(STEP + 0.3e-12 / 63)
    assert worst == pytest.approx(0.3e-12 - 0.3e-12 / 63)


def test_step_error_keeps_the_larger_of_unequal_errors_in_both_orders():
    for long, short in ((0.3e-12, -0.5e-12), (0.5e-12, -0.3e-12)):
        steps = np.full(63, STEP)
        steps[10] += long
        steps[50] += short
        delays = np.concatenate([[0.0], np.cumsum(steps)])
        _, worst = monitor.step_error(ALL, delays)
        assert worst == pytest.approx(max(long, short, key=abs) - (long + short) / 63)


def test_step_error_takes_only_adjacent_codes_of_a_subset():
    codes = list(monitor.LINE_CODES)
    delays = 300e-12 + STEP * np.array(codes, dtype=float)
    delays[codes.index(32):] += 0.4e-12  # the carry at mid code
    step, worst = monitor.step_error(codes, delays)
    assert step == pytest.approx(STEP + 0.4e-12 / 63)
    assert worst == pytest.approx(0.4e-12 - 0.4e-12 / 63)


def test_step_error_refuses_a_falling_or_garbled_line():
    delays = 300e-12 + STEP * np.arange(64)
    with pytest.raises(measure.MeasureError, match="swapped"):
        monitor.step_error(ALL, delays[::-1])
    bumped = delays.copy()
    bumped[32] -= 2 * STEP
    with pytest.raises(measure.MeasureError, match="swapped"):
        monitor.step_error(ALL, bumped)
    with pytest.raises(measure.MeasureError):
        monitor.step_error(ALL, delays[:63])
    with pytest.raises(measure.MeasureError, match="ascend"):
        monitor.step_error(ALL[1:], delays[1:])
    with pytest.raises(measure.MeasureError, match="adjacent"):
        monitor.step_error([0, 63], delays[[0, 63]])


def test_sequence_sources_step_through_the_codes():
    codes = monitor.LINE_CODES
    lines = monitor.sequence_sources(codes, 1e-9, 1.4e-9, 1.2)
    shapes = {line.split()[0]: line for line in lines if line.startswith("v")}
    found = np.zeros(len(codes), dtype=int)
    for bit in range(monitor.BITS):
        points = re.findall(r"([-+0-9.e]+) ([-+0-9.]+)", shapes[f"vcode{bit}_src"].split("pwl(")[1])
        times = [float(time) for time, _ in points]
        levels = [float(level) for _, level in points]
        held = np.interp([0.5e-9, *(1.1e-9 + 1.4e-9 * np.arange(len(codes) - 1))], times, levels)
        found += (held > 0.6).astype(int) << bit
    assert found.tolist() == list(codes)
    assert any(line.startswith("rcode3 code3_src code3 ") for line in lines)


def line_data(delays, fb_delay=310e-12):
    delays = np.concatenate([[delays[0] + 20e-12], delays])  # the settling cycle, slow from the operating point
    count = len(delays)
    time = np.arange(0.0, count * 1.4e-9 + 1e-9, 1e-12)
    starts = 0.6e-9 + 1.4e-9 * np.arange(count)

    def pulses(edges):
        level = np.zeros_like(time)
        for edge in edges:
            level += np.clip((time - edge) / 40e-12 + 0.5, 0, 1) - np.clip((time - edge - 0.7e-9) / 40e-12 + 0.5, 0, 1)
        return 1.2 * level

    return {"time": time, "v(ref)": pulses(starts), "v(fb)": pulses(starts),
            "v(xmon.ref_late)": pulses(starts + delays), "v(xmon.fb_late)": pulses(starts + fb_delay)}


def test_line_delays_of_known_edges():
    delays = 300e-12 + STEP * np.array(monitor.LINE_CODES, dtype=float)
    reference, feedback = monitor.line_delays(line_data(delays), 1.2)
    assert reference == pytest.approx(delays, abs=1e-15)
    assert feedback == pytest.approx(np.full(delays.size, 310e-12), abs=1e-15)


def test_line_delays_refuse_missing_edges():
    data = line_data(300e-12 + STEP * np.array(monitor.LINE_CODES, dtype=float))
    data["v(xmon.ref_late)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        monitor.line_delays(data, 1.2)
    short = line_data(300e-12 + STEP * np.arange(5, dtype=float))
    with pytest.raises(measure.MeasureError, match="fewer"):
        monitor.line_delays(short, 1.2)


# SEARCH TRANSIENT
def search_data(skew, decisions=None, codes=None, then=()):
    """Waveforms of a search transient: edges at the PFD inputs 0.35 ns after each source fall, early set at
    each edge from the decisions, the pins following the codes tried."""
    decisions = ideal_decisions(skew) if decisions is None else decisions
    tried, _ = monitor.search(decisions)
    codes = [*tried, *then] if codes is None else codes
    stop = monitor.search_stop(FIRST_FALL, PERIOD, then)
    time = np.arange(0.0, stop + 1e-12, 1e-12)
    edges = FIRST_FALL + 0.35e-9 + PERIOD * np.arange(len(codes) + 1)

    def pulses(starts):
        level = np.zeros_like(time)
        for start in starts:
            level += np.clip((time - start) / 40e-12 + 0.5, 0, 1) - np.clip((time - start - 1e-9) / 40e-12 + 0.5, 0, 1)
        return 1.2 * level

    early = np.zeros_like(time)
    for edge, decision in zip(edges[1:], decisions):
        early[time > edge + 0.2e-9] = 1.2 * decision
    data = {"time": time, "v(ref)": pulses(edges), "v(fb)": pulses(edges + skew), "v(early)": early}
    times = monitor.decision_times(FIRST_FALL, PERIOD, len(codes))
    for bit in range(monitor.BITS):
        level = np.full_like(time, 1.2 * ((monitor.MID >> bit) & 1))
        for changed, code in zip([0.0, *times], codes):
            level[time >= changed] = 1.2 * ((code >> bit) & 1)
        data[f"v(code{bit})"] = level
    return data


def test_search_run_reads_a_known_skew():
    found = monitor.search_run(search_data(5.3e-12), 1.2, FIRST_FALL, PERIOD)
    assert found.final == 38
    assert found.reading == pytest.approx(6 * STEP)
    assert found.skews == pytest.approx(np.full(6, 5.3e-12), abs=1e-16)
    assert found.held.size == 0
    assert found.ties == []


def test_search_run_reads_an_early_feedback():
    found = monitor.search_run(search_data(-7.1e-12), 1.2, FIRST_FALL, PERIOD)
    assert found.final == 23
    assert found.reading == pytest.approx(-9 * STEP)
    assert found.skews == pytest.approx(np.full(6, -7.1e-12), abs=1e-16)


def test_search_run_measures_the_held_codes():
    found = monitor.search_run(search_data(2e-12, then=(0, 63)), 1.2, FIRST_FALL, PERIOD, (0, 63))
    assert found.final == 34
    assert found.held == pytest.approx([2e-12, 2e-12], abs=1e-16)


def test_search_run_refuses_pins_that_no_search_would_set():
    decisions = ideal_decisions(5.3e-12)
    tried, _ = monitor.search(decisions)
    wrong = [*tried[:3], tried[3] ^ 1, *tried[4:]]
    with pytest.raises(measure.MeasureError, match="binary search"):
        monitor.search_run(search_data(5.3e-12, decisions, wrong), 1.2, FIRST_FALL, PERIOD)


def test_search_run_refuses_pins_against_a_resolved_sampler():
    # The pins follow a search that kept code 48, while the sampler said the reference came second there.
    decisions = ideal_decisions(5.3e-12)
    data = search_data(5.3e-12, decisions, monitor.search([1, 1, 0, 0, 0, 0])[0])
    with pytest.raises(measure.MeasureError, match="sampler read"):
        monitor.search_run(data, 1.2, FIRST_FALL, PERIOD)


def test_search_run_takes_a_near_tie_from_the_pins():
    data = search_data(5.3e-12)
    read = monitor.decision_times(FIRST_FALL, PERIOD)[3]
    data["v(early)"][(data["time"] > read - 0.3e-9) & (data["time"] < read + 0.1e-9)] = 0.55
    found = monitor.search_run(data, 1.2, FIRST_FALL, PERIOD)
    assert found.final == 38
    assert found.ties == [3]


def test_search_run_names_a_decision_that_settled_late():
    # The sampler holds its old level past the read of decision 2 and flips before the next edge; the pins
    # followed the old level.
    decisions = ideal_decisions(5.3e-12)
    followed = [*decisions[:1], 1 - decisions[1], *decisions[2:]]
    tried, _ = monitor.search(followed)
    data = search_data(5.3e-12, followed, tried)
    read = monitor.decision_times(FIRST_FALL, PERIOD)[1]
    data["v(early)"][(data["time"] > read + 0.05e-9) & (data["time"] < read + 1.2e-9)] = 1.2 * decisions[1]
    found = monitor.search_run(data, 1.2, FIRST_FALL, PERIOD)
    assert found.late == [1]
    assert found.final == monitor.search(followed)[1]
    assert monitor.search_run(search_data(5.3e-12), 1.2, FIRST_FALL, PERIOD).late == []


def test_search_run_refuses_a_missing_sampler_output():
    data = search_data(5.3e-12)
    data["v(early)"] = np.full_like(data["time"], np.nan)
    with pytest.raises(measure.MeasureError):
        monitor.search_run(data, 1.2, FIRST_FALL, PERIOD)


def test_search_control_stops_at_each_decision_in_turn():
    lines = monitor.search_control(FIRST_FALL, PERIOD, 1.2, "tran 1p 15n", (0, 63))
    stops = [float(line.split()[-1]) for line in lines if line.startswith("stop when time >")]
    assert stops == pytest.approx(monitor.decision_times(FIRST_FALL, PERIOD, 7))
    assert lines.index("tran 1p 15n") == 1
    assert lines.count("resume") == 7
    assert "alter vcode5_src dc = 0" in lines and "alter vcode0_src dc = 1.2000" in lines
    assert lines[-8:-2] == [f"alter vcode{bit}_src dc = 1.2000" for bit in range(6)]


# STATIC ERROR UNDER THE MONITOR
def test_imposed_skew_removes_the_receivers_offset():
    points = [(-10e-12 + 0.4e-12, -1e-15), (10e-12 + 0.4e-12, 1e-15)]
    assert static.imposed_skew(3e-12, points) == pytest.approx(2.6e-12)
    with pytest.raises(measure.MeasureError):
        static.imposed_skew(3e-12, points[:1])


def test_search_deck_holds_the_monitor_on_both_inputs():
    class Corner:
        vdd = 1.2

    body = static.search_body(Corner(), {0.35: 1e-12, 0.6: -2e-12, 0.85: 0.5e-12}, 1.7e-9, 0.6)
    assert body.count(" monitor\n") == 1
    assert "cmon_ref" not in body and "cmon_fb" not in body
    assert body.count("wrdata search_v") == 3
    assert body.count("alter vcode5_src dc = 1.2000") == 1  # the held code 63, at 0.6 V alone
