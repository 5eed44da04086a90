import numpy as np
import pytest

from lacos import margin
from lacos.measure import MeasureError

# A filter whose pole sits 13.93 times above its zero peaks at 60 degrees of lead, at the
# geometric mean of the two; the pump current below puts the unity gain exactly there.
RESISTANCE, C2 = 10e3, 5e-12
C1 = C2 * ((1 + np.sin(np.radians(60))) / (1 - np.sin(np.radians(60))) - 1)
KVCO, RATIO = 600e6, 32
FREQUENCY = np.logspace(3, 8, 251)


def impedance(frequency, resistance=RESISTANCE, c1=C1, c2=C2):
    s = 2j * np.pi * np.asarray(frequency)
    return 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))


ZERO = 1 / (2 * np.pi * RESISTANCE * C1)
POLE = (C1 + C2) / (2 * np.pi * RESISTANCE * C1 * C2)
UNITY = np.sqrt(ZERO * POLE)
ICP = 2 * np.pi * UNITY * RATIO / (KVCO * abs(impedance(UNITY)))


def test_closed_form_network_gives_sixty_degrees():
    found, unity = margin.phase_margin(FREQUENCY, impedance(FREQUENCY), ICP, KVCO, RATIO)
    assert found == pytest.approx(60, abs=0.05)
    assert unity == pytest.approx(UNITY, rel=2e-3)


def test_twice_the_gain_moves_unity_up_and_lowers_the_margin():
    found, unity = margin.phase_margin(FREQUENCY, impedance(FREQUENCY), 2 * ICP, KVCO, RATIO)
    # with |G| near 1/f over the peak, twice the gain sets unity about twice as high
    assert 1.6 * UNITY < unity < 2.2 * UNITY
    expected = np.degrees(np.arctan(unity / ZERO) - np.arctan(unity / POLE))
    assert found == pytest.approx(expected, abs=0.05)
    assert found < 58


def test_inductive_sign_is_not_read_as_the_same_margin():
    found, _ = margin.phase_margin(FREQUENCY, np.conj(impedance(FREQUENCY)), ICP, KVCO, RATIO)
    assert found == pytest.approx(120, abs=0.05)


def test_open_loop_gain_formula():
    gain = margin.open_loop_gain([1e6, 2e6], [1000 - 500j, 800 - 300j], 35e-6, 600e6, 32)
    assert gain[0] == pytest.approx(35e-6 * 600e6 * (1000 - 500j) / (2j * np.pi * 1e6 * 32))
    assert gain[1] == pytest.approx(35e-6 * 600e6 * (800 - 300j) / (2j * np.pi * 2e6 * 32))


@pytest.mark.parametrize("icp", [ICP * 1e-6, ICP * 1e4])
def test_gain_that_never_crosses_unity_fails(icp):
    with pytest.raises(MeasureError, match="never crosses"):
        margin.phase_margin(FREQUENCY, impedance(FREQUENCY), icp, KVCO, RATIO)


def test_gain_that_rises_through_unity_fails():
    rising = impedance(FREQUENCY) * FREQUENCY ** 3 / 1e18
    with pytest.raises(MeasureError, match="not once from above"):
        margin.phase_margin(FREQUENCY, rising, ICP, KVCO, RATIO)


@pytest.mark.parametrize("frequency, value", [
    (FREQUENCY[:-1], impedance(FREQUENCY)),
    (FREQUENCY[::-1], impedance(FREQUENCY)),
    (np.r_[FREQUENCY[:10], np.nan, FREQUENCY[11:]], impedance(FREQUENCY)),
    (FREQUENCY, np.r_[impedance(FREQUENCY)[:10], np.nan, impedance(FREQUENCY)[11:]]),
    (FREQUENCY, -impedance(FREQUENCY)),
    (FREQUENCY[:1], impedance(FREQUENCY[:1])),
    (np.r_[0.0, FREQUENCY[1:]], impedance(FREQUENCY)),
])
def test_garbled_response_fails(frequency, value):
    with pytest.raises(MeasureError):
        margin.phase_margin(frequency, value, ICP, KVCO, RATIO)
    with pytest.raises(MeasureError):
        margin.network(frequency, value)


@pytest.mark.parametrize("icp, kvco, ratio", [(0, KVCO, RATIO), (ICP, -KVCO, RATIO), (ICP, KVCO, np.nan)])
def test_loop_values_must_be_positive(icp, kvco, ratio):
    with pytest.raises(MeasureError):
        margin.phase_margin(FREQUENCY, impedance(FREQUENCY), icp, kvco, ratio)


def test_network_reads_the_three_elements():
    found = margin.network(FREQUENCY, impedance(FREQUENCY, 10e3, 73e-12, 4.2e-12))
    assert found["resistance"] == pytest.approx(10e3, rel=1e-3)
    assert found["c1"] == pytest.approx(73e-12, rel=1e-3)
    assert found["c2"] == pytest.approx(4.2e-12, rel=1e-3)
    assert found["zero_hz"] == pytest.approx(1 / (2 * np.pi * 10e3 * 73e-12), rel=1e-3)
    assert found["pole_hz"] == pytest.approx(77.2e-12 / (2 * np.pi * 10e3 * 73e-12 * 4.2e-12), rel=1e-3)


def test_network_refuses_a_plain_capacitor():
    with pytest.raises(MeasureError):
        margin.network(FREQUENCY, 1 / (2j * np.pi * FREQUENCY * 77e-12))
