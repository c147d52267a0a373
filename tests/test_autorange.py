import numpy as np
import pytest

from malor import autorange_bench as bench
from malor.data import BadInput

VDD = 1.8


def test_edges_are_interpolated_with_their_direction():
    time = np.linspace(0, 4e-6, 4001)
    signal = VDD / 2 + np.sin(2 * np.pi * time / 2e-6)
    times, rising = bench.edges(time, signal, VDD / 2)
    assert times[1:] == pytest.approx([1e-6, 2e-6, 3e-6], abs=2e-9)
    assert list(rising[1:]) == [False, True, False]


def flag_on_triangle(profile, trip_up_ua, trip_down_ua):
    """A flag that rises where the rising current passes trip_up and falls where the falling one passes trip_down."""
    time = np.linspace(0, profile.now, 20001)
    current = profile.current(time)
    peak = np.argmax(current)
    flag = np.zeros_like(time)
    flag[:peak][current[:peak] > trip_up_ua] = VDD
    flag[peak:][current[peak:] > trip_down_ua] = VDD
    return time * 1e-6, flag


PLANNED_UP = bench.PLANNED["up"]


@pytest.mark.parametrize("late, early", [(1.0, -1.0), (-1.0, 1.0)])
def test_triangle_trip_averages_the_two_directions(late, early):
    profile = bench.find_profile("up")
    time, flag = flag_on_triangle(profile, PLANNED_UP + late, PLANNED_UP + early)
    assert bench.triangle_trip(time, flag, profile, VDD) == pytest.approx(PLANNED_UP, abs=0.05)


def test_triangle_trip_reads_its_own_threshold_not_the_planned_one():
    profile = bench.find_profile("up")
    time, flag = flag_on_triangle(profile, PLANNED_UP - 4.0, PLANNED_UP - 6.0)
    assert bench.triangle_trip(time, flag, profile, VDD) == pytest.approx(PLANNED_UP - 5.0, abs=0.05)


def test_chattering_flag_fails():
    profile = bench.find_profile("up")
    time, flag = flag_on_triangle(profile, PLANNED_UP + 1.0, PLANNED_UP - 1.0)
    flag[len(flag) // 4: len(flag) // 4 + 10] = VDD - flag[len(flag) // 4]
    with pytest.raises(BadInput):
        bench.triangle_trip(time, flag, profile, VDD)


def test_flag_that_never_trips_fails():
    profile = bench.find_profile("up")
    time = np.linspace(0, profile.now * 1e-6, 1001)
    with pytest.raises(BadInput):
        bench.triangle_trip(time, np.zeros_like(time), profile, VDD)


def test_ramp_windows_cover_the_hold_off_after_the_latest_change():
    profile = bench.ramps({"up": 45.0, "down": 20.0})
    assert [window[0] for window in profile.windows] == ["up_1", "down_1", "up_2"]
    for name, start, end, _, _ in profile.windows:
        latest = start + 2 * bench.WINDOW_UA / bench.RAMP_RATE + 2 * bench.DEBOUNCE_US
        assert end - latest >= bench.HOLD_OFF_US - 1e-9
        assert abs(profile.current(start) - (45.0 if name.startswith("up") else 20.0)) == pytest.approx(bench.WINDOW_UA)


def test_shifted_ramps_move_both_crossings():
    profile = bench.ramps({"up": 45.0, "down": 20.0}, -15.0)
    starts = {name: profile.current(start) for name, start, _, _, _ in profile.windows}
    assert starts == pytest.approx({"up_1": 27.0, "down_1": 8.0})


def judged(capsys, change_times, new_ranges, profile=None, group="ramps"):
    """Every printed value under its name, in order."""
    profile = bench.ramps({"up": 45.0, "down": 20.0}) if profile is None else profile
    time = np.linspace(0, profile.now * 1e-6, 200001)
    bench.judge(profile, np.array(change_times), np.array(new_ranges), time, np.zeros_like(time), "run", group)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def test_one_change_in_each_window(capsys):
    profile = bench.ramps({"up": 45.0, "down": 20.0})
    times = [start + 12.0 for _, start, _, _, _ in profile.windows]
    figures = judged(capsys, times, [1, 0, 1])
    assert figures["ramps_changes"] == [1, 1, 1]
    assert figures["ramps_wrong"] == [0, 0, 0]
    assert figures["run_up_1_at_ua"] == pytest.approx([42.0 + 12.0 * bench.RAMP_RATE])
    assert figures["run_down_1_at_ua"] == pytest.approx([23.0 - 12.0 * bench.RAMP_RATE])
    assert figures["ramps_up_ua"] == pytest.approx([45.0, 45.0])
    assert figures["ramps_down_ua"] == pytest.approx([20.0])
    assert len(figures["ramps_settle_us"]) == 3


def test_a_change_back_counts_twice_and_wrong_once(capsys):
    profile = bench.ramps({"up": 45.0, "down": 20.0})
    start = profile.windows[0][1]
    figures = judged(capsys, [start + 12.0, start + 40.0], [1, 0])
    assert figures["ramps_changes"] == [2, 0, 0]
    assert figures["ramps_wrong"] == [1, 0, 0]


def test_quiet_plateaus_count_apart(capsys):
    profile = bench.plateaus({"up": 45.0, "down": 20.0}, "up")
    above = profile.windows[1]
    figures = judged(capsys, [above[1] + 12.0], [1], profile, "plateaus")
    assert figures["plateaus_quiet_changes"] == [0]
    assert figures["plateaus_changes"] == [1]
    assert "ramps_up_ua" not in figures


def test_a_change_on_a_quiet_plateau_is_counted(capsys):
    profile = bench.plateaus({"up": 45.0, "down": 20.0}, "up")
    below, above = profile.windows
    figures = judged(capsys, [below[1] + 11.0, above[1] + 12.0], [1, 0], profile, "plateaus")
    assert figures["plateaus_quiet_changes"] == [1]
    assert figures["plateaus_wrong"] == [1, 1]


def test_ramps_never_take_the_photocurrent_below_the_floor():
    profile = bench.ramps({"up": 30.0, "down": 2.0})
    assert min(level for _, level in profile.points) >= bench.FLOOR_UA


def test_change_outside_every_window_fails(capsys):
    with pytest.raises(BadInput):
        judged(capsys, [0.5], [1])


@pytest.mark.parametrize("flag", ["up", "down"])
def test_bits_are_on_only_in_their_windows(flag):
    profile = bench.plateaus({"up": 45.0, "down": 20.0}, flag)
    assert len(profile.bits) == 2
    corners = [word for word in bench.bits_pwl(profile).split()]
    times = np.array([float(word[:-1]) for word in corners[0::2]]) * 1e-3
    levels = np.array([float(word[:-1]) for word in corners[1::2]])
    assert set(np.round(np.abs(levels[levels != 0]), 6)) == {bench.PRBS_SWING_UA / 2}
    for start, stop in profile.bits:
        inside = (times > start) & (times < stop + 0.01)
        assert inside.any()
    outside = np.ones(len(times), bool)
    for start, stop in profile.bits:
        outside &= ~((times >= start) & (times <= stop + 0.01))
    assert np.all(levels[outside] == 0)


def test_plateaus_sit_a_margin_from_each_threshold():
    levels = {}
    for flag in ("up", "down"):
        profile = bench.plateaus({"up": 45.0, "down": 20.0}, flag)
        levels.update({name: profile.current(end - 0.1) for name, _, end, _, _ in profile.windows})
    assert levels == pytest.approx({"below_up": 43.0, "above_up": 47.0, "manual": 22.0, "above_down": 22.0,
                                    "below_down": 18.0})


def test_every_plateau_starts_after_the_hold_off():
    for flag in ("up", "down"):
        profile = bench.plateaus({"up": 45.0, "down": 20.0}, flag)
        first_bits = profile.bits[0][0]
        assert first_bits >= bench.AUTO_US + bench.HOLD_OFF_US
