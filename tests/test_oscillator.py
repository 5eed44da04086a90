from pathlib import Path

import numpy as np
import pytest

from lacos import measure, oscillator
from lacos.spice import Corner



NODES = oscillator.SLOW_NODES + tuple(node for pair in oscillator.BANK_NODES.values() for node in pair)


class FakeCorner:
    vdd = 1.2


def calibration_data(settled, start, thermal_start, thermal_final, stop=5e-9, frequency=16e9):
    """A tank at frequency. Every slow node jumps from start to start + 0.01 V as the swing builds, then moves
    to settled between 2 and 3 ns, and every thermal node relaxes from thermal_start to thermal_final along the
    thermal time constant."""
    time = np.arange(0, stop, 1e-12)
    swing = 0.4 * np.sin(2 * np.pi * frequency * time)
    data = {"time": time, "v(outp)": 1.5 + swing, "v(outn)": 1.5 - swing}
    path = np.interp(time, [0, 0.1e-9, 2e-9, 3e-9], [start, start + 0.01, start + 0.01, settled])
    for node in NODES:
        data[f"v({node})"] = path + 0.05 * swing
    decay = np.exp(-time / oscillator.THERMAL_TAU)
    for node in oscillator.THERMAL_NODES:
        data[f"v({node})"] = thermal_final + (thermal_start - thermal_final) * decay
    return data


def test_cycle_mean_of_a_sine_is_its_offset():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = 0.7 + 0.3 * np.sin(2 * np.pi * 16e9 * time + 0.4)
    edges = measure.crossings(time, value, 0.7)
    mean, middle = oscillator.cycle_mean(time, value, edges, 0.5e-9, 8)
    assert mean == pytest.approx(0.7, abs=1e-4)
    assert 0.5e-9 < middle < 1.1e-9


def test_cycle_mean_needs_enough_cycles():
    time = np.arange(0, 1e-9, 0.5e-12)
    value = np.sin(2 * np.pi * 16e9 * time)
    edges = measure.crossings(time, value, 0.0)
    with pytest.raises(measure.MeasureError):
        oscillator.cycle_mean(time, value, edges, 0.8e-9, 8)


def test_running_values_carry_each_node_to_its_running_value():
    data = calibration_data(settled=0.72, start=0.70, thermal_start=10.0, thermal_final=8.0)
    found = oscillator.running_values(data)
    # The swing pulls the node 10 mV up at once, so it must start 10 mV below its running value.
    assert found["xvco.gatelowp"] == pytest.approx(0.71, abs=2e-4)
    assert found["xvco.m3n"] == pytest.approx(0.71, abs=2e-4)
    assert found["xvco.xq1.t"] == pytest.approx(8.0, abs=0.05)


def test_running_values_refuse_a_tank_that_does_not_oscillate():
    data = calibration_data(settled=0.72, start=0.70, thermal_start=10.0, thermal_final=8.0)
    data["v(outn)"] = data["v(outp)"]
    with pytest.raises(measure.MeasureError):
        oscillator.running_values(data)


def test_start_takes_bank_plates_by_bit_and_interpolates_the_rest():
    empty = {node: 0.0 for node in NODES}
    full = {node: 1.0 for node in NODES}
    for bit, pair in oscillator.BANK_NODES.items():
        for node in pair:
            empty[node], full[node] = -1.0, 2.0
    start = oscillator.Start(empty, full)
    values = start(0b10010)
    assert values["ib_vco"] == pytest.approx(18 / 31)
    assert values["xvco.m4p"] == 2.0 and values["xvco.m1n"] == 2.0
    assert values["xvco.m3p"] == -1.0 and values["xvco.m0n"] == -1.0
    assert start(0) == empty and start(31) == full


def test_points_from_a_start_are_kicked_and_set_one_by_one():
    start = oscillator.Start({node: 0.40 for node in NODES}, {node: 0.44 for node in NODES})
    body = oscillator.oscillator_body(FakeCorner(), "run", [(0, 0.35), (31, 0.85)], start, oscillator.STOP)
    assert oscillator.KICK in body and "{vdda+0.1}" not in body
    assert ".ic v(ib_vco)={start0}" in body
    assert body.count("reset") == 2
    assert "alterparam start0 = 0.4\n" in body and "alterparam start0 = 0.44\n" in body
    assert "tran 1.250e-12 2.000e-09 0 1.250e-12" in body


def test_points_for_the_fits_start_from_the_operating_point():
    body = oscillator.oscillator_body(FakeCorner(), "fit", [(5, 0.6)])
    assert ".ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}" in body and oscillator.KICK not in body
    assert "alterparam" not in body
    assert "tran 1.250e-12 2.500e-09 0 1.250e-12" in body




def corner():
    return Corner("tt", "tt", 1.2, 1.5, 27.0, "", Path("."), Path("header.spice"), Path("cells.spice"))


def test_biased_body_feeds_the_oscillator_and_loads_from_the_bias_block():
    lines = oscillator.biased_body(corner(), "cold", [(14, 0.6)], -40).split("\n")
    sources = [line for line in lines if line[:1] == "i"]
    assert sources == []
    assert sum(line.startswith("xbias ") for line in lines) == 1
    diodes = {line.split()[0] for line in lines if line.startswith("xqib_")}
    assert diodes == {"xqib_div3"}
    assert ".temp -40" in lines
    assert lines.index(".temp -40") < lines.index(".control")
    assert lines.index("op") < min(index for index, line in enumerate(lines) if line.startswith("tran "))


def test_biased_body_refuses_a_deck_fed_elsewhere(monkeypatch):
    monkeypatch.setattr(oscillator, "oscillator_body", lambda *args: "ibvco vdda ib_other 100u\n.control\n.endc")
    with pytest.raises(ValueError):
        oscillator.biased_body(corner(), "cold", [(14, 0.6)], -40)
