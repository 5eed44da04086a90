import pytest

from lacos import coldstart
from lacos.coldstart import PACKAGE, PackageError, Start, Surface, cold_start, read_package, summarize
from lacos.model import detector_table
from lacos.plant import Oscillator

VOLTS = [0.35, 0.42, 0.78, 0.85]
LOOP = dict(up=lambda v: 35e-6, down=lambda v: 35e-6, resistance=10e3, c1=73e-12, c2=4.2e-12,
            reset_delay=140e-12)


def linear_table(step=80e6, gain=600e6):
    """f = 17 GHz - step * code + gain * (v - 0.6)."""
    return Oscillator(VOLTS, [[17.0e9 - step * code + gain * (v - 0.6) for v in VOLTS] for code in range(32)])


def start(target, vmid=0.6, **given):
    return cold_start(linear_table(), target, vmid=vmid, **(LOOP | given))


# PACKAGE
def test_package_is_read_from_the_logic():
    constants = read_package()
    assert constants["BAND_START"] == 16
    assert constants["POSITION_BITS"] == constants["COUNTER_BITS"] + 2


def test_missing_package_fails(tmp_path):
    with pytest.raises(PackageError):
        read_package(tmp_path / "none.sv")


@pytest.mark.parametrize("name, value", [("LOOP_SETTLE_CYCLES", "a_few_hundred"), ("MOVE_LIMIT", None)])
def test_garbled_package_fails(tmp_path, name, value):
    line = f"localparam int {name} = {read_package()[name]};"
    copy = tmp_path / "lacos_pkg.sv"
    text = PACKAGE.read_text()
    assert line in text
    copy.write_text(text.replace(line, "" if value is None else f"localparam int {name} = {value};"))
    with pytest.raises(PackageError):
        read_package(copy)


# COLD START
def test_mid_band_target_locks_at_the_hand_computed_point():
    # code 15 gives 15.80 GHz at vmid (+30 MHz), code 16 gives 15.72 GHz (-50 MHz), so the neighbour check keeps
    # 15, which reaches 15.77 GHz at 0.6 - 30/600 = 0.55 V
    found = start(15.77e9)
    assert (found.code, found.moves, found.cal_fail) == (15, 0, False)
    assert found.lock_v == pytest.approx(0.55, abs=2e-3)
    assert 15e-6 < found.lock_time < 40e-6


def test_lock_comes_at_the_cycle_counted_from_the_package():
    # Each search window is a band settle, the start edge, the window and two edges to the sequencer; then the
    # hold edge, the release gap, the settling wait, the inner check and two lock windows, after the reset's
    # two edges. The centre (15) is fast, so one neighbour (16) is measured.
    k = read_package()
    searched = 3 * k["COARSE_WINDOW_CYCLES"] + 2 * k["FINE_WINDOW_CYCLES"] + 2 * k["NEIGHBOUR_WINDOW_CYCLES"]
    cycles = (coldstart.RESET_CYCLES + 1 + searched + 7 * (k["BAND_SETTLE_CYCLES"] + 3) + 1
              + k["RELEASE_GAP_CYCLES"] + 1 + k["LOOP_SETTLE_CYCLES"] + 1 + k["INNER_CHECK_CYCLES"] + 1
              + k["LOCK_WINDOWS"] * (k["LOCK_WINDOW_CYCLES"] + 2))
    found = start(15.77e9)
    assert found.lock_time * 15.77e9 / 32 / 4 == pytest.approx(cycles, abs=0.01)


def searched_codes(centre_error, offset=0.01):
    """Codes the sequencer measures, and the code it keeps, against a bank that counts 4 + offset a cycle at
    code 15 and a quarter count less for each code above, with centre_error counts more over the centre's
    neighbour window."""
    logic = coldstart.Sequencer(read_package())
    position, codes = 0.0, []
    for _ in range(8000):
        if logic.window_start:
            codes.append(logic.band)
        centre = logic.search_bit == 5 and logic.band == logic.centre
        position += 4 + offset - 0.25 * (logic.band - 15) + (centre_error / 512 if centre else 0.0)
        logic.clock(int(position), 0, 0, 0, 0)
        if logic.state == "HOLD":
            return codes, logic.band
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("centre_error, neighbour, kept", [(0, 16, 15), (150, 16, 16), (-10, 14, 15),
                                                           (-200, 14, 14)])
def test_one_neighbour_on_the_side_of_the_centre_error(centre_error, neighbour, kept):
    # The centre reads 5 counts fast with no added error, and its neighbours 123 slow (16) and 133 fast (14)
    codes, band = searched_codes(centre_error)
    assert codes[-3:] == [15, 15, neighbour] and len(codes) == 7
    assert band == kept


@pytest.mark.parametrize("centre_error, offset, centre", [(-5, 0.01, 15), (0, 5.0, 31)])
def test_no_neighbour_for_an_exact_centre_or_at_the_fast_end(centre_error, offset, centre):
    codes, band = searched_codes(centre_error, offset)
    assert (codes[-1], len(codes), band) == (centre, 6, centre)


def test_range_ends_lock_at_the_hand_computed_points():
    # 15.5 GHz: code 19 is 20 MHz slow at vmid, code 18 60 MHz fast; 16.01 GHz: code 12 is 30 MHz fast
    low, high = start(15.5e9), start(16.01e9)
    assert (low.code, high.code) == (19, 12)
    assert low.lock_v == pytest.approx(0.6 + 20 / 600, abs=2e-3)
    assert high.lock_v == pytest.approx(0.6 - 30 / 600, abs=2e-3)


def test_lock_point_below_the_inner_window_moves_one_code():
    # With preset at 0.45 V the search keeps code 14 (15.79 GHz there), which locks at 0.417 V, below the inner
    # window, so the logic moves to code 15 and locks at 0.55 V
    found = start(15.77e9, vmid=0.45)
    assert (found.code, found.moves, found.cal_fail) == (15, 1, False)
    assert found.lock_v == pytest.approx(0.55, abs=2e-3)
    assert "MOVE" in [state for _, state in found.steps]


@pytest.mark.parametrize("target, code", [(18.0e9, 0), (14.0e9, 31)])
def test_target_outside_the_bank_ends_in_cal_fail(target, code):
    found = start(target)
    assert found.cal_fail and found.lock_time is None and found.code == code


def test_changed_constant_changes_the_timing(tmp_path):
    constants = read_package()
    line = f"LOOP_SETTLE_CYCLES = {constants['LOOP_SETTLE_CYCLES']};"
    longer = tmp_path / "lacos_pkg.sv"
    assert line in PACKAGE.read_text()
    longer.write_text(PACKAGE.read_text().replace(line, f"LOOP_SETTLE_CYCLES = {constants['LOOP_SETTLE_CYCLES'] + 200};"))
    changed = read_package(longer)
    assert changed["LOOP_SETTLE_CYCLES"] == constants["LOOP_SETTLE_CYCLES"] + 200
    first, second = start(15.77e9, constants=constants), start(15.77e9, constants=changed)
    cycle = 4 * 32 / 15.77e9
    assert second.lock_time - first.lock_time == pytest.approx(200 * cycle, abs=0.5 * cycle)

    def settle(found):
        times = dict((state, time) for time, state in found.steps)
        return times["INNER"] - times["SETTLE"]
    assert settle(second) - settle(first) == pytest.approx(200 * cycle, abs=0.5 * cycle)


def test_detector_offset_moves_charge_the_right_way():
    # A fitted width 20 ps above the skew puts 20 ps of Icp on C2 at the end of every pair
    plant = coldstart.FittedPlant(linear_table(), 15.77e9 / 32, LOOP["up"], LOOP["down"], 10e3, 73e-12, 4.2e-12,
                                  140e-12, 0.6, detector_table([-1e-9, 1e-9], [-0.98e-9, 1.02e-9]), c1_start=0.6)
    plant.pump_en, plant.preset = 1, 0
    before = plant.filter.q
    plant._close_pair(100e-12)
    assert plant.filter.q - before == pytest.approx(35e-6 * 20e-12, rel=1e-6)
    plant._close_pair(-100e-12)
    assert plant.filter.q - before == pytest.approx(2 * 35e-6 * 20e-12, rel=1e-6)
    plant.pump_en = 0
    plant._close_pair(100e-12)
    assert plant.filter.q - before == pytest.approx(2 * 35e-6 * 20e-12, rel=1e-6)


# SURFACE
def lc_points(codes, volts, vmid=0.6):
    """1/f^2 exactly linear in the bits and cubic in vctrl."""
    def frequency(code, v):
        x = v - vmid
        inverse = 0.40 + sum(0.004 * 2 ** bit * ((code >> bit) & 1) for bit in range(5)) - 0.02 * x + 0.01 * x ** 3
        return 1.0 / (inverse * 1e-20) ** 0.5
    return {(code, v): frequency(code, v) for code in codes for v in volts}, frequency


def test_surface_recovers_an_lc_bank():
    points, frequency = lc_points((0, 1, 2, 4, 8, 16), (0.6,))
    points |= lc_points((12, 20), (0.35, 0.5, 0.7, 0.85))[0]
    surface = Surface(points, 0.6)
    for code, v in ((13, 0.55), (31, 0.8), (5, 0.4)):
        assert surface(code, v) == pytest.approx(frequency(code, v), rel=1e-9)


def test_surface_needs_every_bit():
    points, _ = lc_points((0, 1, 2, 4, 8), (0.35, 0.5, 0.7, 0.85))
    with pytest.raises(ValueError):
        Surface(points, 0.6)
    with pytest.raises(ValueError):
        Surface(dict(list(points.items())[:5]), 0.6)


def test_correction_passes_through_measured_points():
    points, frequency = lc_points((0, 1, 2, 4, 8, 16), (0.6,))
    points |= lc_points((12, 20), (0.35, 0.5, 0.7, 0.85))[0]
    surface = Surface(points, 0.6)
    surface.correct(13, {0.5: frequency(13, 0.5) + 30e6, 0.7: frequency(13, 0.7) - 10e6})
    assert surface(13, 0.5) == pytest.approx(frequency(13, 0.5) + 30e6, abs=1e3)
    assert surface(13, 0.7) == pytest.approx(frequency(13, 0.7) - 10e6, abs=1e3)
    assert surface(14, 0.5) == pytest.approx(frequency(14, 0.5), rel=1e-9)


# SUMMARY
def ended(lock_v, moves=0, lock_time=20e-6, cal_fail=False):
    return Start(16e9, 10, None if cal_fail else lock_time, None if cal_fail else lock_v, moves, cal_fail, [])


def test_summary_takes_the_worst_in_either_order():
    starts = [ended(0.52, 0, 21e-6), ended(0.68, 1, 29e-6)]
    for order in (starts, starts[::-1]):
        found = summarize(order)
        assert (found["lock_v_low"], found["lock_v_high"], found["moves"]) == (0.52, 0.68, 1)
        assert found["lock_time_us"] == pytest.approx(29.0)


def test_summary_fails_both_rows_on_cal_fail():
    found = summarize([ended(0.6), ended(None, cal_fail=True)])
    assert found["lock_v_low"] < 0.5 and found["lock_v_high"] > 0.7 and found["fails"] == 1


@pytest.mark.parametrize("starts", [[], [ended(None, cal_fail=True)]])
def test_summary_without_a_lock_fails(starts):
    with pytest.raises(ValueError):
        summarize(starts)


def test_start_that_runs_out_of_cycles_fails():
    with pytest.raises(RuntimeError):
        start(15.77e9, limit=500)
