import threading

import numpy as np
import pytest

from lacos import jitter, noise
from lacos.measure import MeasureError
from lacos.spice import SimulationError


def test_cell_ports_and_gate_nodes_are_read_from_the_netlist():
    ports, gates = jitter.subcircuit("tspcdiv")
    assert ports == ["clk", "out", "outb", "vdd", "vss"]
    assert gates == ["a", "b", "clk", "outb", "q"]
    assert jitter.signal_nodes("xtspc1") == ["clk", "out", "outb", "a", "b", "q"]
    assert jitter.node_name("xtspc2", "out") == "fb"
    assert jitter.node_name("xtspc2", "q") == "xtspc2.q"


def edge_run(order=1):
    """Every stage output a tanh step 40 ps after the one before it, 10 ps wide, on a 1 ps grid."""
    time = np.arange(0, 6e-9, 1e-12)
    data = {"time": time}
    for path, start in ((jitter.REFERENCE_PATH, 4.0e-9), (jitter.FEEDBACK_PATH, 4.2e-9)):
        for index, (_, instance, outputs) in enumerate(path):
            when = start + order * index * 40e-12
            wave = 0.6 * np.tanh((time - when) / 10e-12)
            if len(outputs) == 2:
                data[f"v({jitter.node_name(instance, outputs[0])})"] = 1.2 + wave / 2
                data[f"v({jitter.node_name(instance, outputs[1])})"] = 1.2 - wave / 2
            else:
                data[f"v({jitter.node_name(instance, outputs[0])})"] = 0.6 + wave
    return data


def test_each_stage_takes_the_crossing_before_the_next():
    stages = jitter.edge_instants(edge_run(), 1.2)
    assert len(stages) == len(jitter.REFERENCE_PATH) + len(jitter.FEEDBACK_PATH)
    reference = [stage["instant"] for stage in stages[:len(jitter.REFERENCE_PATH)]]
    assert reference == pytest.approx(4.0e-9 + 40e-12 * np.arange(len(jitter.REFERENCE_PATH)), abs=0.1e-12)
    assert stages[-1]["instant"] == pytest.approx(4.2e-9 + 40e-12 * (len(jitter.FEEDBACK_PATH) - 1), abs=0.1e-12)
    # 1.2 V swing at 0.06 V/ps: 10 ps to the crossing
    assert stages[0]["transition"] == pytest.approx(10e-12, rel=0.01)


def test_a_stage_that_switches_after_the_next_one_fails():
    with pytest.raises(MeasureError):
        jitter.edge_instants(edge_run(order=-1), 1.2)


def test_an_edge_run_without_a_trace_fails():
    data = edge_run()
    del data["v(xpfd.up_q)"]
    with pytest.raises(MeasureError):
        jitter.edge_instants(data, 1.2)


@pytest.fixture
def chains(monkeypatch):
    """Fake runs of the estimate. The first run of each chain waits for the other three, so chains run one
    after the other break the barrier."""
    barrier = threading.Barrier(4, timeout=5)
    calls = []

    def first(name, result):
        def run(*args):
            calls.append(name)
            barrier.wait()
            return result
        return run

    monkeypatch.setattr(jitter, "run_isf", first("isf", {"bias": "bias points"}))
    monkeypatch.setattr(jitter, "tuning_sensitivities", first("sense", ("gains", 16e9)))
    monkeypatch.setattr(jitter, "run_inband_noise", first("inband", ("pump", "filter")))
    monkeypatch.setattr(jitter, "run_edges", first("edges", ("edges", "stages")))
    monkeypatch.setattr(jitter, "run_oscillator_noise", lambda corner, code, vctrl, carrier, bias: ("near", bias))
    monkeypatch.setattr(jitter, "run_oscillator_slow_noise", lambda corner, code, vctrl, gains: ("slow", gains))
    return barrier


def test_estimate_runs_its_four_chains_side_by_side(chains):
    isf, near, gains, slow, inband, edges = jitter.simulations(None, 3, 0.64, 16e9, 500e6)
    assert not chains.broken
    assert (isf, near, gains, slow) == ({"bias": "bias points"}, ("near", "bias points"), "gains", ("slow", "gains"))
    assert (inband, edges) == (("pump", "filter"), ("edges", "stages"))


def test_estimate_fails_with_any_chain(chains, monkeypatch):
    def broken(*args):
        chains.wait()
        raise SimulationError("sense: ngspice failed")

    monkeypatch.setattr(jitter, "tuning_sensitivities", broken)
    with pytest.raises(SimulationError):
        jitter.simulations(None, 3, 0.64, 16e9, 500e6)


def test_extracted_filter_elements_fall_in_the_filter_group():
    # Magic's extraction puts a resistor for a floating net directly under xfilter.
    entries = {"onoise_spectrum": np.sqrt(1e-16 + 4e-18 + 9e-30), "onoise_n.xfilter.x8.nr1": 1e-8,
               "onoise_r.xfilter.rfloat0": 3e-15, "onoise_r.rleak": 2e-9}
    power = noise.grouped_power(noise.device_densities(entries), jitter.FILTER_GROUPS)
    assert power["filter"] == pytest.approx(1e-16 + 9e-30)
    assert power["leak"] == pytest.approx(4e-18)
