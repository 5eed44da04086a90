import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lacos import measure
from lacos.spice import SimulationError
from lacos.stimuli import PERIOD

BENCH = Path(__file__).resolve().parents[1] / "benches" / "fullrun.py"
SPEC = importlib.util.spec_from_file_location("fullrun_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

STEP = 0.5e-12
FIRST = 6e-9  # first counted reference edge


def square(time, rising, edge=20e-12):
    """1.2 V from each rising edge to half a period after it, with linear edges that cross 0.6 V there."""
    index = np.searchsorted(rising, time + edge / 2, side="right") - 1
    since = time - rising[np.maximum(index, 0)]
    level = np.clip(0.5 + since / edge, 0, 1) - np.clip(0.5 + (since - PERIOD / 2) / edge, 0, 1)
    return np.where(index >= 0, 1.2 * level, 0.0)


def waves(errors, cycles, stop):
    time = np.arange(0, stop, STEP)
    reference = FIRST + PERIOD * np.arange(-2, cycles)
    feedback = reference + np.concatenate([[errors[0]] * 2, errors])
    # 32 oscillator cycles between feedback edges, so the count check reads 32 everywhere
    phase = np.interp(time, feedback, np.arange(feedback.size), left=np.nan, right=np.nan)
    slope = 1 / PERIOD
    phase = np.where(time < feedback[0], (time - feedback[0]) * slope, phase)
    phase = np.where(time > feedback[-1], feedback.size - 1 + (time - feedback[-1]) * slope, phase)
    oscillator = 0.3 * np.sin(2 * np.pi * 32 * phase + 0.1)
    vctrl = 0.6 - 1e5 * np.maximum(time - FIRST, 0)
    return time, square(time, reference), square(time, feedback), vctrl, oscillator


def write_raw(path, columns, names, complete=True):
    rows = np.column_stack(columns)
    header = ["Title: synthetic full run", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0] if complete else 0}", "Variables:",
              *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)), "Binary:", ""]
    path.write_bytes("\n".join(header).encode() + rows.astype("<f8").tobytes())


def make_folder(tmp_path, full_errors, settle_errors, complete=True):
    cycles = len(full_errors)
    stop = FIRST + (cycles - 0.5) * PERIOD
    (tmp_path / "transistor").mkdir()
    (tmp_path / "settle").mkdir()
    time, reference, feedback, vctrl, oscillator = waves(np.array(full_errors), cycles, stop)
    write_raw(tmp_path / "transistor" / "full.raw",
              [time, reference, feedback, vctrl, 0.9 + oscillator, 0.9 - oscillator],
              ["time", "v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.vcop)", "v(xpll.vcon)"], complete)
    time, reference, feedback, vctrl, _ = waves(np.array(settle_errors), cycles, stop)
    text = "time v(ref) v(fb) v(vctrl)\n" + "\n".join(
        f"{a:.6e} {b:.3f} {c:.3f} {d:.6f}" for a, b, c, d in zip(time, reference, feedback, vctrl))
    (tmp_path / "settle" / "settle.dat").write_text(text + "\n")
    fit = {f"(13, {volts})": 15.74e9 + 5e8 * (volts - 0.6) for volts in (0.35, 0.5, 0.6, 0.7, 0.85)}
    return {"code": 13, "vlock": 0.53, "vmid": 0.60, "release": FIRST - 0.7e-9, "first_ref": FIRST, "fit_hz": fit}


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def decaying(start, rate, cycles):
    return start * rate ** np.arange(cycles)


@pytest.mark.parametrize("sign", [1, -1])
def test_report_reads_start_end_and_worst_difference(tmp_path, capsys, sign):
    full = decaying(400e-12, 0.9, 20)
    settle = full - 5e-12
    settle[7] = full[7] + sign * 30e-12
    setup = make_folder(tmp_path, full, settle)
    bench.report(tmp_path, 1.2, setup)
    found = figures(capsys.readouterr().out)
    assert found["full_start_error_ps"] == pytest.approx(400, abs=1)
    assert found["full_end_error_ps"] == pytest.approx(full[-1] * 1e12, abs=1)
    assert found["full_last8_error_ps"] == pytest.approx(full[11] * 1e12, abs=1)
    assert found["full_settled"] == 0
    assert found["full_count_error"] == 0
    assert found["full_complete"] == 1
    assert found["edge_pairs"] == 20
    assert found["edge_difference_ps"] == pytest.approx(-sign * 30, abs=1)
    assert found["edge_difference_at_edge"] == 7
    rows = np.loadtxt(tmp_path / "fullrun_errors.txt")
    assert rows.shape == (20, 6)
    assert rows[3, 4] == pytest.approx(settle[3], abs=1e-12)


def test_report_calls_a_small_last_error_settled(tmp_path, capsys):
    full = decaying(400e-12, 0.6, 20)
    bench.report(tmp_path, 1.2, make_folder(tmp_path, full, full))
    found = figures(capsys.readouterr().out)
    assert found["full_settled"] == 1
    assert found["full_last8_error_ps"] < 20


def test_report_reads_a_run_cut_short(tmp_path, capsys):
    full = decaying(-400e-12, 0.9, 12)
    bench.report(tmp_path, 1.2, make_folder(tmp_path, full, full, complete=False))
    found = figures(capsys.readouterr().out)
    assert found["full_complete"] == 0
    assert found["full_start_error_ps"] == pytest.approx(-400, abs=1)


def test_report_needs_the_settling_run(tmp_path):
    full = decaying(400e-12, 0.9, 12)
    setup = make_folder(tmp_path, full, full)
    (tmp_path / "settle" / "settle.dat").unlink()
    with pytest.raises(SimulationError):
        bench.report(tmp_path, 1.2, setup)


def test_report_refuses_a_garbled_rawfile(tmp_path):
    full = decaying(400e-12, 0.9, 12)
    setup = make_folder(tmp_path, full, full)
    (tmp_path / "transistor" / "full.raw").write_bytes(b"Title: x\nBinary:\n" + bytes(64))
    with pytest.raises(SimulationError):
        bench.report(tmp_path, 1.2, setup)


def test_report_needs_eight_cycles(tmp_path):
    full = decaying(400e-12, 0.9, 5)
    with pytest.raises(measure.MeasureError):
        bench.report(tmp_path, 1.2, make_folder(tmp_path, full, full))


def test_report_reads_the_oscillator_against_its_fit(tmp_path, capsys):
    full = np.full(16, 100e-12)
    bench.report(tmp_path, 1.2, make_folder(tmp_path, full, full))
    found = figures(capsys.readouterr().out)
    # feedback at the reference rate (15.75 GHz) with vctrl falling 0.2 mV a cycle, so the median of
    # the 15 cycles is the eighth, 7.5 cycles below 0.6 V
    assert found["full_fit_offset_mhz"] == pytest.approx(10 + 0.1016 * 7.5, abs=0.05)
