import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_figures", Path(__file__).resolve().parents[1] / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

TIMING = """check_setup -verbose
Startpoint: u_regs/prdata_reg[3] (rising edge-triggered flip-flop clocked by pclk)
slack (MET) 0.412
worst slack max 5.2310
worst slack min 0.1042
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

ROUTE_REPORT = """violation type: Short
\tsrcs: net_a net_b
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net_c
\tbbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer Metal3
"""


def test_setup_and_hold_read_apart():
    assert figures.worst_slacks(TIMING) == (5.231, 0.1042)
    swapped = "worst slack min -0.3\nworst slack max 2.5\n"
    assert figures.worst_slacks(swapped) == (2.5, -0.3)


def test_missing_twice_garbled_or_untimed_slack_fails():
    with pytest.raises(figures.FigureError, match="no worst min"):
        figures.worst_slacks("worst slack max 5.2\n")
    with pytest.raises(figures.FigureError, match="two worst max"):
        figures.worst_slacks(TIMING + "worst slack max 4.0\n")
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.worst_slacks("worst slack max 5.2\nworst slack min 0.1x\n")
    with pytest.raises(figures.FigureError, match="no path was timed"):
        figures.worst_slacks("worst slack max INF\nworst slack min 0.1\n")
    with pytest.raises(figures.FigureError, match="no path was timed"):
        figures.worst_slacks("worst slack max 1e+30\nworst slack min 0.1\n")
    with pytest.raises(figures.FigureError):
        figures.worst_slacks("")


def test_worse_corner_either_way():
    assert figures.worst_of_corners({"slow": (1.2, 0.3), "fast": (1.7, 0.08)}) == (1.2, 0.08)
    assert figures.worst_of_corners({"slow": (1.7, 0.08), "fast": (1.2, 0.3)}) == (1.2, 0.08)
    assert figures.worst_of_corners({"slow": (-0.4, 0.1), "fast": (0.5, -0.02)}) == (-0.4, -0.02)
    with pytest.raises(figures.FigureError):
        figures.worst_of_corners({})


def test_route_violations_take_the_last_count():
    assert figures.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2
    assert figures.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_route_log_without_count_or_against_its_report_fails():
    with pytest.raises(figures.FigureError, match="no count"):
        figures.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")
    with pytest.raises(figures.FigureError, match="lists 0"):
        figures.route_violations(ROUTE_LOG, "")
    with pytest.raises(figures.FigureError, match="lists 2"):
        figures.route_violations("Number of violations = 0.\n", ROUTE_REPORT)


def test_design_size_and_garbled_metrics():
    metrics = {"finish__design__instance__count__stdcell": 2475, "finish__design__instance__area__stdcell": 41234.5}
    assert figures.design_size(json.dumps(metrics)) == (2475, 41234.5)
    with pytest.raises(figures.FigureError):
        figures.design_size('{"finish__design__instance__count__stdcell": 2475')
    with pytest.raises(figures.FigureError):
        figures.design_size('{"finish__design__instance__count__stdcell": 2475}')


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="can't read"):
        figures.read_text(tmp_path / "timing_slow.log")
