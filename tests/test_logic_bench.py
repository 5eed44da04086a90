import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def line(group, case, failures=0):
    return {"group": group, "case": case, "failures": failures, "notes": ["miss"] * failures}


def test_clean_results_have_no_failures():
    lines = [line("cold", "cold_1"), line("cold", "cold_2"), line("reset", "reset")]
    failures, report = bench.tally({"cold": False, "reset": False}, lines, {"cold": 2, "reset": 1})
    assert failures == 0 and len(report) == 3


def test_failed_checks_add_up():
    lines = [line("cold", "cold_1", 2), line("cold", "cold_2", 1), line("reset", "reset")]
    failures, report = bench.tally({"cold": False, "reset": False}, lines, {"cold": 2, "reset": 1})
    assert failures == 3
    assert "case cold_1: FAIL" in report[0]


def test_a_raised_test_short_of_lines_counts_each_missing_line():
    failures, _ = bench.tally({"cold": True}, [line("cold", "cold_1")], {"cold": 3})
    assert failures == 2
    failures, _ = bench.tally({"cold": True}, [line("cold", "cold_1"), line("cold", "cold_2")], {"cold": 2})
    assert failures == 1


def test_a_test_that_did_not_run_fails():
    failures, report = bench.tally({}, [], {"reset": 1})
    assert failures == 1 and "did not run" in report[0]


def test_missing_or_garbled_results_raise(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "none.xml", tmp_path / "none.json")
    xml = tmp_path / "results.xml"
    xml.write_text("<testsuites><testsuite><testcase name='reset'/></testsuite></testsuites>")
    garbled = tmp_path / "results.json"
    garbled.write_text("[{\"case\": ")
    with pytest.raises(bench.BenchError):
        bench.read_results(xml, garbled)
    garbled.write_text("[{\"case\": \"reset\"}]")
    with pytest.raises(bench.BenchError):
        bench.read_results(xml, garbled)
    garbled.write_text("[{\"case\": \"reset\", \"group\": \"reset\", \"failures\": 0, \"notes\": []}]")
    tests, lines = bench.read_results(xml, garbled)
    assert tests == {"reset": False} and len(lines) == 1
