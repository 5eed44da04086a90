from pathlib import Path

import numpy as np
import pytest

from lacos import measure, static
from lacos.spice import Corner, SimulationError


def corner(folder):
    return Corner("tt", "tt", 1.2, 1.5, 27.0, "", Path(folder), Path("header"), Path("netlist"))


# ZERO OF NET CHARGE
def test_zero_of_a_known_line():
    # 60 uA a second of skew, zero at +2 ps
    skews = [-10e-12, 10e-12]
    charges = [60e-6 * (skew - 2e-12) for skew in skews]
    found, outside = measure.charge_zero(skews, charges)
    assert found == pytest.approx(2e-12, abs=1e-16)
    assert not outside


def test_zero_does_not_depend_on_the_order_of_the_points():
    skews = [-10e-12, 10e-12, 0.0]
    charges = [40e-6 * (skew + 3e-12) for skew in skews]
    forward = measure.charge_zero(skews, charges)
    backward = measure.charge_zero(skews[::-1], charges[::-1])
    assert forward[0] == pytest.approx(-3e-12, abs=1e-16)
    assert backward == pytest.approx(forward)


def test_zero_outside_the_bracket_is_extrapolated_and_said_so():
    skews = [-10e-12, 10e-12]
    found, outside = measure.charge_zero(skews, [60e-6 * (skew - 14e-12) for skew in skews])
    assert found == pytest.approx(14e-12, abs=1e-16)
    assert outside
    found, outside = measure.charge_zero(skews, [60e-6 * (skew + 14e-12) for skew in skews])
    assert found == pytest.approx(-14e-12, abs=1e-16)
    assert outside


def test_zero_far_outside_the_bracket_fails():
    skews = [-10e-12, 10e-12]
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.charge_zero(skews, [60e-6 * (skew - 35e-12) for skew in skews])


def test_zero_refuses_charge_that_falls_with_skew():
    with pytest.raises(measure.MeasureError, match="swapped"):
        measure.charge_zero([-10e-12, 10e-12], [0.6e-15, -0.6e-15])


@pytest.mark.parametrize("skews, charges", [
    ([], []),
    ([1e-12], [1e-15]),
    ([1e-12, 2e-12], [1e-15]),
    ([1e-12, 1e-12], [1e-15, 2e-15]),
    ([-1e-11, float("nan")], [-1e-15, 1e-15]),
    ([-1e-11, 1e-11], [-1e-15, float("inf")]),
])
def test_zero_refuses_garbled_points(skews, charges):
    with pytest.raises(measure.MeasureError):
        measure.charge_zero(skews, charges)


def test_worst_signed_keeps_the_sign_in_either_order():
    values = [0.8e-12, -6.4e-12, 3.0e-12]
    assert measure.worst_signed(values) == -6.4e-12
    assert measure.worst_signed(values[::-1]) == -6.4e-12
    assert measure.worst_signed([6.4e-12, -3.0e-12]) == 6.4e-12
    assert measure.worst_signed([-3.0e-12, 6.4e-12]) == 6.4e-12


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_signed_refuses_no_figures(values):
    with pytest.raises(measure.MeasureError):
        measure.worst_signed(values)


# NET CHARGE FROM A TRANSIENT
def write_run(folder, name, skew, up, down, width=140e-12, step=1e-12):
    """Receiver outputs 1.2 V square waves with the feedback skew later than the reference, and a pump that
    sources up from the reference edge and sinks down from the feedback edge, both ending width after the later
    edge."""
    stop = static.SOURCE_DELAY + (static.SETTLE_CYCLES + static.COUNTED_CYCLES) * static.PERIOD + 0.4e-9
    time = np.arange(0.0, stop, step)
    edge_ref = static.SOURCE_DELAY + 60e-12
    phase_ref = ((time - edge_ref) / static.PERIOD) % 1.0
    phase_fb = ((time - edge_ref - skew) / static.PERIOD) % 1.0
    ref = np.where(phase_ref < 0.5, 1.2, 0.0)
    fb = np.where(phase_fb < 0.5, 1.2, 0.0)
    since_ref = phase_ref * static.PERIOD
    since_fb = phase_fb * static.PERIOD
    current = (np.where(since_ref < max(skew, 0.0) + width, up, 0.0)
               - np.where(since_fb < max(-skew, 0.0) + width, down, 0.0))
    path = Path(folder) / f"{name}.dat"
    with path.open("w") as out:
        out.write("time v(ref) v(fb) i(vctrl)\n")
        for row in zip(time, ref, fb, current):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_net_charge_reads_a_late_feedback_as_positive_skew_and_up_charge(tmp_path):
    write_run(tmp_path, "run", 10e-12, 50e-6, 50e-6)
    skew, charge = static.net_charge(corner(tmp_path), "run")
    assert skew == pytest.approx(10e-12, abs=0.5e-12)
    assert charge == pytest.approx(50e-6 * 10e-12, rel=0.05)


def test_net_charge_reads_an_early_feedback_as_negative(tmp_path):
    write_run(tmp_path, "run", -10e-12, 50e-6, 50e-6)
    skew, charge = static.net_charge(corner(tmp_path), "run")
    assert skew == pytest.approx(-10e-12, abs=0.5e-12)
    assert charge == pytest.approx(-50e-6 * 10e-12, rel=0.05)


def test_net_charge_refuses_a_missing_or_short_run(tmp_path):
    with pytest.raises(SimulationError):
        static.net_charge(corner(tmp_path), "absent")
    (tmp_path / "short.dat").write_text("time v(ref) v(fb) i(vctrl)\n0 0 0 0\n1e-9 1.2 1.2 0\n")
    with pytest.raises(measure.MeasureError):
        static.net_charge(corner(tmp_path), "short")


def test_bracket_deck_holds_each_voltage_by_parameter():
    body = static.bracket_body(corner("."), (0.35, 0.6), 1.7e-9, (-10e-12, 10e-12), bias=[])
    assert "vctrl vctrl 0 {hold}" in body
    assert body.count("alterparam hold") == 2
    assert body.count("\ntran ") == 4
    assert "alter vctrl" not in body


def test_net_charge_of_a_stronger_up_source_at_zero_skew(tmp_path):
    write_run(tmp_path, "run", 0.0, 60e-6, 50e-6)
    _, charge = static.net_charge(corner(tmp_path), "run")
    assert charge == pytest.approx(10e-6 * 140e-12, rel=0.05)


def test_net_charge_refuses_a_feedback_edge_far_from_the_reference(tmp_path):
    write_run(tmp_path, "run", 0.8e-9, 50e-6, 50e-6)
    with pytest.raises(measure.MeasureError):
        static.net_charge(corner(tmp_path), "run")


# FEEDBACK CLOCK DELAY
def test_feedback_path_is_driven_by_the_last_divider_stage():
    body = static.bracket_body(corner("."), (0.6,), 1.7e-9, bias=[])
    assert "xfbdiv clock fb fbb vdd 0 tspcdiv" in body
    assert ".ic v(xfbdiv.q)=0" in body
    assert "clock_delay=1.700000e-09" in body
    assert body.count(" refrx") == 1


def test_clock_delay_takes_out_a_late_feedback_path(tmp_path):
    write_run(tmp_path, "calibration", 23e-12, 50e-6, 50e-6)
    assert static.clock_delay(corner(tmp_path), 1.7e-9) == pytest.approx(1.7e-9 - 23e-12, abs=0.5e-12)


def test_clock_delay_takes_out_an_early_feedback_path(tmp_path):
    write_run(tmp_path, "calibration", -31e-12, 50e-6, 50e-6)
    assert static.clock_delay(corner(tmp_path), 1.7e-9) == pytest.approx(1.7e-9 + 31e-12, abs=0.5e-12)


def test_clock_delay_refuses_a_missing_run_or_a_source_before_zero(tmp_path):
    with pytest.raises(SimulationError):
        static.clock_delay(corner(tmp_path))
    write_run(tmp_path, "calibration", 40e-12, 50e-6, 50e-6)
    with pytest.raises(measure.MeasureError):
        static.clock_delay(corner(tmp_path), 30e-12)


# SECOND BRACKET
def test_second_bracket_only_around_a_zero_outside_the_first(tmp_path):
    for index, skew in enumerate(static.SKEWS):
        write_run(tmp_path, static.run_name(0.6, index), skew, 50e-6, 50e-6)
        write_run(tmp_path, static.run_name(0.85, index), skew, 60e-6, 50e-6)
    centres = static.second_centres({vctrl: static.bracket_points(corner(tmp_path), vctrl) for vctrl in (0.6, 0.85)})
    assert list(centres) == [0.85]
    # 60 uA up against 50 uA down for 140 ps, at 55 uA of slope: the zero lies near -26 ps
    assert centres[0.85] == pytest.approx(-26.4e-12, abs=1e-12)


def test_second_bracket_refuses_charge_that_falls_with_skew(tmp_path):
    for index, skew in enumerate(static.SKEWS):
        write_run(tmp_path, static.run_name(0.6, index), skew, -50e-6, -50e-6)
    with pytest.raises(measure.MeasureError, match="swapped"):
        static.second_centres({0.6: static.bracket_points(corner(tmp_path), 0.6)})


def test_second_bracket_deck_moves_each_voltage_by_its_centre():
    body = static.bracket_body(corner("."), (0.85,), 1.7e-9, bias=[], centres={0.85: -26e-12}, prefix="rebracket")
    assert "alterparam skew = -3.6000e-11" in body and "alterparam skew = -1.6000e-11" in body
    assert "wrdata rebracket_v850_0.dat" in body


def test_imposed_skew_of_a_second_bracket_removes_its_centre():
    points = [(-36e-12 + 0.4e-12, -1e-15), (-16e-12 + 0.4e-12, 1e-15)]
    assert static.imposed_skew(-25e-12, points, -26e-12) == pytest.approx(-25.4e-12)
