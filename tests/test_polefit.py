import numpy as np
import pytest

from malor import polefit
from malor.data import BadInput

FREQUENCY = np.logspace(7, 11, 1201)
S = 2j * np.pi * FREQUENCY


def doublet(quality, zero_offset, pole_hz=30e9, inductance=0.22e-9, zero_quality=30.0):
    """A Q 30 resonance at 30 GHz behind 0.22 nH with a zero pair offset from the pole by a fraction."""
    pole, zero = 2 * np.pi * pole_hz, 2 * np.pi * pole_hz * (1 + zero_offset)
    return S * inductance * (S**2 + S * zero / zero_quality + zero**2) / (S**2 + S * pole / quality + pole**2)


def resonance(quality, at_hz, resistance=50.0):
    """Parallel RLC seen from its node: peak of `resistance` at `at_hz`."""
    pole = 2 * np.pi * at_hz
    return resistance * (S * pole / quality) / (S**2 + S * pole / quality + pole**2)


def fitted_at(found, near_hz):
    return min(found, key=lambda pair: abs(pair.frequency - near_hz))


@pytest.mark.parametrize("zero_offset", [-0.017, 0.017])
@pytest.mark.parametrize("quality", [30.0, -30.0])
def test_doublet_is_judged_by_its_pole(quality, zero_offset):
    pair = fitted_at(polefit.pairs(FREQUENCY, doublet(quality, zero_offset)), 30e9)
    assert pair.frequency == pytest.approx(30e9, rel=1e-3)
    assert pair.quality == pytest.approx(quality, rel=0.02)
    assert pair.stable == (quality > 0)


@pytest.mark.parametrize("quality", [30.0, -30.0])
def test_sign_of_resistance_at_the_peak_would_mislead(quality):
    """With the zero below the pole, Re Z at the top of |Z| has the wrong sign for either pole."""
    impedance = doublet(quality, -0.017)
    near = (FREQUENCY > 28e9) & (FREQUENCY < 32e9)
    top = impedance[near][np.argmax(np.abs(impedance[near]))]
    assert np.sign(top.real) == np.sign(quality) * -1


@pytest.mark.parametrize("quality", [2.0, 440.0])
def test_quality_is_read_within_a_few_percent(quality):
    pair = fitted_at(polefit.pairs(FREQUENCY, resonance(quality, 32e9)), 32e9)
    assert pair.quality == pytest.approx(quality, rel=0.03)


@pytest.mark.parametrize("order", [(3.0, 300.0), (300.0, 3.0)])
def test_least_damped_of_two_in_both_orders(order):
    impedance = resonance(order[0], 5e9) + resonance(order[1], 40e9)
    found = polefit.pairs(FREQUENCY, impedance)
    assert len(found) == 2
    worst = polefit.least_damped(found)
    assert worst.quality == pytest.approx(300.0, rel=0.03)
    assert worst.frequency == pytest.approx(5e9 if order[0] == 300.0 else 40e9, rel=1e-3)


@pytest.mark.parametrize("order", [(350.0, 190.0), (190.0, 350.0)])
def test_two_modes_within_one_window_in_both_orders(order):
    """Two shared modes 0.5% apart, as the gate-feed variants show, each get their own pair."""
    impedance = resonance(order[0], 33.47e9, 1000.0) + resonance(order[1], 33.29e9, 1000.0)
    found = polefit.pairs(FREQUENCY, impedance)
    assert sorted(round(pair.quality, -1) for pair in found) == [190.0, 350.0]
    worst = polefit.least_damped(found)
    assert worst.quality == pytest.approx(350.0, rel=0.05)
    assert worst.frequency == pytest.approx(33.47e9 if order[0] == 350.0 else 33.29e9, rel=1e-3)


def test_unstable_mode_beside_a_stable_one_is_found():
    found = polefit.pairs(FREQUENCY, resonance(-60.0, 33.47e9, 1000.0) + resonance(190.0, 33.29e9, 1000.0))
    worst = polefit.least_damped(found)
    assert not worst.stable and worst.frequency == pytest.approx(33.47e9, rel=1e-3)


def test_unstable_pair_comes_before_a_sharper_stable_one():
    found = polefit.pairs(FREQUENCY, resonance(400.0, 5e9) + resonance(-40.0, 30e9))
    worst = polefit.least_damped(found)
    assert not worst.stable and worst.frequency == pytest.approx(30e9, rel=1e-3)


def test_ripple_is_not_a_resonance():
    impedance = (20 + 2j * np.pi * FREQUENCY * 1e-10) * (1 + 1e-3 * np.sin(FREQUENCY / 1e9))
    assert polefit.pairs(FREQUENCY, impedance) == []


def test_missing_and_garbled_sweeps_fail():
    impedance = resonance(30.0, 30e9)
    with pytest.raises(BadInput):
        polefit.pairs(FREQUENCY[:3], impedance[:3])
    with pytest.raises(BadInput):
        polefit.pairs(FREQUENCY, np.where(FREQUENCY > 29e9, np.nan, impedance))
    with pytest.raises(BadInput):
        polefit.pairs(FREQUENCY[::-1], impedance)


def test_too_sparse_a_sweep_fails():
    sparse = np.logspace(7, 11, 41)
    pole = 2 * np.pi * 30e9
    s = 2j * np.pi * sparse
    impedance = 50 * (s * pole / 30) / (s**2 + s * pole / 30 + pole**2)
    with pytest.raises(BadInput):
        polefit.pairs(sparse, impedance)


def test_a_peak_that_no_pair_fits_fails():
    impedance = np.ones(FREQUENCY.size, dtype=complex)
    impedance[600] = 3.0
    with pytest.raises(BadInput):
        polefit.pairs(FREQUENCY, impedance)
