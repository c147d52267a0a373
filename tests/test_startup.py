import numpy as np
import pytest

from malor import startup
from malor.data import BadInput
from postrun import bad_inputs_fail, run_post

TIME = np.arange(0, 31e-6, 10e-9)
RAMP = startup.RAMP_US * 1e-6
SINCE = np.clip(TIME - RAMP, 0, None)
MEAN = 1.33


def decay(amplitude, time_constant, final=0.0):
    return final + amplitude * np.exp(-SINCE / time_constant)


def lobe(centre, width=0.3e-6):
    return np.exp(-(((TIME - centre) / width) ** 2))


def write(folder, **waves):
    names = ["diff_hi", "mean_hi", "diff_lo", "mean_lo"]
    columns = [waves[name] for name in names]
    rows = np.column_stack([TIME] + columns)
    (folder / "startup.txt").write_text(
        "time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def run(folder):
    return run_post("startup", folder)


# KNOWN ANSWERS
def test_differential_output_sets_the_time():
    # 50 mV to 2 mV at 2 us takes 2 ln 25 us, the mean 0.3 V to 10 mV at 1.5 us only 1.5 ln 30 us
    found = startup.settled(TIME, decay(50e-3, 2e-6, 0.3e-3), decay(0.3, 1.5e-6, MEAN))
    assert found * 1e6 == pytest.approx(2 * np.log(25), abs=0.02)


def test_mean_output_sets_the_time():
    # 50 mV to 2 mV at 1 us takes 1 ln 25 us, the mean 0.3 V to 10 mV at 3 us takes 3 ln 30 us
    found = startup.settled(TIME, decay(50e-3, 1e-6), decay(0.3, 3e-6, MEAN))
    assert found * 1e6 == pytest.approx(3 * np.log(30), abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_sign_of_the_excursion_does_not_matter(sign):
    found = startup.settled(TIME, decay(sign * 50e-3, 2e-6), decay(-sign * 0.3, 1e-6, MEAN))
    assert found * 1e6 == pytest.approx(2 * np.log(25), abs=0.02)


@pytest.mark.parametrize("early, late", [(30e-3, 5e-3), (5e-3, 30e-3)])
def test_last_excursion_sets_the_time(early, late):
    diff = decay(50e-3, 1e-6) + early * lobe(6e-6) - late * lobe(15e-6)
    found = startup.settled(TIME, diff, decay(0.3, 1e-6, MEAN))
    crossing = 15e-6 + 0.3e-6 * np.sqrt(np.log(late / startup.DIFF_BAND))
    assert found == pytest.approx(crossing - RAMP, abs=30e-9)


# NEVER SETTLED
def test_ringing_that_never_dies_reads_never():
    diff = 5e-3 * np.sin(2 * np.pi * SINCE / 3e-6)
    assert startup.settled(TIME, diff, decay(0.3, 1e-6, MEAN)) * 1e6 == startup.NEVER_US


def test_drifting_mean_reads_never():
    mean = MEAN + 20e-3 * SINCE / 1e-6
    assert startup.settled(TIME, decay(50e-3, 1e-6), mean) * 1e6 == startup.NEVER_US


@pytest.mark.parametrize("diff, mean", [(-0.4, MEAN), (0.4, MEAN), (0.0, 1.85), (0.0, 0.3)])
def test_output_latched_at_a_rail_reads_never(diff, mean):
    flat = np.ones_like(TIME)
    assert startup.settled(TIME, diff * flat, mean * flat) * 1e6 == startup.NEVER_US


# WHOLE RUN
@pytest.mark.parametrize("high, low", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_main_prints_high_then_low_range(tmp_path, high, low):
    write(tmp_path, diff_hi=decay(50e-3, high), mean_hi=decay(0.3, 1e-6, MEAN),
          diff_lo=decay(-50e-3, low, 1e-3), mean_lo=decay(0.3, 1e-6, 1.4))
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    settled = [value for name, value in values if name == "startup_settled_us"]
    assert settled == pytest.approx([high * 1e6 * np.log(25), low * 1e6 * np.log(25)], abs=0.02)
    found = dict(values)
    assert found["startup_diff_lo_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["startup_mean_lo_v"] == pytest.approx(1.4, abs=1e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    bad_inputs_fail("startup", tmp_path, "startup.txt", ("startup_garbled.txt", "startup_high_range_only.txt"))


def test_run_too_short_to_settle_fails():
    short = TIME < RAMP + 3e-6
    with pytest.raises(BadInput):
        startup.settled(TIME[short], decay(50e-3, 1e-6)[short], decay(0.3, 1e-6, MEAN)[short])
