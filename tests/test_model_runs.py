import numpy as np
import pytest
from scipy.signal import welch

from malor import model_fit, model_runs, prbs
from malor.data import BadInput


def test_prbs15_has_its_full_period():
    bits = model_runs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:100] != bits[1:101]


def test_bit_wave_follows_the_eye_testbench_edges():
    bits = [1, 0, 0, 1]
    start, bit, edge = prbs.START_NS * 1e-9, prbs.BIT_NS * 1e-9, prbs.EDGE_NS * 1e-9
    wave = model_runs.bit_wave(bits, np.array([0, start + edge, start + bit + edge, start + 3 * bit + edge / 2]))
    assert wave == pytest.approx([0, 0.5, -0.5, 0.0])


def test_shaped_noise_has_the_white_density():
    samples = model_runs.shaped_noise(lambda f: np.full_like(f, 3e-12), 2**18, 50e-12, seed=1)
    assert samples.std() == pytest.approx(3e-12 / np.sqrt(2 * 50e-12), rel=0.02)


def test_shaped_noise_has_the_rising_density_and_its_cutoff():
    density = lambda f: model_fit.noise_density(f, 3e-12, 0, 1.4e-21)  # noqa: E731
    samples = model_runs.shaped_noise(density, 2**18, 50e-12, seed=2, cutoff=3e9)
    frequency, power = welch(samples, fs=1 / 50e-12, nperseg=4096)
    for point in (2e8, 1e9, 2.5e9):
        index = np.argmin(abs(frequency - point))
        assert np.sqrt(power[index]) == pytest.approx(density(frequency[index]), rel=0.25)
    assert np.sqrt(power[np.argmin(abs(frequency - 6e9))]) < 0.01 * density(6e9)


def test_shaped_noise_repeats_with_its_seed_only():
    density = lambda f: np.full_like(f, 1e-12)  # noqa: E731
    first = model_runs.shaped_noise(density, 1000, 50e-12, seed=5)
    assert np.array_equal(first, model_runs.shaped_noise(density, 1000, 50e-12, seed=5))
    assert not np.allclose(first, model_runs.shaped_noise(density, 1000, 50e-12, seed=6))


def test_shaped_noise_rejects_bad_input():
    with pytest.raises(BadInput):
        model_runs.shaped_noise(lambda f: np.full_like(f, np.nan), 1000, 50e-12, seed=1)
    with pytest.raises(BadInput):
        model_runs.shaped_noise(lambda f: np.ones_like(f), 1, 50e-12, seed=1)


def test_crossing_on_a_log_scale():
    amplitudes = np.array([1e-6, 1e-5, 1e-4])
    assert model_runs.crossing(amplitudes, [0, 50, 100], 75) == pytest.approx(np.sqrt(1e-5 * 1e-4))
    with pytest.raises(BadInput):
        model_runs.crossing(amplitudes, [0, 10, 20], 60)
    with pytest.raises(BadInput):
        model_runs.crossing(amplitudes, [70, 80, 90], 60)


def test_compression_from_the_nominal_amplitude():
    amplitudes = np.array([1e-6, 2e-5, 1e-4, 2e-4, 1e-3])
    swings = 4800 * amplitudes * np.array([3.0, 1, 1, 10 ** (-0.5 / 20), 10 ** (-3 / 20)])
    point = model_runs.compression(amplitudes, swings, 2e-5)
    assert 2e-4 < point < 1e-3
    with pytest.raises(BadInput):
        model_runs.compression(amplitudes, swings, 5e-5)
    with pytest.raises(BadInput):
        model_runs.compression(amplitudes, 4800 * amplitudes, 2e-5)


def test_wander_sees_a_baseline_step_and_not_a_clean_eye():
    bits = prbs.prbs7(prbs.SKIPPED_BITS + 4 * prbs.LENGTH)
    time = np.arange(0, (prbs.START_NS + (len(bits) + 3) * prbs.BIT_NS) * 1e-9, 50e-12)
    clean = 0.1 * model_runs.bit_wave(bits, time)
    assert model_runs.wander(time, clean, bits, 1.0) < 1e-6
    shifted = clean + np.where(time > time[-1] / 2, 0.01, 0)
    assert model_runs.wander(time, shifted, bits, 1.0) == pytest.approx(0.01, rel=0.1)
    with pytest.raises(BadInput):
        model_runs.wander(time, clean, bits[:40], 1.0)


def test_opening_of_an_inverted_eye_is_closed():
    bits = prbs.prbs7(prbs.SKIPPED_BITS + 2 * prbs.LENGTH)
    time = np.arange(0, (prbs.START_NS + (len(bits) + 3) * prbs.BIT_NS) * 1e-9, 50e-12)
    wave = 0.1 * model_runs.bit_wave(bits, time)
    percent, absolute, swing, _ = model_runs.opening(time, wave, bits)
    assert percent == pytest.approx(100, abs=1) and swing == pytest.approx(0.1, rel=0.01)
    percent, absolute, _, _ = model_runs.opening(time, -wave, bits)
    assert percent < 0 and absolute < 0


def test_overload_where_the_eye_closes_again():
    amplitudes = np.array([1e-6, 1e-5, 1e-4, 1e-3])
    largest, closes = model_runs.overload(amplitudes, [20, 95, 80, 40], 60)
    assert closes
    assert largest == pytest.approx(np.sqrt(1e-4 * 1e-3))
    largest, closes = model_runs.overload(amplitudes, [20, 95, 40, 80], 60)
    assert closes
    assert 1e-5 < largest < 1e-4


def test_overload_of_an_eye_open_at_the_top_is_a_bound():
    amplitudes = np.array([1e-6, 1e-5, 1e-4])
    assert model_runs.overload(amplitudes, [20, 90, 99], 60) == (1e-4, False)


def test_overload_rejects_bad_input():
    with pytest.raises(BadInput):
        model_runs.overload([1e-6, 1e-5], [10, 50], 60)
    with pytest.raises(BadInput):
        model_runs.overload([1e-5, 1e-6], [90, 90], 60)
    with pytest.raises(BadInput):
        model_runs.overload([1e-6, 1e-5], [90, np.nan], 60)
    with pytest.raises(BadInput):
        model_runs.overload([1e-6, 1e-5, 1e-4], [90, 90], 60)


def test_link_opening_is_the_worst_of_a_link_s_signals():
    fractions = model_runs.THRESHOLD_SWEEP
    openings = [10 * index for index in range(len(fractions))]
    assert model_runs.link_opening(fractions, openings) == 60
    assert model_runs.link_opening(fractions, openings[::-1]) == 0
    with pytest.raises(BadInput):
        model_runs.link_opening([0.1, 1, 2], [10, 20, 30])


def test_threshold_points_carry_each_spread():
    points = model_runs.threshold_points(45e-6, 20e-6)
    assert points["up_hi"] == ("hi", 45e-6)
    assert points["top_hi"][1] == pytest.approx(54.5e-6)
    assert points["bottom_lo"] == ("lo", pytest.approx(4.8e-6))
