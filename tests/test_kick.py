import numpy as np
import pytest

from malor import kick
from malor.data import BadInput
from postrun import run_values

TIME = np.r_[np.arange(0, 30e-12, 0.25e-12), np.linspace(30e-12, 10e-9, 4000)]
BIAS = 192e-6


def mode(amplitude, time_constant, frequency=20e9):
    """A ringing mode from 5 ps on; a negative time constant grows."""
    after = np.clip(TIME - 5e-12, 0, None)
    return np.where(TIME >= 5e-12, amplitude * np.exp(-after / time_constant) * np.sin(2 * np.pi * frequency * after), 0)


def kicked_source(peak_mv):
    """Source moves by peak_mv at 6 ps and relaxes within a few ps."""
    return np.where(TIME >= 5e-12, peak_mv * 1e-3 * np.exp(-np.abs(TIME - 6e-12) / 2e-12), 0)


def write(path, keep=None, **columns):
    keep = np.ones(TIME.size, bool) if keep is None else keep
    names = ["time"] + list(columns)
    np.savetxt(path, np.column_stack([TIME[keep]] + [column[keep] for column in columns.values()]), fmt="%.12e",
               header=" ".join(names), comments="")


def write_run(folder, sustained=(), swing=2.0, reltol="1e-7", stop_s=None, runaway=()):
    """A run folder; with stop_s the run ends there, as the deck's stop does, and each TIA in runaway has
    reached 1 mA on its first finger by then."""
    (folder / "run.sp").write_text(f"* run\n.option seed=1 reltol=1e-4\n.options reltol={reltol}\n.end\n")
    stop_line = "45: condition met: stop  when i(vsense_hir_1) > 0.0008\ntran simulation interrupted\n"
    (folder / "run.log").write_text("Circuit: kick\n" + (stop_line if runaway else ""))
    keep = None if stop_s is None else TIME <= stop_s
    for range_name in kick.RANGES:
        for tia in kick.TIAS:
            time_constant = 1e6 if (range_name, tia) in sustained else 0.5e-9
            fingers = {f"f{k}": mode(1e-9 * (1 + k / 8), time_constant) for k in range(1, 9)}
            if (range_name, tia) in runaway:
                fingers["f1"] = (1e-3 - BIAS) * np.clip(TIME / stop_s, 0, 1) ** 4
            write(folder / f"kick_{range_name}_{tia}.txt", keep, **fingers, source=kicked_source(swing),
                  bias=np.full(TIME.size, BIAS), ended=np.full(TIME.size, TIME[-1] if stop_s is None else stop_s))


def run_main(folder):
    return run_values("kick", folder)


def test_decaying_mode_reads_its_envelope():
    # 1 GHz crests at 0.255 ns and 8.255 ns
    found = kick.decay(TIME, mode(1e-6, 2e-9, 1e9))
    assert found == pytest.approx(np.exp(-8.0 / 2.0), rel=0.1)


def test_fast_decay_reads_near_zero():
    assert kick.decay(TIME, mode(1e-6, 0.48e-9)) < 1e-5


def test_sustained_mode_fails_the_row():
    assert kick.decay(TIME, mode(1e-6, 1e6)) == kick.NOT_DECAYING


def test_slowly_growing_mode_fails_the_row():
    assert kick.decay(TIME, mode(1e-6, -6e-9)) == kick.NOT_DECAYING


@pytest.mark.parametrize("peak_mv", [2.0, -4.0])
def test_swing_reads_the_source_move_of_either_sign(peak_mv):
    assert kick.swing_mv(TIME, kicked_source(peak_mv)) == pytest.approx(abs(peak_mv), rel=0.01)


def test_over_tolerance_reads_the_largest_early_finger():
    table = {f"f{k}": mode(1e-9 * k / 4, 50e-9, 5e9) for k in range(1, 9)}
    table["bias"] = np.full(TIME.size, BIAS)
    expected = 2e-9 / (1e-7 * BIAS + 1e-12)
    assert kick.over_tolerance(TIME, table) == pytest.approx(expected, rel=0.02)


def test_main_prints_every_finger_of_both_ranges(tmp_path):
    write_run(tmp_path, sustained={("lo", "r")})
    done, values = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    decays = values["kick_decay"]
    assert len(decays) == 32 and decays[24:] == [2.0] * 8 and max(decays[:24]) < 1e-3
    assert values["kick_swing_mv"] == pytest.approx([2.0] * 4, rel=0.01)
    assert len(values["kick_over_tol"]) == 4 and min(values["kick_over_tol"]) > 50


@pytest.mark.parametrize("named, other", [("hi", "lo"), ("lo", "hi")])
def test_one_range_reads_only_its_own_files(tmp_path, named, other):
    """A range's testbench needs only its own files, and a sustained mode in the other range's is not read."""
    write_run(tmp_path, sustained={(other, "m")})
    (tmp_path / f"kick_{other}_r.txt").unlink()
    done, values = run_values("kick", tmp_path, named)
    assert done.returncode == 0, done.stderr
    assert len(values["kick_decay"]) == 16 and max(values["kick_decay"]) < 1e-3
    assert len(values["kick_swing_mv"]) == 2


def test_mode_shared_by_all_fingers_is_not_cancelled(tmp_path):
    write_run(tmp_path, sustained={("hi", "m")})
    done, values = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["kick_decay"][:8] == [2.0] * 8


def test_run_stopped_by_a_runaway_finger_reads_not_decaying(tmp_path):
    write_run(tmp_path, stop_s=1.3e-9, runaway={("lo", "r")})
    done, values = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["kick_decay"] == [2.0] * 32
    assert values["kick_swing_mv"] == pytest.approx([2.0] * 4, rel=0.01)
    assert "kick_over_tol" not in values and "stopped at 1.3 ns" in done.stderr


def test_rows_after_the_stop_are_not_read(tmp_path):
    write_run(tmp_path, stop_s=1.3e-9, runaway={("hi", "m")})
    for path in tmp_path.glob("kick_*.txt"):
        path.unlink()
    for range_name in kick.RANGES:
        for tia in kick.TIAS:
            fingers = {f"f{k}": mode(1e-9, 0.5e-9) for k in range(1, 9)}
            if (range_name, tia) == ("hi", "m"):
                fingers["f1"] = np.where(TIME <= 1.3e-9, (1e-3 - BIAS) * np.clip(TIME / 1.3e-9, 0, 1) ** 4, 0)
            write(tmp_path / f"kick_{range_name}_{tia}.txt", None, **fingers, source=kicked_source(2.0),
                  bias=np.full(TIME.size, BIAS), ended=np.full(TIME.size, 1.3e-9))
    done, values = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["kick_decay"] == [2.0] * 32 and "stopped at 1.3 ns" in done.stderr


def test_run_stopped_below_the_runaway_level_fails(tmp_path):
    write_run(tmp_path, stop_s=1.3e-9)
    done, _ = run_main(tmp_path)
    assert done.returncode != 0 and "no stop on a finger current above 0.8 mA" in done.stderr


def test_files_that_end_at_different_times_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "kick_hi_r.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [line.rsplit(" ", 1)[0] + " 5e-09" for line in lines[1:]]) + "\n")
    done, _ = run_main(tmp_path)
    assert done.returncode != 0 and "different end times" in done.stderr


def test_short_run_fails():
    with pytest.raises(BadInput):
        kick.decay(TIME[TIME < 6e-9], mode(1e-6, 1e-9)[TIME < 6e-9])


def test_run_at_the_sign_off_tolerance_fails(tmp_path):
    write_run(tmp_path, reltol="1e-4")
    done, _ = run_main(tmp_path)
    assert done.returncode != 0 and "reltol" in done.stderr
    (tmp_path / "run.sp").unlink()
    done, _ = run_main(tmp_path)
    assert done.returncode != 0 and "run.sp is missing" in done.stderr


def test_missing_and_garbled_files_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "kick_lo_m.txt").unlink()
    done, _ = run_main(tmp_path)
    assert done.returncode != 0 and "kick_lo_m.txt is missing" in done.stderr
    (tmp_path / "kick_lo_m.txt").write_text("time f1\n0 nan\n1 2\n")
    done, _ = run_main(tmp_path)
    assert done.returncode != 0
