import subprocess
import sys

import numpy as np
import pytest

from malor import kick
from malor.data import BadInput

TIME = np.linspace(0, 10e-9, 5001)


def mode(amplitude, time_constant, frequency=20e9, standing=2e-3):
    """Standing current plus a ringing mode; a negative time constant grows."""
    return standing + amplitude * np.exp(-TIME / time_constant) * np.sin(2 * np.pi * frequency * TIME)


def write(path, **currents):
    names = ["time"] + list(currents)
    rows = np.column_stack([TIME] + list(currents.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_decaying_mode_reads_its_envelope():
    # 1 GHz crests at 0.25 ns and 8.25 ns
    found = kick.decay(TIME, mode(1e-6, 2e-9, 1e9))
    assert found == pytest.approx(np.exp(-(8.25 - 0.25) / 2.0), rel=0.1)


def test_fast_decay_reads_near_zero():
    assert kick.decay(TIME, mode(1e-6, 0.48e-9)) < 1e-5


def test_sustained_mode_fails_the_row():
    assert kick.decay(TIME, mode(1e-6, 1e6)) == kick.NOT_DECAYING


def test_slowly_growing_mode_fails_the_row():
    assert kick.decay(TIME, mode(1e-6, -6e-9)) == kick.NOT_DECAYING


def test_mode_shared_by_all_fingers_is_not_cancelled(tmp_path):
    shared = mode(1e-6, 1e6)
    write(tmp_path / "kick_m.txt", **{f"f{k}": shared for k in range(1, 9)})
    write(tmp_path / "kick_r.txt", **{f"f{k}": mode(1e-6, 0.5e-9) for k in range(1, 9)})
    done = subprocess.run([sys.executable, "-m", "malor.kick", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines()]
    assert values[:8] == [2.0] * 8 and max(values[8:]) < 1e-3


def test_short_run_fails():
    with pytest.raises(BadInput):
        kick.decay(TIME[TIME < 6e-9], mode(1e-6, 1e-9)[TIME < 6e-9])


def test_missing_and_garbled_files_fail(tmp_path):
    write(tmp_path / "kick_m.txt", **{f"f{k}": mode(1e-6, 1e-9) for k in range(1, 9)})
    done = subprocess.run([sys.executable, "-m", "malor.kick", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "kick_r.txt is missing" in done.stderr
    (tmp_path / "kick_r.txt").write_text("time f1\n0 nan\n1 2\n")
    done = subprocess.run([sys.executable, "-m", "malor.kick", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
