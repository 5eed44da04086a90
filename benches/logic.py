import argparse
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "lacos_pkg.sv"] + sorted(path for path in (ROOT / "rtl").glob("*.sv")
                                              if path.name != "lacos_pkg.sv")
CASES = ROOT / "benches" / "logic"
TOP = "lacos_tb"

# cocotb tests and the result lines each must write
EXPECTED = {
    "reset": 1,
    "cold_start_tt": 11,
    "cold_start_slow": 11,
    "cold_start_fast": 11,
    "cold_start_slow_cold": 11,
    "inner_move": 1,
    "band_step_slow": 16,
    "outside_bank": 2,
    "reference_stop": 3,
    "reference_fast": 2,
    "count_capture": 1,
    "temperature_walk": 1,
    "monitor_sweep": 5,
}

# The counters' clock-to-output delay in simulation (ps), so that the capture hazard can show
COUNTER_DELAY_PS = 300


class BenchError(RuntimeError):
    """The simulation could not run or left no usable results."""


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def simulate(folder, only):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on the path")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    log = folder / "simulation.log"
    try:
        runner.build(sources=RTL + [CASES / "lacos_tb.sv"], hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1fs"),
                     defines={"LACOS_COUNTER_DELAY": COUNTER_DELAY_PS}, always=True, log_file=folder / "build.log")
    except Exception as error:  # the runner raises on a compile error
        raise BenchError(f"RTL did not compile: {error}; see {folder / 'build.log'}") from error
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    try:
        xml = runner.test(test_module="cases", hdl_toplevel=TOP, test_dir=CASES, build_dir=build,
                          results_xml=str(folder / "results.xml"), testcase=only or None, seed=1,
                          extra_env={"LACOS_RESULTS": str(results), "PYTHONPATH": str(CASES)}, log_file=log)
    except Exception as error:
        raise BenchError(f"simulation failed: {error}; see {log}") from error
    return Path(xml), results


def read_results(xml, results):
    if not Path(xml).exists():
        raise BenchError(f"no results file {xml}")
    tests = {}
    try:
        for case in ElementTree.parse(xml).getroot().iter("testcase"):
            failed = case.find("failure") is not None or case.find("error") is not None
            tests[case.get("name")] = failed
        lines = json.loads(Path(results).read_text()) if Path(results).exists() else []
    except (ElementTree.ParseError, json.JSONDecodeError) as error:
        raise BenchError(f"unreadable results: {error}") from error
    if not isinstance(lines, list) or not all(isinstance(line, dict) and {"case", "failures", "notes"} <= set(line)
                                              for line in lines):
        raise BenchError(f"{results} holds a result without case, failures and notes")
    return tests, lines


def tally(tests, lines, expected):
    """Failed checks and the report lines from the cocotb results (test name: raised), the cases' result
    lines and the result lines that each test must write. A test that raised, did not run or wrote fewer
    lines than it should counts as failed."""
    failures, report = 0, []
    for line in lines:
        figures = " ".join(f"{key}={value}" for key, value in line.items()
                           if key not in ("case", "group", "failures", "notes"))
        report.append(f"case {line['case']}: {'pass' if line['failures'] == 0 else 'FAIL'} {figures}".rstrip())
        report += [f"    {note}" for note in line["notes"]]
        failures += line["failures"]
    for name in sorted(set(expected) | set(tests)):
        count = expected.get(name, 1)
        written = sum(1 for line in lines if line.get("group") == name)
        if name not in tests:
            report.append(f"case {name}: FAIL did not run")
            failures += count
        elif tests[name] or written < count:
            report.append(f"case {name}: FAIL the test raised or wrote {written} of {count} results")
            failures += max(1, count - written)
    return failures, report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", nargs="*", help="cocotb tests to run (all by default)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    xml, results = simulate(folder, args.cases)
    tests, lines = read_results(xml, results)
    expected = {name: count for name, count in EXPECTED.items() if not args.cases or name in args.cases}

    failures, report = tally(tests, lines, expected)
    print("\n".join(report))

    cold = [line["cycles"] for line in lines if line["case"].startswith("cold_start") and "cycles" in line]
    if cold:
        print(f"cold_start_cycles_max = {max(cold)}")
        print(f"cold_start_cycles_mean = {sum(cold) / len(cold):.0f}")
    print(f"cases = {len(lines)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if len(tests) < len(expected) or len(lines) < sum(expected.values()):
        raise BenchError(f"{len(tests)} of {len(expected)} tests ran and wrote {len(lines)} of "
                         f"{sum(expected.values())} results")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
