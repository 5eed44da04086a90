import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import walk  # noqa: E402


class Runs:
    """Stands in for walk.run: 50 MHz less a code, 500 MHz/V, and 10 MHz lower hot than cold."""

    def __init__(self):
        self.asked = {}

    def __call__(self, corner, name, temp, points):
        self.asked[name] = (temp, list(points))
        shift = -10e6 if temp == walk.HOT else 0.0
        return {(code, v): 16.5e9 - 50e6 * code + 500e6 * (v - 0.6) + shift for code, v in points}, 0.7


@pytest.fixture
def runs(monkeypatch):
    runs = Runs()
    monkeypatch.setattr(walk, "run", runs)
    return runs


def test_pick_gives_the_nearest_code_and_its_cold_frequency(runs):
    code, frequency = walk.pick(None)
    assert code == 15
    assert frequency == pytest.approx(15.75e9)
    assert all(temp == walk.COLD for temp, _ in runs.asked.values())


def test_cold_curve_leaves_out_the_picked_point(runs):
    with ThreadPoolExecutor(2) as pool:
        (cold, _), (hot, _) = walk.curves(None, 14, pool, {(14, 0.60): 1.0e9})
    assert runs.asked["cold14"] == (walk.COLD, [(14, v) for v in walk.CURVE if v != 0.60])
    assert runs.asked["hot14"] == (walk.HOT, [(14, v) for v in walk.CURVE])
    assert cold[14, 0.60] == 1.0e9
    assert set(cold) == set(hot) == {(14, v) for v in walk.CURVE}
    assert hot[14, 0.50] == pytest.approx(cold[14, 0.50] - 10e6)


def test_cold_curve_without_a_known_point_runs_every_point(runs):
    with ThreadPoolExecutor(2) as pool:
        (cold, _), _ = walk.curves(None, 14, pool, {})
    assert runs.asked["cold14"][1] == [(14, v) for v in walk.CURVE]
    assert cold[14, 0.60] == pytest.approx(16.5e9 - 50e6 * 14)
