import numpy as np
import pytest

from lacos import stimuli


def pwl_points(line):
    inside = line.split("pwl(")[1].split(")")[0].split()
    return np.array(inside[0::2], dtype=float), np.array(inside[1::2], dtype=float)


def test_trapezoid_starts_at_its_mean_and_spans_one_period():
    line = stimuli.trapezoid("vref", "refsrc", 1e-9)
    times, volts = pwl_points(line)
    assert volts[0] == 0 and volts[-1] == 0
    assert times[-1] == pytest.approx(stimuli.PERIOD, rel=1e-6)
    assert np.ptp(volts) == pytest.approx(0.8)
    assert volts[1] > 0, "the first edge must rise"
    assert "r=0" in line and "td=1.000000e-09" in line


def test_trapezoid_takes_a_parameter_delay():
    assert stimuli.trapezoid("vfb", "fbsrc", "{source_delay + skew}").endswith("td={source_delay + skew}")


def test_reference_source_has_a_50_ohm_source():
    lines = stimuli.reference_source(0.5e-9).splitlines()
    assert lines[1] == "rref refsrc ref_in 50"


def test_step_moves_once_at_its_time():
    line = stimuli.step("ven", "en", 0, "{vdd}", 2e-9)
    assert line.startswith("ven en 0 pwl(0 0 2.0000e-09 0 2.0500e-09 {vdd})")
    assert stimuli.step("ven", "en", 0, "{vdd}", 0.0) == "ven en 0 {vdd}"


def test_sequencer_releases_preset_and_reset_and_enables_the_pump():
    lines = stimuli.sequencer(1e-9, 2e-9, 3e-9).splitlines()
    preset, enable, reset = lines
    assert preset.startswith("vpreset preset 0 pwl(0 {vdd} 1.0000e-09 {vdd}") and preset.endswith(" 0)")
    assert enable.startswith("ven en 0 pwl(0 0 2.0000e-09 0") and enable.endswith("{vdd})")
    assert reset.startswith("vrst rst 0 pwl(0 {vdd} 3.0000e-09")


def test_band_sources_put_the_msb_on_b4():
    lines = stimuli.band_sources(0b10010, 1.2).splitlines()
    assert lines == ["vb4 b4 0 1.2", "vb3 b3 0 0.0", "vb2 b2 0 0.0", "vb1 b1 0 1.2", "vb0 b0 0 0.0"]


def test_band_sources_refuse_a_code_outside_the_bank():
    with pytest.raises(ValueError):
        stimuli.band_sources(32, 1.2)
