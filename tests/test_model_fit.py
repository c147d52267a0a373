from pathlib import Path

import numpy as np
import pytest

from malor import model_bench, model_fit
from malor.data import BadInput

CASES = Path(__file__).parent / "cases" / "model"
FREQUENCY = np.logspace(3, 10, 281)
INPUT_RESISTANCE = 215.0


def synthetic(tz=4800.0, natural=600e6, quality=0.7, corner=100e3, loop_pole=2e6):
    return model_fit.model_response(FREQUENCY, tz, natural, quality, corner, loop_pole, INPUT_RESISTANCE)


# RESPONSE
def test_response_fit_recovers_known_parameters():
    result = model_fit.fit_response(FREQUENCY, synthetic(), INPUT_RESISTANCE)
    assert result.tz == pytest.approx(4800, rel=0.02)
    assert result.natural == pytest.approx(600e6, rel=0.02)
    assert result.quality == pytest.approx(0.7, rel=0.02)
    assert result.corner == pytest.approx(100e3, rel=0.02)
    assert result.loop_pole == pytest.approx(2e6, rel=0.02)


def test_response_fit_finds_a_shelf():
    response = model_fit.model_response(FREQUENCY, 4800.0, 600e6, 0.7, 100e3, 2e6, INPUT_RESISTANCE,
                                        shelf=0.04, shelf_corner=7e6)
    result = model_fit.fit_response(FREQUENCY, response, INPUT_RESISTANCE)
    assert result.shelf == pytest.approx(0.04, rel=0.2)
    assert result.shelf_corner == pytest.approx(7e6, rel=0.3)
    assert result.corner == pytest.approx(100e3, rel=0.05)


def test_response_fit_finds_no_shelf_where_there_is_none():
    assert abs(model_fit.fit_response(FREQUENCY, synthetic(), INPUT_RESISTANCE).shelf) < 0.005


def test_response_fit_follows_a_peaking_offset_loop():
    result = model_fit.fit_response(FREQUENCY, synthetic(corner=400e3, loop_pole=500e3), INPUT_RESISTANCE)
    assert result.corner == pytest.approx(400e3, rel=0.02)
    assert result.loop_pole == pytest.approx(500e3, rel=0.02)


def test_figures_follow_the_ac_testbench():
    middle, bandwidth, low = model_fit.figures(FREQUENCY, synthetic(natural=300e6, quality=0.5 ** 0.5, loop_pole=1e9))
    assert middle == pytest.approx(20 * np.log10(4800), abs=0.05)
    assert bandwidth == pytest.approx(300e6, rel=0.03)  # Butterworth pair, with the input pole far above
    assert low == pytest.approx(100e3, rel=0.03)


@pytest.mark.parametrize("order", [(300e6, 2e9), (2e9, 300e6)])
def test_real_poles_keep_their_assignment_in_either_order(order):
    natural, quality = model_fit.from_poles(*order)
    response = synthetic(natural=natural, quality=quality)
    result = model_fit.fit_response(FREQUENCY, response, INPUT_RESISTANCE, poles=order)
    dominant, second = result.poles
    assert dominant == pytest.approx(300e6, rel=0.03)
    assert second == pytest.approx(2e9, rel=0.03)


def test_pole_pair_and_its_inverse():
    assert model_fit.from_poles(1e8, 4e8) == pytest.approx(model_fit.from_poles(4e8, 1e8))
    assert model_fit.pole_pair(*model_fit.from_poles(4e8, 1e8)) == pytest.approx((1e8, 4e8))
    first, second = model_fit.pole_pair(1e9, 1.0)
    assert abs(first) == pytest.approx(1e9) and first.imag < 0 < second.imag


def test_response_fit_rejects_bad_input():
    good = synthetic()
    with pytest.raises(BadInput):
        model_fit.fit_response(FREQUENCY[:5], good[:5], INPUT_RESISTANCE)
    broken = good.copy()
    broken[100] = np.nan
    with pytest.raises(BadInput):
        model_fit.fit_response(FREQUENCY, broken, INPUT_RESISTANCE)
    flat = np.full(FREQUENCY.size, 4800.0 + 0j)
    with pytest.raises(BadInput):
        model_fit.fit_response(FREQUENCY, flat, INPUT_RESISTANCE)
    with pytest.raises(BadInput):
        model_fit.fit_response(FREQUENCY[::-1], good[::-1], INPUT_RESISTANCE)


# NOISE
def test_noise_fit_recovers_white_flicker_and_rising_parts():
    frequency = np.logspace(6, np.log10(300e6), 125)
    density = model_fit.noise_density(frequency, 3.3e-12, 2e-16, 1.4e-21)
    result = model_fit.fit_noise(frequency, density)
    assert result.white == pytest.approx(3.3e-12, rel=0.02)
    assert result.flicker == pytest.approx(2e-16, rel=0.02)
    assert result.slope == pytest.approx(1.4e-21, rel=0.02)
    assert result.voltage(290e-15) == pytest.approx(1.4e-21 / 290e-15, rel=0.02)


def test_noise_fit_of_white_and_rising_parts_alone():
    frequency = np.logspace(6, np.log10(300e6), 125)
    result = model_fit.fit_noise(frequency, model_fit.noise_density(frequency, 4e-12, 0, 2e-21))
    assert result.white == pytest.approx(4e-12, rel=0.02)
    assert result.slope == pytest.approx(2e-21, rel=0.02)
    assert result.flicker < 1e-3 * 4e-12**2 * 1e6


def test_noise_fit_rejects_bad_input():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(BadInput):
        model_fit.fit_noise(frequency, -np.ones(50) * 1e-12)
    with pytest.raises(BadInput):
        model_fit.fit_noise(frequency[:3], np.ones(3) * 1e-12)
    with pytest.raises(BadInput):
        model_fit.fit_noise(frequency, np.full(50, np.nan))


# SWING LIMITS
@pytest.mark.parametrize("limits", [(0.7, 0.5), (0.5, 0.7)])
def test_swing_fit_recovers_unequal_limits_in_either_order(limits):
    current = np.linspace(-240e-6, 260e-6, 41)
    output = model_fit.limited(current, 5500, 10e-6, *limits)
    result = model_fit.fit_swing(current, output)
    assert result.tz == pytest.approx(5500, rel=0.02)
    assert result.centre == pytest.approx(10e-6, abs=1e-6)
    assert (result.positive, result.negative) == pytest.approx(limits, rel=0.02)


def test_swing_fit_leaves_out_a_fold_back():
    current = np.linspace(-1.4e-3, 1.6e-3, 41)
    output = model_fit.limited(current, 850, 100e-6, 0.8, 0.6)
    folded = np.where(current > 1.0e-3, output - 400 * (current - 1.0e-3), output)
    result = model_fit.fit_swing(current, folded)
    assert (result.positive, result.negative) == pytest.approx((0.8, 0.6), rel=0.03)


def test_swing_fit_rejects_a_transfer_without_limits_or_sign():
    current = np.linspace(-100e-6, 100e-6, 41)
    with pytest.raises(BadInput):
        model_fit.fit_swing(current, 5000 * current)
    with pytest.raises(BadInput):
        model_fit.fit_swing(current, -model_fit.limited(current, 5000, 0, 0.5, 0.5))


# TESTBENCH INPUTS
def test_fit_needs_the_transistor_runs(tmp_path):
    with pytest.raises(BadInput):
        model_bench.fit(tmp_path, {})


def test_fit_rejects_a_garbled_run():
    with pytest.raises(BadInput):
        model_bench.fit(CASES / "garbled", {})


def test_held_cells_move_only_the_sink_gate():
    netlist = (CASES / "offset_loop.spice").read_text()
    text = model_bench.held_cells(netlist, (CASES / "fixture.spice").read_text(), "hi")
    assert "xsink iin hold_hi vss vss" in text
    assert "xcg ctl vss" in text
    assert ".subckt malor_offset_loop_held_hi" in text and ".subckt fixture_held_hi" in text
    assert "xofs outp outn iin idum rng vbo vdd vss malor_offset_loop_held_hi" in text
    assert "xafe iin outp outn rng iref vdd vss malor_afe_held_hi" in text


def test_held_cells_need_exactly_one_sink():
    parts = (CASES / "fixture.spice").read_text()
    with pytest.raises(BadInput):
        model_bench.held_cells((CASES / "two_sinks.spice").read_text(), parts, "hi")
    with pytest.raises(BadInput):
        model_bench.held_cells(parts, parts, "hi")


def test_log_values_need_every_figure():
    log = "tz_hi_dbohm         =  7.363374e+01\nbw_hi_mhz = 5.6657620000e+02\n meas ac bw_lo_hz failed!\n"
    assert model_bench.log_values(log, ["tz_hi_dbohm", "bw_hi_mhz"])["bw_hi_mhz"] == pytest.approx(566.5762)
    with pytest.raises(BadInput):
        model_bench.log_values(log, ["bw_lo_hz"])
