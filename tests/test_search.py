import numpy as np
import pytest

from lacos.search import successive_approximation


def table(step, first=16.8e9, falling=True):
    """Window counts at vmid for a bank whose frequency moves by step a code."""
    codes = np.arange(32)
    frequency = first - step * codes if falling else first - step * (31 - codes)
    return lambda code: int(np.floor(frequency[code] * 500 / 15.75e9))


@pytest.mark.parametrize("falling", [True, False])
def test_search_finds_the_nearest_code_in_either_sense(falling):
    count = table(68e6, falling=falling)
    chosen = successive_approximation(count, 500)
    best = min(range(32), key=lambda code: abs(count(code) - 500))
    assert abs(count(chosen) - 500) == abs(count(best) - 500)


def test_search_walks_every_target_across_the_bank():
    count = table(68e6)
    for target in range(470, 530, 3):
        chosen = successive_approximation(count, target)
        assert abs(count(chosen) - target) == min(abs(count(code) - target) for code in range(32))


def test_search_ends_at_the_edge_for_a_target_outside_the_bank():
    count = table(68e6)
    assert successive_approximation(count, 10_000) == 0
    assert successive_approximation(count, 0) == 31


def test_search_uses_five_decisions_and_the_neighbours():
    asked = []
    count = table(68e6)

    def counting(code):
        asked.append(code)
        return count(code)

    successive_approximation(counting, 500)
    assert len(set(asked)) <= 2 + 5 + 2
