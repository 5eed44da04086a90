import sys
import threading

import pytest

from lacos import fits, schedule
from lacos.spice import SimulationError


def bank(code, vctrl):
    """A falling bank, 60 MHz a code, at 16.6 GHz for code 0."""
    return 16.6e9 - 60e6 * code + 500e6 * (vctrl - 0.6)


@pytest.fixture
def oscillator(monkeypatch):
    """Fake oscillator runs. Each records its code, and the codes of a pair wait for each other, so that a pair
    run one after the other breaks its barrier."""
    runs, lock = [], threading.Lock()
    pairs = {}

    def points(corner, name, wanted):
        (code, vctrl), = wanted
        assert name == f"search{code}"
        with lock:
            runs.append(code)
        if code in pairs:
            try:
                pairs[code].wait()
            except threading.BrokenBarrierError:
                pass
        if code == oscillator.failing:
            raise SimulationError(f"{name}: ngspice failed")
        return {(code, vctrl): bank(code, vctrl)}

    monkeypatch.setattr(fits, "oscillator_points", points)
    oscillator.failing = None

    def pair(*codes, timeout=5):
        barrier = threading.Barrier(len(codes), timeout=timeout)
        pairs.update({code: barrier for code in codes})
        return barrier

    oscillator.pair = pair
    oscillator.runs = runs
    return oscillator


REFERENCES = (bank(8, 0.6) / 32, bank(3, 0.6) / 32)


def sequential(references):
    searched = {}
    codes = [fits.band_search(None, 0.6, reference, searched) for reference in references]
    return codes, searched


def test_shared_search_picks_the_codes_and_order_of_band_search(oscillator):
    codes, searched = sequential(REFERENCES)
    assert codes == [8, 3]
    with schedule.SharedSearch(None, 0.6) as shared:
        assert [shared.code(reference) for reference in reversed(REFERENCES)] == [3, 8]
        assert list(shared.searched(REFERENCES).items()) == list(searched.items())
        assert list(shared.searched(REFERENCES[::-1]).items()) == list(sequential(REFERENCES[::-1])[1].items())


def test_concurrent_searches_run_each_code_once(oscillator):
    _, searched = sequential(REFERENCES)
    oscillator.runs.clear()
    with schedule.SharedSearch(None, 0.6) as shared:
        threads = [threading.Thread(target=shared.code, args=(reference,)) for reference in REFERENCES]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join(timeout=10)
        assert sorted(oscillator.runs) == sorted(searched)
        assert shared.searched(REFERENCES) == searched


def test_end_codes_run_side_by_side(oscillator):
    barrier = oscillator.pair(31, 0)
    with schedule.SharedSearch(None, 0.6) as shared:
        assert shared.code(REFERENCES[0]) == 8
    assert not barrier.broken


def test_end_codes_one_after_the_other_break_the_pair(oscillator):
    barrier = oscillator.pair(31, 16, timeout=0.5)
    with schedule.SharedSearch(None, 0.6) as shared:
        assert shared.code(REFERENCES[0]) == 8
    assert barrier.broken


def test_a_failed_run_fails_the_search(oscillator):
    oscillator.failing = 16
    with schedule.SharedSearch(None, 0.6) as shared, pytest.raises(SimulationError):
        shared.code(REFERENCES[0])


def test_held_output_comes_back_whole_while_other_threads_print(capsys):
    output = schedule.ThreadOutput(sys.stdout)
    started = threading.Barrier(2, timeout=5)

    def report(name):
        started.wait()
        for index in range(3):
            print(f"{name} {index}", file=output)
        return name

    other = threading.Thread(target=lambda: print("free line", file=output))
    held = []
    worker = threading.Thread(target=lambda: held.append(output.held(report, "cold")))
    worker.start()
    started.wait()
    other.start()
    other.join()
    worker.join()
    assert held == [("cold", "cold 0\ncold 1\ncold 2\n")]
    assert capsys.readouterr().out == "free line\n"


def test_held_output_is_dropped_when_the_report_fails(capsys):
    output = schedule.ThreadOutput(sys.stdout)

    def report():
        print("half a report", file=output)
        raise SimulationError("run failed")

    with pytest.raises(SimulationError):
        output.held(report)
    print("after", file=output)
    assert capsys.readouterr().out == "after\n"
