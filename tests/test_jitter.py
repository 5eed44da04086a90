import numpy as np
import pytest

from lacos import jitter
from lacos.measure import MeasureError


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
