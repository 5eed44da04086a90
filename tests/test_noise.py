import math

import numpy as np
import pytest

from lacos import noise
from lacos.measure import MeasureError

CARRIER = 16e9


# INTEGRATION
def test_white_phase_floor_integrates_to_its_known_jitter():
    frequency = np.logspace(3, 9, 25)
    floor = 1e-14
    expected = math.sqrt(floor * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(frequency, np.full(frequency.size, floor), CARRIER) == pytest.approx(expected, rel=1e-9)


def test_power_law_is_integrated_exactly_between_coarse_points():
    frequency = np.array([1e3, 1e6, 1e9])
    psd = 1e-3 / frequency ** 2
    assert noise.integrate(frequency, psd) == pytest.approx(1e-3 * (1 / 10e3 - 1 / 100e6), rel=1e-9)
    flicker = 1e-6 / frequency
    assert noise.integrate(frequency, flicker) == pytest.approx(1e-6 * math.log(1e4), rel=1e-9)


def test_a_psd_short_of_the_band_or_negative_fails():
    with pytest.raises(MeasureError):
        noise.integrate(np.array([1e5, 1e9]), np.array([1.0, 1.0]))
    with pytest.raises(MeasureError):
        noise.integrate(np.array([1e3, 1e9]), np.array([1.0, -1.0]))
    with pytest.raises(MeasureError):
        noise.integrate(np.array([1e3, 1e9]), np.array([1.0]))


# IMPULSE SENSITIVITY
def synthetic_kicks(charge, period=62.5e-12, count=12, spacing=5):
    """Crossings every half period, kicked at phases 0.1, 0.35 ... by a sinusoidal sensitivity."""
    kicks = 1e-9 + np.arange(count) * spacing * period + (0.1 + 0.25 * np.arange(count)) % 1.0 * period
    unkicked = np.arange(0, 1e-9 + (count * spacing + 2) * period, period / 2)
    phases = ((kicks - 1e-9) / period) % 1.0
    sensitivity = 2e3 * np.sin(2 * np.pi * phases)  # s/C
    steps = sensitivity * charge
    kicked = unkicked + np.array([steps[kicks < time].sum() for time in unkicked])
    return kicks, kicked, unkicked, phases, sensitivity, period, spacing


def test_kick_shifts_give_the_sensitivity_for_the_charge():
    charge = 2e-15
    kicks, kicked, unkicked, phases, sensitivity, period, spacing = synthetic_kicks(charge)
    shifts = noise.kick_shifts(kicks, kicked, unkicked, period, (spacing - 1) * period)
    assert shifts / charge == pytest.approx(sensitivity, abs=1e-6)
    assert noise.kick_phases(kicks, unkicked[::2], period) == pytest.approx(phases, abs=1e-9)


def test_twice_the_charge_doubles_the_shift():
    one = synthetic_kicks(1e-15)
    two = synthetic_kicks(2e-15)
    first = noise.kick_shifts(one[0], one[1], one[2], one[5], 4 * one[5])
    second = noise.kick_shifts(two[0], two[1], two[2], two[5], 4 * two[5])
    assert second == pytest.approx(2 * first, rel=1e-9)


def test_kicks_closer_than_the_window_fail():
    kicks, kicked, unkicked, _, _, period, _ = synthetic_kicks(1e-15)
    with pytest.raises(MeasureError):
        noise.kick_shifts(kicks, kicked, unkicked, period, period)


def test_fourier_fit_recovers_a_known_sensitivity():
    phases = (np.arange(20) * 0.618) % 1.0
    values = 1.0 + 3.0 * np.cos(2 * np.pi * phases) - 2.0 * np.sin(4 * np.pi * phases)
    coefficients = noise.fourier_fit(phases, values, 3)
    assert coefficients[:5] == pytest.approx([1.0, 3.0, 0.0, 0.0, -2.0], abs=1e-9)
    assert noise.fourier_value(coefficients, [0.25]) == pytest.approx([1.0 + 0.0 - 2.0 * np.sin(np.pi)], abs=1e-9)
    with pytest.raises(MeasureError):
        noise.fourier_fit(phases[:6], values[:6], 3)


def test_white_noise_through_a_sine_sensitivity_keeps_half_its_power():
    points = np.arange(8) / 8
    sensitivity = 1e3 * np.sin(2 * np.pi * points)
    psd = noise.white_timing_psd(sensitivity, np.full(8, 4e-24), 1e6)
    assert psd == pytest.approx(1e6 * 4e-24 / 2 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.white_timing_psd(sensitivity, np.full(7, 4e-24), 1e6)


# IN-BAND SOURCES
def test_pump_noise_refers_to_timing_by_the_pump_current():
    psd = noise.pump_timing_psd(1e-22, 0.1, 30e-6, 500e6)
    assert psd == pytest.approx(1e-22 * 0.1 / (30e-6 * 500e6) ** 2, rel=1e-12)
    with pytest.raises(MeasureError):
        noise.pump_timing_psd(1e-22, 0.0, 30e-6, 500e6)


def test_edge_jitter_from_white_and_slow_current_noise():
    # 1 mA switching a node in 20 ps, with 1e-22 A^2/Hz white noise: sigma^2 = S t / (2 I^2) a cycle
    white = noise.edge_timing_psd(1e-22, 1e-22, 1e-3, 20e-12, 500e6)
    sigma = math.sqrt(1e-22 * 20e-12 / 2) / 1e-3
    assert white == pytest.approx(2 * sigma ** 2 / 500e6, rel=1e-12)
    slow = noise.edge_timing_psd(3e-22, 1e-22, 1e-3, 20e-12, 500e6)
    assert slow - white == pytest.approx(2e-22 * (20e-12 / 1e-3) ** 2, rel=1e-12)
    with pytest.raises(MeasureError):
        noise.edge_timing_psd(1e-22, 1e-22, 0.0, 20e-12, 500e6)


def test_loop_shaping_passes_each_source_where_it_should():
    gain = np.array([1e4, 1e-4])
    assert noise.shaped([1.0, 1.0], gain, "oscillator") == pytest.approx([1e-8, 1.0], rel=1e-3)
    assert noise.shaped([1.0, 1.0], gain, "reference") == pytest.approx([1.0, 1e-8], rel=1e-3)


def test_largest_psd_in_either_order():
    low, high = np.array([1.0, 5.0]), np.array([2.0, 3.0])
    assert noise.largest([low, high]) == pytest.approx([2.0, 5.0])
    assert noise.largest([high, low]) == pytest.approx([2.0, 5.0])


# NGSPICE SUMMARIES
SUMMARY = """noise at one frequency
@@begin near0
onoise_n.xvco.xmtail.nsg13_lv_nmos = 3.000000e-12
onoise_n.xvco.xmtail.nsg13_lv_nmos_idid = 2.900000e-12
onoise_q.xvco.xq1.qnpn13g2 = 4.000000e-12
onoise_r.xvco.xq1.rsub = 0.000000e+00
onoise_n.xvco.xrb1.nr1_body 1/f noise = 1.0e-15
onoise_spectrum = 5.000000e-12
@@end
"""


def test_summary_gives_each_device_and_its_group():
    densities = noise.device_densities(noise.blocks(SUMMARY)["near0"])
    assert densities == pytest.approx({"xvco.xmtail": 3e-12, "xvco.xq1": 4e-12})
    power = noise.grouped_power(densities, [("tail", r"xvco\.xmtail"), ("pair", r"xvco\.xq")])
    assert power == pytest.approx({"tail": 9e-24, "pair": 16e-24})
    with pytest.raises(MeasureError):
        noise.grouped_power(densities, [("tail", r"xvco\.xmtail")])


def test_garbled_or_missing_summaries_fail():
    with pytest.raises(MeasureError):
        noise.blocks("no markers here\nonoise_spectrum = 1e-12\n")
    with pytest.raises(MeasureError):
        noise.device_densities(noise.blocks(SUMMARY.replace("5.000000e-12", "9.000000e-12"))["near0"])
    with pytest.raises(MeasureError):
        noise.device_densities(noise.blocks(SUMMARY.replace("onoise_spectrum", "inoise_spectrum"))["near0"])


def test_spectra_file_round_trip_and_missing_file(tmp_path):
    frequency = np.array([1e4, 1e6, 1e8])
    path = tmp_path / "phase_noise.csv"
    noise.write_spectra(path, frequency, {"vco_tail": frequency * 0 + 1e-12, "pump": 1e-14 / frequency})
    read = noise.read_spectra(path)
    assert read["frequency_hz"] == pytest.approx(frequency)
    assert read["pump"] == pytest.approx(1e-14 / frequency)
    assert read["total"] == pytest.approx(1e-12 + 1e-14 / frequency)
    with pytest.raises(MeasureError):
        noise.read_spectra(tmp_path / "absent.csv")
    (tmp_path / "short.csv").write_text("frequency_hz,pump\n1e4\n")
    with pytest.raises(MeasureError):
        noise.read_spectra(tmp_path / "short.csv")
