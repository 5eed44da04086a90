import numpy as np
import pytest

from lacos.search import nearest_code, predicted_code, successive_approximation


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


def bank(codes, falling=True):
    """A bank whose capacitance rises by equal steps, so 1/f^2 is linear in the code."""
    codes = np.asarray(codes, dtype=float)
    steps = codes if falling else 31 - codes
    return (17.0e9 ** -2 + steps * 1.3e-22) ** -0.5


@pytest.mark.parametrize("falling", [True, False])
def test_predicted_code_is_the_nearest_on_an_ideal_bank(falling):
    frequencies = bank(np.arange(32), falling)
    best = int(np.argmin(np.abs(frequencies - 15.75e9)))
    probes = {8: frequencies[8], 24: frequencies[24]}
    assert predicted_code(probes, 15.75e9) == best
    assert predicted_code(dict(reversed(list(probes.items()))), 15.75e9) == best


def test_predicted_code_stays_inside_the_bank():
    frequencies = bank(np.arange(32))
    assert predicted_code({8: frequencies[8], 24: frequencies[24]}, 30e9) == 0
    assert predicted_code({8: frequencies[8], 24: frequencies[24]}, 5e9) == 31


@pytest.mark.parametrize("probes", [{8: 16e9}, {8: 16e9, 24: 16e9}, {8: 16e9, 24: -1.0}])
def test_predicted_code_refuses_bad_probes(probes):
    with pytest.raises(ValueError):
        predicted_code(probes, 15.75e9)


def test_nearest_code_in_either_order():
    assert nearest_code({13: 15.80e9, 14: 15.74e9, 15: 15.68e9}, 15.75e9) == 14
    assert nearest_code({15: 15.68e9, 14: 15.74e9, 13: 15.80e9}, 15.75e9) == 14
    assert nearest_code({13: 15.77e9, 14: 15.73e9}, 15.75e9) == 13
    with pytest.raises(ValueError):
        nearest_code({}, 15.75e9)


def test_search_tells_the_end_codes_ahead_and_picks_the_same_code():
    asked = []
    count = table(68e6)

    def counting(code):
        asked.append(code)
        return count(code)

    told = []
    chosen = successive_approximation(counting, 500, ahead=lambda codes: told.append((list(codes), len(asked))))
    assert told == [([31, 0], 0)]
    assert chosen == successive_approximation(count, 500)
