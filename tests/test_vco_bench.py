import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from lacos.oscillator import BANK_NODES, SLOW_NODES  # noqa: E402

NODES = (*SLOW_NODES, *(node for pair in BANK_NODES.values() for node in pair))


@pytest.fixture
def decks(monkeypatch):
    asked = []

    def sweep(corner, name, points, start):
        asked.append((name, list(points), start(vco.CROSSING_CODE)))
        return {(code, v): 15.2e9 + 350e6 * (v - 0.6) - 20e6 * code for code, v in points}

    monkeypatch.setattr(vco, "calibrate", lambda corner, name, code: {node: 1.1 + code / 1000 for node in NODES})
    monkeypatch.setattr(vco, "sweep", sweep)
    return asked


def test_high_edge_is_the_slope_of_code_31_between_the_edges(decks):
    assert vco.high_edge(None) == pytest.approx(350e6)
    (name, points, start), = decks
    assert points == [(31, vco.SEARCH_HIGH), (31, vco.LOCK_HIGH)]
    assert start["xvco.vplatehigh"] == pytest.approx(1.131)
    assert start["xvco.m0p"] == pytest.approx(1.131)


def test_crossing_cases_name_crossings_of_the_table():
    names = {entry["name"] for entry in tomllib.loads((ROOT / "crossings" / "crossings.toml").read_text())["corner"]}
    cases = [name for crossings in vco.CROSSINGS.values() for name in crossings]
    assert set(vco.CROSSINGS) <= {"tt", "slow", "fast"}
    assert sorted(cases) == sorted(set(cases))
    assert set(cases) <= names
