import dataclasses
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from lacos import spice


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(ref) v(fb)\n0 0 1.2\n1e-12 0.6 1.1\n2e-12 1.2 0\n")
    data = spice.table(path)
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["v(ref)"][1] == pytest.approx(0.6)


@pytest.mark.parametrize("text", ["time v(ref)\n0 0\n1 x\n", "time v(ref)\n0 0\n", "time v(ref)\n0 0 1\n1 1 1\n", ""])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.table(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "absent.dat")


def test_values_reads_name_number_lines():
    log = "x = 1\nfreq_ghz = 1.575e+01\nqnet = failed\nskew = -2e-11\n"
    assert spice.values(log) == {"x": 1.0, "freq_ghz": 15.75, "skew": -2e-11}


def test_values_reads_a_measure_with_its_window():
    log = ("tail_v              =  4.124002e-01 at=  2.879530e-09\n"
           "swing_vppd          =  9.090150e-01 from=  2.000000e-09 to=  3.000000e-09\n"
           "late = 2e-9 after= 3e-9\n")
    assert spice.values(log) == {"tail_v": 0.4124002, "swing_vppd": 0.909015}


def test_corner_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.Corner.from_environment()


def corner_in(folder):
    return spice.Corner("tt", "tt", 1.2, 1.5, 27.0, "", folder, folder / "header.spice", folder / "cells.spice")


def test_subfolder_takes_the_spiceinit_along(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    inner = corner_in(tmp_path).subfolder("settle")
    assert inner.folder == tmp_path / "settle"
    assert (inner.folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (inner.name, inner.vdd, inner.header) == ("tt", 1.2, tmp_path / "header.spice")


SLOW_HEADER = """* slow sample 3
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=3
.temp 125
.param vdd=1.14
.param vdda=1.425
"""

CROSSINGS = """[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vdda = 1.425}

[[corner]]
name = "cold_split"
process = "tt"
vdd = 1.14
temp = -40
res = "typ"
cap = "typ"
hbt = "typ"
params = {vdda = 1.575}
"""


def slow_corner(folder, monkeypatch, header=SLOW_HEADER):
    (folder / "crossings.toml").write_text(CROSSINGS)
    monkeypatch.setattr(spice, "CROSSINGS", folder / "crossings.toml")
    (folder / "header.spice").write_text(header)
    return spice.Corner("slow", "ss", 1.14, 1.425, 125.0, "3", folder, folder / "header.spice", folder / "cells.spice")


def test_crossing_swaps_the_sections_temperature_and_supplies(tmp_path, monkeypatch):
    crossing = slow_corner(tmp_path, monkeypatch).crossing("cold_split")
    lines = crossing.header.read_text().splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert [".temp -40", ".param vdd=1.14", ".param vdda=1.575"] == [line for line in lines if line.startswith((".temp", ".param"))]
    assert ".option seed=3" in lines
    assert (crossing.name, crossing.process, crossing.vdda, crossing.temp) == ("cold_split", "tt", 1.575, -40.0)
    assert crossing.folder == tmp_path / "cold_split" and crossing.netlist == tmp_path / "cells.spice"


def test_crossing_of_a_sample_without_mismatch(tmp_path, monkeypatch):
    header = SLOW_HEADER.replace("_mismatch", "")
    crossing = slow_corner(tmp_path, monkeypatch, header).crossing("ss_bcs")
    assert ".lib /kit/models/cornerCAP.lib cap_bcs" in crossing.header.read_text().splitlines()


@pytest.mark.parametrize("drop", [".temp 125", ".param vdda=1.425", ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch"])
def test_crossing_refuses_a_header_that_misses_a_setting(tmp_path, monkeypatch, drop):
    header = SLOW_HEADER.replace(drop + "\n", "")
    with pytest.raises(spice.SimulationError):
        slow_corner(tmp_path, monkeypatch, header).crossing("ss_bcs")


def test_crossing_refuses_an_unknown_name(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError):
        slow_corner(tmp_path, monkeypatch).crossing("nowhere")


def test_cases_are_those_of_this_corner(tmp_path, monkeypatch):
    corner = slow_corner(tmp_path, monkeypatch)
    assert corner.cases({"slow": ["ss_bcs", "cold_split"], "fast": ["cold_split"]}) == ["ss_bcs", "cold_split"]
    assert dataclasses.replace(corner, name="tt").cases({"slow": ["ss_bcs"]}) == []
    with pytest.raises(spice.SimulationError):
        corner.cases({"slow": ["nowhere"]})


def test_cases_run_once_in_a_bench_at_two_temperatures(tmp_path, monkeypatch):
    corner = slow_corner(tmp_path, monkeypatch)
    assert corner.cases({"slow": ["ss_bcs", "cold_split"]}, carried_at=125) == ["ss_bcs", "cold_split"]
    assert dataclasses.replace(corner, temp=-40.0).cases({"slow": ["ss_bcs"]}, carried_at=125) == []


def test_subfolder_without_a_spiceinit(tmp_path):
    inner = corner_in(tmp_path).subfolder("twin")
    assert inner.folder.is_dir() and not (inner.folder / ".spiceinit").exists()


def fake_ngspice(monkeypatch):
    """ngspice replaced by a short sleep that records how many runs are in flight at once."""
    state = {"now": 0, "most": 0}
    lock = threading.Lock()

    def run(command, **_):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.2)
        with lock:
            state["now"] -= 1
        return subprocess.CompletedProcess(command, 0, "ok\n", "")

    monkeypatch.setattr(spice.subprocess, "run", run)
    return state


@pytest.mark.parametrize("slots, most", [(threading.BoundedSemaphore(2), 2), (None, 6)])
def test_slots_bound_the_runs_in_flight(tmp_path, monkeypatch, slots, most):
    state = fake_ngspice(monkeypatch)
    corner = dataclasses.replace(corner_in(tmp_path), slots=slots)
    with ThreadPoolExecutor(6) as pool:
        logs = list(pool.map(lambda index: corner.run(f"run{index}", "title", "r1 a 0 1"), range(6)))
    assert logs == ["ok\n"] * 6
    assert state["most"] == most


def test_a_failed_run_gives_its_slot_back(tmp_path, monkeypatch):
    def run(command, **_):
        return subprocess.CompletedProcess(command, 1, "", "error: no such model\n")

    monkeypatch.setattr(spice.subprocess, "run", run)
    slots = threading.BoundedSemaphore(1)
    corner = dataclasses.replace(corner_in(tmp_path), slots=slots)
    for index in range(2):
        with pytest.raises(spice.SimulationError):
            corner.run(f"run{index}", "title", "r1 a 0 1")
    assert slots.acquire(blocking=False)


def test_run_deck_runs_a_plain_deck_unchanged_in_the_folder(tmp_path, monkeypatch):
    seen = []

    def run(command, cwd, **_):
        seen.append((command, (cwd / command[-1]).read_text()))
        return subprocess.CompletedProcess(command, 0, "ok\n", "")

    monkeypatch.setattr(spice.subprocess, "run", run)
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\nr1 a 0 1\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    assert corner_in(folder).run_deck(deck) == "ok\n"
    assert seen == [(["ngspice", "-b", "probe.sp"], deck.read_text())]
    assert (folder / "probe.log").read_text() == "ok\n"


def test_run_deck_fails_on_an_error_or_a_missing_deck(tmp_path, monkeypatch):
    def run(command, **_):
        return subprocess.CompletedProcess(command, 0, "Error: could not find include file\n", "")

    monkeypatch.setattr(spice.subprocess, "run", run)
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(spice.SimulationError):
        corner_in(folder).run_deck(deck)
    with pytest.raises(spice.SimulationError):
        corner_in(folder).run_deck(tmp_path / "absent.sp")


def raw_bytes(names, rows, points):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points:<8}", "Variables:",
              *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
              "Binary:", ""]
    return "\n".join(header).encode() + np.array(rows, dtype="<f8").tobytes()


def test_rawfile_reads_a_finished_run(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(xpll.ref)", "v(xpll.fb)"], [[0, 0.1, 1.2], [1e-12, 0.7, 1.1],
                                                                       [2e-12, 1.2, 0.3]], 3))
    data, whole = spice.rawfile(path)
    assert whole
    assert list(data) == ["time", "v(xpll.ref)", "v(xpll.fb)"]
    assert data["v(xpll.ref)"][1] == pytest.approx(0.7)
    assert data["v(xpll.fb)"][2] == pytest.approx(0.3)
    assert data["time"][2] == pytest.approx(2e-12)


def test_rawfile_keeps_the_whole_points_of_a_run_cut_short(tmp_path):
    path = tmp_path / "run.raw"
    content = raw_bytes(["time", "v(a)"], [[0, 0.5], [1e-12, 0.25], [2e-12, 0.125]], 0)
    path.write_bytes(content[:-4])
    data, whole = spice.rawfile(path)
    assert not whole
    assert data["v(a)"].tolist() == [0.5, 0.25]


@pytest.mark.parametrize("content", [
    b"Title: test\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n",
    raw_bytes(["time", "v(a)"], [[0, 1]], 1),
    raw_bytes(["time", "v(a)"], [[0, 1], [1, 2]], 2).replace(b"No. Variables: 2", b"No. Variables: 3"),
    raw_bytes(["time", "v(a)"], [[0, 1], [1, 2]], 2).replace(b"Flags: real", b"Flags: complex"),
    raw_bytes(["time", "v(a)"], [[0, 1], [1, 2]], 2).replace(b"No. Points: 2", b"No. Points: x")])
def test_rawfile_refuses_garbled_files(tmp_path, content):
    path = tmp_path / "run.raw"
    path.write_bytes(content)
    with pytest.raises(spice.SimulationError):
        spice.rawfile(path)


def test_rawfile_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.rawfile(tmp_path / "absent.raw")
