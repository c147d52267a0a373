import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from malor import step
from malor.data import BadInput

CASES = Path(__file__).parent / "cases"
PHOTO_TIME = np.arange(0, 50e-9, 2e-12)
CM_TIME = np.arange(0, 3e-6, 0.2e-9)


def second_order(time, start, damping, frequency):
    """Unit step response of a second-order low pass starting at `start`."""
    t = np.clip(time - start, 0, None)
    omega = 2 * np.pi * frequency
    if damping < 1:
        damped = omega * np.sqrt(1 - damping**2)
        shape = np.cos(damped * t) + damping / np.sqrt(1 - damping**2) * np.sin(damped * t)
        return 1 - np.exp(-damping * omega * t) * shape
    fast, slow = omega * (damping + np.sqrt(damping**2 - 1)), omega * (damping - np.sqrt(damping**2 - 1))
    return 1 - (fast * np.exp(-slow * t) - slow * np.exp(-fast * t)) / (fast - slow)


def photo_step(damping, size=10e-3, droop=0.0):
    """Differential output: a step at 10 ns, with a linear droop after it such as the offset loop gives."""
    response = size * second_order(PHOTO_TIME, step.PHOTO_EVENT, damping, 1e9)
    return response - droop * size * np.clip(PHOTO_TIME - step.PHOTO_EVENT, 0, None) / 20e-9


def common_mode_step(damping, jump=6e-3, level=1.3):
    """Mean output: a fast jump at 100 ns, then the servo's second-order recovery to 5% of the jump."""
    t = np.clip(CM_TIME - step.CM_EVENT, 0, None)
    fast = jump * (1 - np.exp(-t / 0.3e-9))
    return level + fast - 0.95 * jump * second_order(CM_TIME, step.CM_EVENT, damping, 1e6)


def write(path, time, **columns):
    rows = np.column_stack([time] + list(columns.values()))
    text = " ".join(["time"] + list(columns)) + "\n"
    path.write_text(text + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "malor.step", str(folder)], capture_output=True, text=True)


# DIFFERENTIAL STEP
def test_damping_of_half_gives_its_textbook_overshoot():
    found = step.overshoot(PHOTO_TIME, photo_step(0.5), step.PHOTO_EVENT, step.PHOTO_SETTLED)
    assert found == pytest.approx(16.3, abs=0.3)


def test_lighter_damping_reads_more():
    found = step.overshoot(PHOTO_TIME, photo_step(0.3), step.PHOTO_EVENT, step.PHOTO_SETTLED)
    assert found == pytest.approx(100 * np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3**2)), abs=0.3)


def test_overdamped_step_reads_zero():
    assert step.overshoot(PHOTO_TIME, photo_step(1.5), step.PHOTO_EVENT, step.PHOTO_SETTLED) == 0.0


def test_negative_step_reads_its_own_direction():
    found = step.overshoot(PHOTO_TIME, photo_step(0.5, size=-10e-3), step.PHOTO_EVENT, step.PHOTO_SETTLED)
    assert found == pytest.approx(16.3, abs=0.3)


def test_offset_loop_droop_is_not_overshoot():
    found = step.overshoot(PHOTO_TIME, photo_step(1.5, droop=0.03), step.PHOTO_EVENT, step.PHOTO_SETTLED)
    assert found < 0.5


def test_sustained_ringing_fails():
    ringing = photo_step(0.5) + 3e-3 * np.sin(2 * np.pi * 1e9 * PHOTO_TIME) * (PHOTO_TIME > step.PHOTO_EVENT)
    assert step.overshoot(PHOTO_TIME, ringing, step.PHOTO_EVENT, step.PHOTO_SETTLED) == step.FAILED


def test_output_that_does_not_move_fails():
    flat = np.full_like(PHOTO_TIME, 1e-3)
    assert step.overshoot(PHOTO_TIME, flat, step.PHOTO_EVENT, step.PHOTO_SETTLED) == step.FAILED


def test_run_too_short_is_bad_input():
    short = PHOTO_TIME < 30e-9
    with pytest.raises(BadInput):
        step.overshoot(PHOTO_TIME[short], photo_step(0.5)[short], step.PHOTO_EVENT, step.PHOTO_SETTLED)


# COMMON-MODE STEP
@pytest.mark.parametrize("jump", [6e-3, -6e-3])
def test_servo_recovery_reads_its_overshoot_either_way(jump):
    found = step.common_mode_overshoot(CM_TIME, common_mode_step(0.5, jump=jump))
    assert found == pytest.approx(16.3, abs=1.0)


def test_well_damped_servo_reads_near_zero():
    assert step.common_mode_overshoot(CM_TIME, common_mode_step(1.5)) < 0.5


def test_ringing_servo_fails():
    ringing = common_mode_step(0.5) + 2e-3 * np.sin(2 * np.pi * 2e6 * CM_TIME) * (CM_TIME > step.CM_EVENT)
    assert step.common_mode_overshoot(CM_TIME, ringing) == step.FAILED


# WHOLE RUN FOLDER
def test_figures_come_in_bench_order(tmp_path):
    write(tmp_path / "step.txt", PHOTO_TIME, diff_hi=photo_step(0.5), diff_lo=photo_step(1.5))
    write(tmp_path / "cmstep.txt", CM_TIME, cm_hi=common_mode_step(1.5), cm_lo=common_mode_step(0.5))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("overshoot_pct")]
    assert values[0] == pytest.approx(16.3, abs=0.3) and values[1] == 0.0
    assert values[2] < 0.5 and values[3] == pytest.approx(16.3, abs=1.0)


@pytest.mark.parametrize("case", ["step_garbled", "step_missing", "step_short"])
def test_bad_run_folder_fails(tmp_path, case):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    done = run(folder)
    assert done.returncode != 0
    assert "overshoot_pct" not in done.stdout
