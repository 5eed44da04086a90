import numpy as np
import pytest

from lacos.plant import JOHNSON, Blend, Oscillator, Plant, TableError, Window, capture_errors, largest_gap

VOLTS = [0.35, 0.42, 0.78, 0.85]


def linear_table(codes=32, top=17.0e9, step=80e6, gain=600e6):
    """f = top - step * code + gain * (v - 0.6), exact in every interpolation."""
    return Oscillator(VOLTS, [[top - step * code + gain * (v - 0.6) for v in VOLTS] for code in range(codes)])


def write_table(path, body):
    path.write_text("# generated for a test\n" + body)
    return path


def test_linear_table_interpolates_and_extends_exactly():
    table = linear_table()
    assert table(0, 0.6) == pytest.approx(17.0e9, abs=1e3)
    assert table(3, 0.5) == pytest.approx(17.0e9 - 240e6 - 60e6, abs=1e3)
    assert table(31, 1.0) == pytest.approx(17.0e9 - 31 * 80e6 + 240e6, abs=1e3)
    assert table(5, 0.2) == pytest.approx(17.0e9 - 400e6 - 240e6, abs=1e3)


def test_lock_voltage_inverts_the_table():
    table = linear_table()
    assert table.lock_voltage(10, 17.0e9 - 800e6 + 60e6) == pytest.approx(0.7, abs=1e-6)
    assert table.lock_voltage(10, 20e9) is None


def test_monotone_between_uneven_points():
    table = Oscillator(VOLTS, [[15.0e9, 15.2e9, 15.25e9, 15.6e9]] * 2)
    grid = [table(0, v) for v in np.arange(0.35, 0.85, 0.001)]
    assert np.all(np.diff(grid) >= 0)


def test_read_a_generated_table(tmp_path):
    rows = "".join(f"{code},{16 - code * 0.1:.3f},{16.2 - code * 0.1:.3f}\n" for code in range(3))
    path = write_table(tmp_path / "t.csv", "code,f_0.40_ghz,f_0.80_ghz\n" + rows)
    table = Oscillator.read(path)
    assert table.codes == 3
    assert table(1, 0.6) == pytest.approx(16.0e9, rel=1e-9)


@pytest.mark.parametrize("body", ["", "code,f_0.40_ghz\n0,16.0\n1,abc\n", "code,volts\n0,1\n1,2\n",
                                  "code,f_0.40_ghz,f_0.80_ghz\n0,16.0,16.1\n2,15.9,16.0\n"])
def test_garbled_tables_fail(tmp_path, body):
    with pytest.raises(TableError):
        Oscillator.read(write_table(tmp_path / "bad.csv", body))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        Oscillator.read(tmp_path / "none.csv")


def test_blend_moves_between_tables():
    cold, hot = linear_table(top=17.0e9), linear_table(top=16.8e9)
    blend = Blend(cold, hot)
    blend.weight = 0.25
    assert blend(0, 0.6) == pytest.approx(16.95e9, abs=1e3)


def test_window_trips_and_hysteresis_both_ways():
    window = Window()
    assert window.read(0.60) == {"above": 0, "below": 0, "above_inner": 0, "below_inner": 0}
    assert window.read(0.75)["above_inner"] == 1
    assert window.read(0.695)["above_inner"] == 1
    assert window.read(0.689)["above_inner"] == 0
    levels = window.read(0.39)
    assert levels["below"] == 1 and levels["below_inner"] == 1 and levels["above"] == 0
    assert window.read(0.405)["below"] == 1
    assert window.read(0.411)["below"] == 0


def feedback_edges(plant, periods):
    events = []
    for _ in range(periods):
        events += plant.step()
    return [event for event in events if event[1] in ("fb4", "fbq")], events


def test_feedback_count_and_johnson_order_with_preset():
    table = linear_table()
    plant = Plant(table, 490e6)
    plant.band = 8
    edges, events = feedback_edges(plant, 2000)
    expected = table(8, 0.6) / 32 * 2000 / 490e6
    assert len(edges) == pytest.approx(expected, abs=1)
    assert plant.vctrl == pytest.approx(0.60, abs=1e-9)
    state = [0, 0]
    for index, (_, name, level) in enumerate(edges[:8]):
        state[0 if name == "fbq" else 1] = level
        assert tuple(state) == JOHNSON[(index + 1) % 4]
    clocks = [event for event in events if event[1] == "clk_ref4"]
    assert len(clocks) == 1000
    assert clocks[2][0] - clocks[0][0] == pytest.approx(4 / 490e6, rel=1e-9)


def test_pump_enabled_locks_and_pump_disabled_holds():
    table = linear_table()
    target = table(8, 0.65)
    plant = Plant(table, target / 32)
    plant.band, plant.preset = 8, 1
    for _ in range(200):
        plant.step()
    plant.preset, plant.pump_en = 0, 1
    for _ in range(20000):
        plant.step()
    assert plant.vctrl == pytest.approx(0.65, abs=2e-3)
    plant.pump_en = 0
    for _ in range(1000):
        plant.step()
    assert plant.vctrl == pytest.approx(0.65, abs=2e-3)


def test_a_stopped_reference_pulls_down_and_stops_at_its_level():
    table = linear_table()
    plant = Plant(table, table(8, 0.6) / 32)
    plant.band, plant.preset, plant.pump_en = 8, 0, 1
    for _ in range(100):
        plant.step()
    plant.stop_level = 1
    for _ in range(5):
        plant.step()
    assert not plant.reference_running and plant.clk_ref4 == 1
    start = plant.vctrl
    for _ in range(20):
        assert all(event[1] != "clk_ref4" for event in plant.step())
    assert plant.vctrl < start - 0.1


@pytest.mark.parametrize("level", [0, 1])
def test_a_stopped_reference_can_leave_clk_ref4_running_fast(level):
    table = linear_table()
    plant = Plant(table, table(8, 0.6) / 32)
    plant.band, plant.preset, plant.pump_en = 8, 0, 1
    for _ in range(100):
        plant.step()
    plant.idle_rate, plant.stop_level = 2.5, level
    events = []
    for _ in range(6):
        events += plant.step()
    assert not plant.reference_running and plant.stopped_at is not None
    start = plant.vctrl
    clocks = [event for event in events if event[1] == "clk_ref4" and event[0] > plant.stopped_at]
    for _ in range(40):
        clocks += [event for event in plant.step() if event[1] == "clk_ref4"]
    levels = [event[2] for event in clocks]
    assert levels[0] == 1 - level and all(a != b for a, b in zip(levels, levels[1:]))
    spacing = np.diff([event[0] for event in clocks])
    assert spacing == pytest.approx(np.full(spacing.size, 0.8 * plant.period), rel=1e-9)
    assert plant.vctrl < start - 0.1


@pytest.mark.parametrize("skew, code", [(4.1e-12, 37), (-4.1e-12, 26)])
def test_sampler_turns_at_the_skew(skew, code):
    table = linear_table()
    plant = Plant(table, table(8, 0.6) / 32, skew=skew, sampler_noise=0.0)
    plant.band = 8
    found = []
    for mon_code in range(20, 44):
        plant.mon_code = mon_code
        plant.step()
        found.append(plant.early)
    assert found.index(0) + 20 == code + 1


def capture_run(shift=0, wrong_at=None):
    """clk_ref4 rising every 8 ns and a feedback edge every 2.02 ns; the logic's count read 1 ns after each
    clk_ref4 edge counts the feedback edges before the clk_ref4 edge two earlier, plus shift."""
    played = [(8000 * k, "clk_ref4", 1) for k in range(200)] + [(8000 * k + 4000, "clk_ref4", 0) for k in range(200)]
    feedback = [700 + 2020 * n for n in range(780)]
    for n, at in enumerate(feedback):
        before, after = JOHNSON[n % 4], JOHNSON[(n + 1) % 4]
        played.append((at, "fbq", after[0]) if after[0] != before[0] else (at, "fb4", after[1]))
    played.sort()
    samples = []
    for k in range(3, 200):
        value = sum(1 for at in feedback if at < 8000 * (k - 2)) + shift
        if wrong_at is not None and k == wrong_at:
            value += 4
        samples.append((8000 * k + 1000, value % (1 << 14)))
    return played, samples


def test_captures_that_match_read_no_error_whatever_the_offset():
    for shift in (0, 5, -3):
        errors, phases = capture_errors(*capture_run(shift))
        assert len(errors) > 150 and max(abs(error) for error in errors) == 0
        assert all(0 <= phase < 1 for phase in phases)


def test_one_capture_four_counts_off_is_found():
    errors, _ = capture_errors(*capture_run(wrong_at=100))
    assert sorted(errors)[-1] == 4 and sum(1 for error in errors if error) == 1


def test_capture_check_needs_edges():
    with pytest.raises(ValueError):
        capture_errors([], [(1000, 3)])
    played, _ = capture_run()
    with pytest.raises(ValueError):
        capture_errors(played, [])


def test_largest_gap_wraps_round_in_both_orders():
    assert largest_gap([0.1, 0.5, 0.9]) == pytest.approx(0.4)
    assert largest_gap([0.9, 0.1, 0.5]) == pytest.approx(0.4)
    assert largest_gap([0.05, 0.5]) == pytest.approx(0.55)
    with pytest.raises(ValueError):
        largest_gap([])
