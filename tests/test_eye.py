import subprocess
import sys

import numpy as np
import pytest

from malor import eye, prbs
from malor.data import BadInput

BITS = prbs.pattern()
TIME = np.arange(0, (prbs.START_NS + (len(BITS) + 2) * prbs.BIT_NS) * 1e-9, 5e-12)


def drive():
    corners = prbs.pwl_points(BITS)
    return np.interp(TIME, [ns * 1e-9 for ns, _ in corners], [level for _, level in corners])


def low_pass(signal, time_constant):
    out, step = np.empty_like(signal), TIME[1] - TIME[0]
    out[0], weight = signal[0], step / time_constant
    for index in range(1, len(signal)):
        out[index] = out[index - 1] + weight * (signal[index] - out[index - 1])
    return out


def expected(time_constant):
    """First-order eye sampled at the end of a bit: a lone one reaches 1 - e^-T/tau, a lone zero falls to e^-T/tau."""
    residue = np.exp(-(prbs.BIT_NS - prbs.EDGE_NS / 2) / time_constant)
    return 100 * (1 - 2 * residue)


@pytest.mark.parametrize("time_constant", [0.5, 1.0])
def test_first_order_eye(time_constant):
    percent, _ = eye.eye_opening(TIME, 0.02 * low_pass(drive(), time_constant * 1e-9), BITS)
    assert percent == pytest.approx(expected(time_constant), abs=2.0)


def test_delay_moves_the_phase_not_the_opening():
    signal = low_pass(drive(), 0.5e-9)
    plain, plain_phase = eye.eye_opening(TIME, signal, BITS)
    late, late_phase = eye.eye_opening(np.r_[0, TIME + 0.7e-9], np.r_[signal[0], signal], BITS)
    assert late == pytest.approx(plain, abs=1.0)
    assert late_phase - plain_phase == pytest.approx(0.7, abs=0.05)


def test_inverted_eye_reads_closed():
    percent, _ = eye.eye_opening(TIME, -low_pass(drive(), 0.5e-9), BITS)
    assert percent < 0


@pytest.mark.parametrize("which", [0, -1])
def test_one_weak_one_sets_the_opening_wherever_it_is(which):
    signal = low_pass(drive(), 0.3e-9)
    ones = [index for index, bit in enumerate(BITS) if bit and index >= prbs.SKIPPED_BITS]
    begin = (prbs.START_NS + ones[which] * prbs.BIT_NS) * 1e-9
    signal = signal - 0.3 * ((TIME > begin) & (TIME < begin + 1.5 * prbs.BIT_NS * 1e-9))
    percent, _ = eye.eye_opening(TIME, signal, BITS)
    assert percent == pytest.approx(70, abs=3)


@pytest.mark.parametrize("shift", [0.1, -0.1, 0.25, -0.25])
def test_shifted_eye_closes_about_zero_from_either_side(shift):
    """drive() swings +-1/2, so a first-order eye shifted by `shift` keeps its opening but loses 2 |shift| of
    its swing about 0 V, whichever side the shift is on."""
    signal = 0.05 * (low_pass(drive(), 0.5e-9) + shift)
    percent, _, about_zero = eye.eye_openings(TIME, signal, BITS)
    assert percent == pytest.approx(expected(0.5), abs=2.0)
    assert about_zero == pytest.approx(expected(0.5) - 200 * abs(shift), abs=2.0)


def test_centred_eye_is_as_open_about_zero():
    percent, _, about_zero = eye.eye_openings(TIME, 0.05 * low_pass(drive(), 0.5e-9), BITS)
    assert about_zero == pytest.approx(percent, abs=1.0)


def test_eye_beside_zero_reads_closed_about_zero():
    _, _, about_zero = eye.eye_openings(TIME, 0.05 * (low_pass(drive(), 0.5e-9) + 0.6), BITS)
    assert about_zero < 0


def write(path, time, vdiff):
    path.write_text("time vdiff\n" + "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, vdiff)) + "\n")


def test_main_reads_both_ranges(tmp_path):
    write(tmp_path / "eye_hi.txt", TIME[::4], 0.05 * low_pass(drive(), 0.5e-9)[::4])
    write(tmp_path / "eye_lo.txt", TIME[::4], 0.1 * low_pass(drive(), 1.0e-9)[::4])
    done = subprocess.run([sys.executable, "-m", "malor.eye", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["eye_hi_pct"]) == pytest.approx(expected(0.5), abs=2.5)
    assert float(values["eye_lo_pct"]) == pytest.approx(expected(1.0), abs=2.5)
    assert float(values["eye_hi_zero_pct"]) == pytest.approx(expected(0.5), abs=2.5)
    assert float(values["eye_lo_zero_pct"]) == pytest.approx(expected(1.0), abs=2.5)


def test_short_missing_and_garbled_fail(tmp_path):
    with pytest.raises(BadInput):
        eye.eye_opening(TIME[: len(TIME) // 2], drive()[: len(TIME) // 2], BITS)
    write(tmp_path / "eye_hi.txt", TIME[::4], drive()[::4])
    done = subprocess.run([sys.executable, "-m", "malor.eye", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "eye_lo.txt is missing" in done.stderr
    (tmp_path / "eye_lo.txt").write_text("time vdiff\n0 1\n1e-9 one\n2e-9 3\n")
    done = subprocess.run([sys.executable, "-m", "malor.eye", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


# CROSSING JITTER
def late_edges(rise_late_ps, fall_late_ps):
    """Linear edges, each edge delayed by its own fixed amount, so the crossings at 0 V split by the difference."""
    corners, level = [(0.0, -0.5)], -0.5
    for index, bit in enumerate(BITS):
        new = 0.5 if bit else -0.5
        if new != level:
            late = (rise_late_ps if bit else fall_late_ps) * 1e-3
            begin = prbs.START_NS + index * prbs.BIT_NS + late
            corners += [(begin, level), (begin + prbs.EDGE_NS, new)]
            level = new
    return 0.05 * np.interp(TIME, [ns * 1e-9 for ns, _ in corners], [value for _, value in corners])


@pytest.mark.parametrize("rise, fall", [(40, 10), (10, 40)])
def test_split_edges_give_their_difference(rise, fall):
    assert eye.crossing_jitter(TIME, late_edges(rise, fall), BITS) == pytest.approx(30, abs=2)


def test_equal_edges_give_no_jitter():
    assert eye.crossing_jitter(TIME, late_edges(25, 25), BITS) == pytest.approx(0, abs=2)


@pytest.mark.parametrize("time_constant", [0.5, 0.7])
def test_first_order_jitter(time_constant):
    """The earliest crossing starts from a level short of its final value by e^-T/tau, so the spread is
    -tau ln(1 - e^-T/tau)."""
    residue = np.exp(-prbs.BIT_NS / time_constant)
    expected_ps = -1e3 * time_constant * np.log(1 - residue)
    measured = eye.crossing_jitter(TIME, low_pass(drive(), time_constant * 1e-9), BITS)
    assert measured == pytest.approx(expected_ps, rel=0.1)


def test_inverted_eye_has_no_crossings_of_its_edges():
    with pytest.raises(BadInput):
        eye.crossing_jitter(TIME, -late_edges(0, 0), BITS)


def test_short_waveform_fails_jitter():
    with pytest.raises(BadInput):
        eye.crossing_jitter(TIME[: len(TIME) // 2], late_edges(0, 0)[: len(TIME) // 2], BITS)


def skewed(rise_constant, fall_constant):
    """A first-order lag whose time constant depends on the sense of the edge."""
    signal = drive()
    out, step = np.empty_like(signal), TIME[1] - TIME[0]
    out[0] = signal[0]
    for index in range(1, len(signal)):
        time_constant = rise_constant if signal[index] > out[index - 1] else fall_constant
        out[index] = out[index - 1] + step / time_constant * (signal[index] - out[index - 1])
    return out


@pytest.mark.parametrize("rise, fall", [(0.1e-9, 0.2e-9), (0.2e-9, 0.1e-9)])
def test_edges_of_a_first_order_lag(rise, fall):
    signal = 0.05 * skewed(rise, fall)
    _, phase = eye.eye_opening(TIME, signal, BITS)
    measured_rise, measured_fall = eye.edges(TIME, signal, BITS, phase)
    # 20 to 80% of a first-order step takes ln(4) time constants, after the input's own 100 ps ramp
    assert measured_rise == pytest.approx(np.log(4) * rise, rel=0.25)
    assert measured_fall == pytest.approx(np.log(4) * fall, rel=0.25)
    assert (measured_fall > measured_rise) == (fall > rise)


def test_edges_reject_an_inverted_or_flat_eye():
    signal = 0.05 * skewed(0.1e-9, 0.1e-9)
    with pytest.raises(BadInput):
        eye.edges(TIME, -signal, BITS, 1.0)
    with pytest.raises(BadInput):
        eye.edges(TIME, np.zeros_like(signal), BITS, 1.0)
    with pytest.raises(BadInput):
        eye.edges(TIME[:1], signal[:1], BITS, 1.0)
