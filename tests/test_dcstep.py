import numpy as np
import pytest

from malor import dcstep
from malor.data import BadInput
from postrun import bad_inputs_fail, run_post

TIME = np.arange(0, 18e-6, 10e-9)
EVENT = dcstep.EVENT_US * 1e-6
JUMP = 15e-3


def recovery(undershoot, period=4e-6):
    """Step response of S = 1/(1 + L) for an integrator and one more pole: its first minimum is -undershoot."""
    ratio = -np.log(undershoot) / np.pi
    omega = 2 * np.pi / period
    since = np.clip(TIME - EVENT, 0, None)
    shape = np.exp(-ratio * omega * since) * (np.cos(omega * since) + ratio * np.sin(omega * since))
    return np.where(TIME >= EVENT, shape, 0.0)


def lobe(centre, width=0.3e-6):
    return np.exp(-(((TIME - centre) / width) ** 2))


def settle(jump, time_constant, offset=2e-3):
    since = np.clip(TIME - EVENT, 0, None)
    return offset + np.where(TIME >= EVENT, jump * np.exp(-since / time_constant), 0.0)


def write(folder, **waves):
    names = ["step_hi", "step_lo", "toggle_hl", "toggle_lh"]
    columns = [waves.get(name, JUMP * recovery(0.05)) for name in names]
    rows = np.column_stack([TIME] + columns)
    (folder / "dcstep.txt").write_text(
        "time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def run(folder):
    return run_post("dcstep", folder)


# UNDERSHOOT
@pytest.mark.parametrize("undershoot", [0.08, 0.2])
@pytest.mark.parametrize("sign", [1, -1])
def test_known_undershoot(undershoot, sign):
    percent, time_constant = dcstep.recovery(TIME, sign * JUMP * recovery(undershoot))
    assert percent == pytest.approx(100 * undershoot, abs=0.5)
    assert 0.1e-6 < time_constant < 1e-6


def test_clean_first_order_recovery_reads_zero():
    since = np.clip(TIME - EVENT, 0, None)
    percent, time_constant = dcstep.recovery(TIME, np.where(TIME >= EVENT, JUMP * np.exp(-since / 1.5e-6), 0.0))
    assert percent == 0
    assert time_constant == pytest.approx(1.5e-6, rel=0.05)


def test_output_that_never_returns_reads_100():
    assert dcstep.recovery(TIME, np.where(TIME >= EVENT, JUMP, 0.0))[0] == dcstep.FAILED


def test_wrong_sign_runaway_reads_100():
    since = np.clip(TIME - EVENT, 0, None)
    runaway = np.where(TIME >= EVENT, np.minimum(JUMP * np.exp(since / 1.5e-6), 0.6), 0.0)
    assert dcstep.recovery(TIME, runaway)[0] == dcstep.FAILED
    assert dcstep.recovery(TIME, -runaway)[0] == dcstep.FAILED


def test_recovery_too_slow_for_the_run_reads_100():
    since = np.clip(TIME - EVENT, 0, None)
    assert dcstep.recovery(TIME, np.where(TIME >= EVENT, JUMP * np.exp(-since / 4e-6), 0.0))[0] == dcstep.FAILED


def test_overshoot_the_other_way_after_a_falling_step():
    wave = -JUMP * recovery(0.12)
    assert wave[TIME > EVENT].min() < 0 < wave.max()
    assert dcstep.recovery(TIME, wave)[0] == pytest.approx(12, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.12, 0.05), (0.05, 0.12)])
def test_deepest_lobe_is_taken_in_either_order(first, second):
    wave = JUMP * (recovery(first, period=2e-6) - second * lobe(9e-6))
    assert dcstep.recovery(TIME, wave)[0] == pytest.approx(100 * max(first, second), abs=0.5)


# RECOVERY AFTER A RANGE CHANGE
def test_settling_time_of_a_known_decay():
    # 40 mV to 1 mV at 1.5 us takes 1.5 ln 40 us
    found = dcstep.settling(TIME, settle(-40e-3, 1.5e-6))
    assert found * 1e6 == pytest.approx(1.5 * np.log(40), abs=0.05)


@pytest.mark.parametrize("early, late", [(30e-3, 3e-3), (3e-3, 30e-3)])
def test_last_excursion_sets_the_settling_time(early, late):
    wave = settle(0.0, 1e-6) + early * lobe(2e-6) - late * lobe(7e-6)
    found = dcstep.settling(TIME, wave)
    crossing = 7e-6 + 0.3e-6 * np.sqrt(np.log(late / 1e-3))
    assert found == pytest.approx(crossing - EVENT, abs=20e-9)


def test_unsettled_run_reads_its_whole_length():
    since = np.clip(TIME - EVENT, 0, None)
    assert dcstep.settling(TIME, 10e-3 * np.cos(since / 1e-6)) == pytest.approx(TIME[-1] - EVENT)


# WHOLE RUN
@pytest.mark.parametrize("high, low", [(0.08, 0.2), (0.2, 0.08)])
def test_main_prints_both_ranges_in_order(tmp_path, high, low):
    write(tmp_path, step_hi=JUMP * recovery(high), step_lo=3 * JUMP * recovery(low),
          toggle_hl=settle(14e-3, 1e-6), toggle_lh=settle(-40e-3, 2e-6))
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    undershoots = [value for name, value in values if name == "undershoot_pct"]
    assert undershoots == pytest.approx([100 * high, 100 * low], abs=0.5)
    found = dict(values)
    assert found["recover_hi_to_lo_us"] == pytest.approx(np.log(14), abs=0.05)
    assert found["recover_lo_to_hi_us"] == pytest.approx(2 * np.log(40), abs=0.05)


def test_missing_and_garbled_files_fail(tmp_path):
    bad_inputs_fail("dcstep", tmp_path, "dcstep.txt", ("dcstep_garbled.txt", "dcstep_no_toggles.txt"))


def test_run_that_ends_before_the_event_fails():
    early = TIME < EVENT
    with pytest.raises(BadInput):
        dcstep.recovery(TIME[early], JUMP * recovery(0.08)[early])
    with pytest.raises(BadInput):
        dcstep.settling(TIME[TIME < EVENT + 1e-6], settle(-40e-3, 1e-6)[TIME < EVENT + 1e-6])
