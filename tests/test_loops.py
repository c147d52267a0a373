import shutil

import numpy as np
import pytest

from malor import loops
from malor.data import BadInput
from postrun import run_values

FREQUENCY = np.logspace(7, 11, 1201)
MODE_FREQUENCY = np.r_[FREQUENCY[FREQUENCY < 40e9], 40e9]


def write(path, frequency, **vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency]
    for values in vectors.values():
        columns += [np.real(values), np.imag(values)]
    np.savetxt(path, np.array(columns).T, fmt="%.12e", header=" ".join(names), comments="")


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


def resonant_gain(peak, at_hz, quality=5.0, frequency=FREQUENCY):
    """A band-pass response that reaches `peak` at zero phase at `at_hz`."""
    ratio = frequency / at_hz
    return peak / (1 + 1j * quality * (ratio - 1 / ratio))


def node(quality, at_hz, resistance=50.0):
    """Driving point of a parallel resonance; a negative quality puts its poles in the right half-plane."""
    s, pole = 2j * np.pi * FREQUENCY, 2 * np.pi * at_hz
    return 2.0 + resistance * (s * pole / abs(quality)) / (s**2 + s * pole / quality + pole**2)


def with_frequency(run, frequency):
    return dict(run, frequency=frequency)


def make_pair(folder, stem, voltage, current):
    frequency = FREQUENCY if voltage["v_return"].size == FREQUENCY.size else MODE_FREQUENCY
    write(folder / f"{stem}_v.txt", frequency, **voltage)
    write(folder / f"{stem}_i.txt", frequency, **current)


def break_runs(peak, node_impedance=None):
    """Runs at one break whose source node, seen from the current run, is a plain R + L unless given."""
    voltage, current = injections(-resonant_gain(peak, 12e9), 400.0, 5.0 + 0 * FREQUENCY)
    if node_impedance is None:
        node_impedance = 5.0 + 2j * np.pi * FREQUENCY * 0.1e-9
    current["v_return"] = current["v_forward"] = node_impedance
    return voltage, current


def mode_runs(peak):
    return injections(-resonant_gain(peak, 20e9, frequency=MODE_FREQUENCY), 400.0, 5.0 + 0 * MODE_FREQUENCY)


def fill_one(folder, range_name, network, break_peak, mode_peak, input_q=1.2):
    prefix = f"loops_{range_name}_{network}"
    for name in loops.BREAKS:
        make_pair(folder, f"{prefix}_{name}", *break_runs(break_peak))
    for tia in loops.TIAS:
        for mode in loops.MODES:
            make_pair(folder, f"{prefix}_{tia}_mode{mode}", *mode_runs(mode_peak))
    for name in loops.INPUTS:
        write(folder / f"{prefix}_{name}.txt", FREQUENCY, z=node(input_q, 35e9))


def fill(folder):
    """A whole run: 0.3 and 0.1 at breaks and modes of the single return, 0.6 and 0.2 on the split one, and
    input resonances of Q 1.2 at 35 GHz."""
    for range_name in loops.RANGES:
        fill_one(folder, range_name, "single", 0.3, 0.1)
        fill_one(folder, range_name, "split", 0.6, 0.2)
    omega = 2 * np.pi * FREQUENCY
    write(folder / "loops_return.txt", FREQUENCY, z_single=omega * 0.22e-9 * (1 / 30 + 1j),
          z_split=omega * 0.44e-9 * (1 / 30 + 1j))


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    folder = tmp_path_factory.mktemp("design")
    fill(folder)
    return folder


@pytest.fixture
def copy(design, tmp_path):
    target = tmp_path / "run"
    shutil.copytree(design, target)
    return target


def run_main(folder):
    return run_values("loops", folder, "single", "split", "returns")


def test_one_network_at_a_time(copy):
    """The split return's testbench reads its own figures and no return Q, and a run naming no network fails."""
    done, values = run_values("loops", copy, "split")
    assert done.returncode == 0, done.stderr
    assert max(values["finger_t_split"]) == pytest.approx(0.6 * 400 / 405, rel=0.03)
    assert "finger_t" not in values and "return_q" not in values
    done, _ = run_values("loops", copy)
    assert done.returncode != 0 and "return network" in done.stderr


@pytest.mark.parametrize("named, other", [("hi", "lo"), ("lo", "hi")])
def test_one_range_reads_only_its_own_runs(copy, named, other):
    """A range's testbench needs only its own files, and a worse loop in the other range's files is not read."""
    fill_one(copy, other, "single", 0.45, 0.1)
    for path in copy.glob(f"loops_{other}_single_*"):
        if "m1_v" in path.name:
            path.unlink()
    done, values = run_values("loops", copy, "single", named)
    assert done.returncode == 0, done.stderr
    assert len(values["finger_t"]) == 1 and values["finger_t"][0] == pytest.approx(0.3 * 400 / 405, rel=0.03)
    assert f"finger_t_{other}_breaks" not in values and "return_q" not in values


def test_loop_gain_matches_a_known_unilateral_loop():
    gain = 3.0 * np.exp(-1j * FREQUENCY / 5e9)
    forward, returning = 400.0 + 0 * FREQUENCY, 20.0 + 2j * np.pi * FREQUENCY * 0.3e-9
    voltage, current = injections(gain, forward, returning)
    found = loops.loop_gain(voltage, current)
    assert np.allclose(found, -gain * forward / (forward + returning), rtol=1e-9)


@pytest.mark.parametrize("peak", [0.3, 0.8])
def test_worst_crossing_reads_the_peak(peak):
    voltage, current = break_runs(peak)
    found = loops.finger_figure(with_frequency(voltage, FREQUENCY), with_frequency(current, FREQUENCY))
    assert found == pytest.approx(peak * 400 / 405, rel=0.02)


def test_crossing_with_negative_real_part_is_not_at_risk():
    voltage, current = injections(resonant_gain(0.8, 12e9), 400.0, 5.0 + 0 * FREQUENCY)
    assert loops.worst_crossing(loops.loop_gain(voltage, current)) == 0.0


@pytest.mark.parametrize("order", [(0.2, 0.45), (0.45, 0.2)])
def test_worst_of_two_crossings_in_both_orders(order):
    gain = -(resonant_gain(order[0], 2e9, 20) + resonant_gain(order[1], 25e9, 20))
    voltage, current = injections(gain, 400.0, 5.0 + 0 * FREQUENCY)
    found = loops.finger_figure(with_frequency(voltage, FREQUENCY), with_frequency(current, FREQUENCY))
    assert found == pytest.approx(max(order) * 400 / 405, rel=0.03)


def test_crossing_above_40_ghz_is_not_judged():
    voltage, current = injections(-resonant_gain(0.8, 60e9, 20), 400.0, 5.0 + 0 * FREQUENCY)
    found = loops.finger_figure(with_frequency(voltage, FREQUENCY), with_frequency(current, FREQUENCY))
    assert found < 0.1


def test_passive_reciprocal_break_has_no_loop_gain():
    """A break through passive parts alone returns nothing, however the two sides load each other."""
    omega = 2 * np.pi * FREQUENCY
    shunt_a, shunt_b, series = 1 / (300 + 1j * omega * 1e-9), 1 / 50 + 1j * omega * 20e-15, 1 / (2 + 1j * omega * 0.2e-9)
    y11, y12, y21, y22 = shunt_a + series, -series, -series, shunt_b + series
    v_return = -(y12 + y22) / (y11 + y12 + y21 + y22)
    voltage = dict(v_return=v_return, v_forward=v_return + 1, i_break=-(y21 * v_return + y22 * (v_return + 1)))
    v_joint = 1 / (y11 + y12 + y21 + y22)
    current = dict(v_return=v_joint, v_forward=v_joint, i_break=-(y21 + y22) * v_joint)
    assert np.max(np.abs(loops.loop_gain(voltage, current))) < 1e-9


def test_main_prints_every_view_of_both_ranges(copy):
    done, values = run_main(copy)
    assert done.returncode == 0, done.stderr
    assert np.allclose(values["finger_t"], 0.3 * 400 / 405, rtol=0.02) and len(values["finger_t"]) == 2
    assert np.allclose(values["finger_t_split"], 0.6 * 400 / 405, rtol=0.02)
    assert values["finger_t_lo_modes"] == pytest.approx([0.1 * 400 / 405], rel=0.03)
    assert values["node_q"] == pytest.approx([1.2, 1.2], rel=0.03)
    assert values["node_q_hi_ghz"] == pytest.approx([35.0], rel=0.01)
    assert values["return_q_single_100ghz"] == pytest.approx([30.0])
    assert len(values["return_q"]) == 8


@pytest.mark.parametrize("peaks", [(0.05, 0.4), (0.4, 0.05)])
def test_worst_of_breaks_and_modes_in_both_orders(copy, peaks):
    """A mode that all fingers share reads far higher than any single break, and the reverse."""
    fill_one(copy, "lo", "single", *peaks)
    done, values = run_main(copy)
    assert done.returncode == 0, done.stderr
    assert max(values["finger_t"]) == pytest.approx(max(peaks) * 400 / 405, rel=0.03)


def test_unstable_input_pair_reads_one(copy):
    write(copy / "loops_lo_single_idum.txt", FREQUENCY, z=node(-40.0, 35e9))
    done, values = run_main(copy)
    assert done.returncode == 0, done.stderr
    assert max(values["finger_t"]) == 1.0 and max(values["finger_t_split"]) < 1.0
    assert min(values["node_q"]) == pytest.approx(-40.0, rel=0.03)


def test_ringing_source_node_sets_node_q(copy):
    voltage, current = break_runs(0.3, node(300.0, 33e9))
    make_pair(copy, "loops_hi_split_r5", voltage, current)
    done, values = run_main(copy)
    assert done.returncode == 0, done.stderr
    assert values["node_q_split"][0] == pytest.approx(300.0, rel=0.03)
    assert values["node_q_split"][1] == pytest.approx(1.2, rel=0.03)
    assert max(values["finger_t_split"]) < 1.0


@pytest.mark.parametrize("missing", ["loops_lo_split_r8_i.txt", "loops_hi_single_m_mode7_v.txt",
                                     "loops_lo_single_idum.txt", "loops_return.txt"])
def test_missing_file_fails(copy, missing):
    (copy / missing).unlink()
    done, _ = run_main(copy)
    assert done.returncode != 0 and "missing" in done.stderr


def test_garbled_file_fails(copy):
    path = copy / "loops_hi_single_m3_v.txt"
    path.write_text(path.read_text().replace("e", "x", 40))
    done, _ = run_main(copy)
    assert done.returncode != 0


def test_wrong_pattern_fails(copy):
    voltage, current = mode_runs(0.1)
    voltage["v_forward"] = voltage["v_forward"] * 0.98
    make_pair(copy, "loops_lo_split_r_mode3", voltage, current)
    done, _ = run_main(copy)
    assert done.returncode != 0 and "not one volt" in done.stderr


def test_break_that_stops_at_40_ghz_fails(tmp_path):
    voltage, current = break_runs(0.3)
    keep = FREQUENCY <= 40e9
    write(tmp_path / "loops_hi_single_m1_v.txt", FREQUENCY[keep], **{k: v[keep] for k, v in voltage.items()})
    write(tmp_path / "loops_hi_single_m1_i.txt", FREQUENCY[keep], **{k: v[keep] for k, v in current.items()})
    with pytest.raises(BadInput):
        loops.read_pair(tmp_path, "loops_hi_single_m1", loops.NODE_HZ)


def test_sparse_sweep_fails(tmp_path):
    voltage, current = break_runs(0.3)
    write(tmp_path / "loops_hi_single_m1_v.txt", FREQUENCY[::2], **{k: v[::2] for k, v in voltage.items()})
    write(tmp_path / "loops_hi_single_m1_i.txt", FREQUENCY[::2], **{k: v[::2] for k, v in current.items()})
    with pytest.raises(BadInput):
        loops.read_pair(tmp_path, "loops_hi_single_m1", loops.NODE_HZ)
