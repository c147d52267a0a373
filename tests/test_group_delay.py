import numpy as np
import pytest

from malor import group_delay
from malor.data import BadInput

FREQUENCY = np.logspace(3, 10, 281)


def two_poles(first_hz, second_hz):
    s = 2j * np.pi * FREQUENCY
    return 5e3 / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def expected_spread(first_hz, second_hz, edge_hz):
    def delay(f):
        return sum(p / (2 * np.pi * (p ** 2 + f ** 2)) for p in (first_hz, second_hz))
    return delay(group_delay.BAND_START_HZ) - delay(edge_hz)


@pytest.mark.parametrize("first, second", [(500e6, 2e9), (2e9, 500e6)])
def test_two_pole_spread(first, second):
    spread, edge = group_delay.variation(FREQUENCY, two_poles(first, second))
    assert edge == pytest.approx(470e6, rel=0.08)
    assert spread == pytest.approx(expected_spread(first, second, edge), rel=0.05)


def test_pure_delay_has_no_spread_and_a_slow_pole_a_large_one():
    flat = 5e3 / (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 400e6)) * np.exp(-2j * np.pi * FREQUENCY * 1e-9)
    slow = two_poles(400e6, 400e6)
    assert group_delay.variation(FREQUENCY, flat)[0] == pytest.approx(
        group_delay.variation(FREQUENCY, flat * np.exp(2j * np.pi * FREQUENCY * 1e-9))[0], rel=1e-3)
    assert group_delay.variation(FREQUENCY, slow)[0] > 1.5 * group_delay.variation(FREQUENCY, two_poles(800e6, 800e6))[0]


def test_magnitude_only_fails():
    with pytest.raises(BadInput):
        group_delay.variation(FREQUENCY, np.abs(two_poles(500e6, 2e9)))


def test_flat_response_fails():
    with pytest.raises(BadInput):
        group_delay.variation(FREQUENCY, np.full(len(FREQUENCY), 5e3 + 0j))


def test_missing_file_fails(tmp_path):
    from malor.data import read_table
    with pytest.raises(BadInput):
        read_table(tmp_path / "ac_response.txt")
