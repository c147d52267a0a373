"""Overshoot of the differential output after a photocurrent step and of the output common mode after a
common-mode step."""

import numpy as np

from .data import BadInput, emit, main_guard, read_table, run_folder

FAILED = 100.0
RINGING = 0.1  # residual peak to peak in the settled window, as a share of the step
SMALLEST_STEP = 1e-4  # V

# Windows after each event in benches/step.sp, in seconds
PHOTO_EVENT = 10e-9
PHOTO_SETTLED = (10e-9, 30e-9)
CM_EVENT = 100e-9
CM_JUMP = 20e-9  # the followers have answered and the servo has barely moved
CM_SETTLED = (2.0e-6, 2.85e-6)


def at(time, signal, seconds):
    return float(np.interp(seconds, time, signal))


def check_span(time, start, end):
    if time[0] > start or time[-1] < end:
        raise BadInput(f"the run from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns does not span "
                       f"{start * 1e9:.4g} to {end * 1e9:.4g} ns")


def overshoot(time, signal, start, settled, before=None):
    """Overshoot in % of a step that begins at `start` from the level `before` (the signal at `start` by default).

    The settled level is a straight line fitted over the `settled` window (start and end, in seconds after
    `start`), so a slow drift such as the offset loop's recovery does not count as overshoot. The overshoot is the
    largest excursion beyond that line, in the direction of the step, from `start` to the window, over the step.
    A step smaller than SMALLEST_STEP, or a residual in the window wider than RINGING of the step, reads FAILED.
    """
    first, last = start + settled[0], start + settled[1]
    check_span(time, start, last)
    before = at(time, signal, start) if before is None else before
    window = (time >= first) & (time <= last)
    if np.count_nonzero(window) < 3:
        raise BadInput(f"fewer than three points from {first * 1e9:.4g} to {last * 1e9:.4g} ns")
    slope, offset = np.polyfit(time[window] - start, signal[window], 1)
    step = offset + slope * settled[0] - before
    if abs(step) < SMALLEST_STEP:
        return FAILED
    residual = signal[window] - (offset + slope * (time[window] - start))
    if np.ptp(residual) > RINGING * abs(step):
        return FAILED
    rising = (time >= start) & (time < first)
    beyond = (signal[rising] - (offset + slope * (time[rising] - start))) * np.sign(step)
    return round(float(np.clip(beyond.max(initial=0.0) / abs(step) * 100, 0.0, FAILED)), 4)


def common_mode_overshoot(time, signal, event=CM_EVENT, jump=CM_JUMP, settled=CM_SETTLED):
    """Overshoot in % of the servo's recovery after a common-mode step at `event`.

    The outputs jump within `jump` of the event, before the servo acts. The recovery runs from the largest
    deviation in that span back towards the servo's level, and its overshoot is read as for a step that starts
    there.
    """
    check_span(time, event, event + settled[1])
    level = at(time, signal, event)
    span = (time >= event) & (time <= event + jump)
    deviation = np.abs(signal[span] - level)
    if deviation.max() < SMALLEST_STEP:
        return FAILED
    peak = np.flatnonzero(span)[deviation.argmax()]
    start = time[peak]
    return overshoot(time, signal, start, (settled[0] - (start - event), settled[1] - (start - event)),
                     before=signal[peak])


def main():
    folder = run_folder()
    photo = read_table(folder / "step.txt", need=("diff_hi", "diff_lo"))
    common = read_table(folder / "cmstep.txt", need=("cm_hi", "cm_lo"))
    for band in ("hi", "lo"):
        emit("overshoot_pct", overshoot(photo["time"], photo[f"diff_{band}"], PHOTO_EVENT, PHOTO_SETTLED))
    for band in ("hi", "lo"):
        emit("overshoot_pct", common_mode_overshoot(common["time"], common[f"cm_{band}"]))


if __name__ == "__main__":
    main_guard(main)
