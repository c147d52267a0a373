import subprocess
import sys

import numpy as np
import pytest

from malor import loops
from malor.data import BadInput

FREQUENCY = np.logspace(7, np.log10(40e9), 1200)


def write(path, frequency, **vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency]
    for values in vectors.values():
        columns += [np.real(values), np.imag(values)]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T)
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def injections(gain, forward_impedance, return_impedance):
    """Both runs of a unilateral loop: the return side is a source -gain * v(forward) behind return_impedance.

    Its loop gain with +1 as the critical point is -gain * Zf / (Zf + Zr).
    """
    forward_admittance, return_admittance = 1 / forward_impedance, 1 / return_impedance
    y11, y12, y21, y22 = return_admittance, gain * return_admittance, 0 * gain, forward_admittance
    # voltage run: v(forward) - v(return) = 1, no current leaves the break
    v_return = -(y12 + y22) / (y11 + y12 + y21 + y22)
    v_forward = v_return + 1
    into_forward_v = y21 * v_return + y22 * v_forward
    # current run: both sides at one voltage, 1 A in
    v_joint = 1 / (y11 + y12 + y21 + y22)
    into_forward_i = (y21 + y22) * v_joint
    voltage = dict(v_return=v_return, v_forward=v_forward, i_break=-into_forward_v)
    current = dict(v_return=v_joint, v_forward=v_joint, i_break=-into_forward_i)
    return voltage, current


def resonant_gain(peak, at_hz, quality=5.0):
    """A band-pass response that reaches `peak` at zero phase at `at_hz`."""
    ratio = FREQUENCY / at_hz
    return peak / (1 + 1j * quality * (ratio - 1 / ratio))


def make_break(folder, network, name, voltage, current):
    write(folder / f"loops_{network}_{name}_v.txt", FREQUENCY, **voltage)
    write(folder / f"loops_{network}_{name}_i.txt", FREQUENCY, **current)


def test_loop_gain_matches_a_known_unilateral_loop():
    gain = 3.0 * np.exp(-1j * FREQUENCY / 5e9)
    forward, returning = 400.0 + 0 * FREQUENCY, 20.0 + 2j * np.pi * FREQUENCY * 0.3e-9
    voltage, current = injections(gain, forward, returning)
    table_v = dict(voltage, frequency=FREQUENCY)
    found = loops.loop_gain(table_v, current)
    assert np.allclose(found, -gain * forward / (forward + returning), rtol=1e-9)


@pytest.mark.parametrize("peak", [0.3, 0.8])
def test_worst_crossing_reads_the_peak(peak):
    voltage, current = injections(-resonant_gain(peak, 12e9), 400.0, 5.0 + 0 * FREQUENCY)
    found = loops.finger_figure(dict(voltage, frequency=FREQUENCY), current)
    assert found == pytest.approx(peak * 400 / 405, rel=0.02)


def test_crossing_with_negative_real_part_is_not_at_risk():
    voltage, current = injections(resonant_gain(0.8, 12e9), 400.0, 5.0 + 0 * FREQUENCY)
    gain = loops.loop_gain(dict(voltage, frequency=FREQUENCY), current)
    assert loops.worst_crossing(gain, FREQUENCY) == 0.0


@pytest.mark.parametrize("order", [(0.2, 0.45), (0.45, 0.2)])
def test_worst_of_two_crossings_in_both_orders(order):
    gain = -(resonant_gain(order[0], 2e9, 20) + resonant_gain(order[1], 25e9, 20))
    voltage, current = injections(gain, 400.0, 5.0 + 0 * FREQUENCY)
    found = loops.finger_figure(dict(voltage, frequency=FREQUENCY), current)
    assert found == pytest.approx(max(order) * 400 / 405, rel=0.03)


def series_run(resistance):
    omega = 2 * np.pi * FREQUENCY
    impedance = resistance + 1j * (omega * 0.2e-9 - 1 / (omega * 0.5e-12))
    return dict(frequency=FREQUENCY, i_break=-1 / impedance)


def test_series_resonance_with_negative_resistance_reads_one():
    assert loops.negative_resonance(loops.series_impedance(series_run(-5.0)), FREQUENCY)
    assert not loops.negative_resonance(loops.series_impedance(series_run(5.0)), FREQUENCY)


def test_shared_mode_that_break_gain_misses_is_flagged(tmp_path):
    """Seven closed fingers of a shared mode with total gain 1.6 leave T = -0.5 at one break."""
    voltage, current = injections(0.5 + 0 * FREQUENCY, 400.0, 5.0 + 0 * FREQUENCY)
    voltage["i_break"] = series_run(-3.0)["i_break"]
    assert loops.finger_figure(dict(voltage, frequency=FREQUENCY), current) >= 1.0


def full_folder(folder, peak_single=0.3, peak_split=0.6):
    for network, peak in (("single", peak_single), ("split", peak_split)):
        for name in loops.BREAKS:
            voltage, current = injections(-resonant_gain(peak, 12e9), 400.0, 5.0 + 0 * FREQUENCY)
            make_break(folder, network, name, voltage, current)
    omega = 2 * np.pi * FREQUENCY
    write(folder / "loops_return.txt", FREQUENCY, z_single=omega * 0.22e-9 * (1 / 30 + 1j),
          z_split=omega * 0.44e-9 * (1 / 30 + 1j))


def run_main(folder):
    return subprocess.run([sys.executable, "-m", "malor.loops", str(folder)], capture_output=True, text=True)


def test_main_prints_each_break_and_the_return_q(tmp_path):
    full_folder(tmp_path)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    single = [float(line.split("=")[1]) for line in lines if line.startswith("finger_t =")]
    split = [float(line.split("=")[1]) for line in lines if line.startswith("finger_t_split =")]
    assert len(single) == 16 and len(split) == 16
    assert np.allclose(single, 0.3 * 400 / 405, rtol=0.02)
    assert np.allclose(split, 0.6 * 400 / 405, rtol=0.02)
    assert "return_q_single_10ghz = 30" in done.stdout


def test_missing_break_fails(tmp_path):
    full_folder(tmp_path)
    (tmp_path / "loops_split_r8_i.txt").unlink()
    done = run_main(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr


def test_garbled_file_fails(tmp_path):
    full_folder(tmp_path)
    path = tmp_path / "loops_single_m3_v.txt"
    path.write_text(path.read_text().replace("e", "x", 40))
    assert run_main(tmp_path).returncode != 0


def test_short_sweep_fails(tmp_path):
    voltage, current = injections(-resonant_gain(0.3, 12e9), 400.0, 5.0 + 0 * FREQUENCY)
    keep = FREQUENCY < 20e9
    write(tmp_path / "loops_single_m1_v.txt", FREQUENCY[keep], **{k: v[keep] for k, v in voltage.items()})
    write(tmp_path / "loops_single_m1_i.txt", FREQUENCY[keep], **{k: v[keep] for k, v in current.items()})
    with pytest.raises(BadInput):
        loops.read_break(tmp_path, "single", "m1")


def test_passive_reciprocal_break_has_no_loop_gain():
    """A break through passive parts alone returns nothing, however the two sides load each other."""
    omega = 2 * np.pi * FREQUENCY
    shunt_a, shunt_b, series = 1 / (300 + 1j * omega * 1e-9), 1 / 50 + 1j * omega * 20e-15, 1 / (2 + 1j * omega * 0.2e-9)
    y11, y12, y21, y22 = shunt_a + series, -series, -series, shunt_b + series
    v_return = -(y12 + y22) / (y11 + y12 + y21 + y22)
    voltage = dict(frequency=FREQUENCY, v_return=v_return, v_forward=v_return + 1,
                   i_break=-(y21 * v_return + y22 * (v_return + 1)))
    v_joint = 1 / (y11 + y12 + y21 + y22)
    current = dict(v_return=v_joint, v_forward=v_joint, i_break=-(y21 + y22) * v_joint)
    assert np.max(np.abs(loops.loop_gain(voltage, current))) < 1e-9
