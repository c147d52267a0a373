"""Recovery of the offset loop after a step of the mean photocurrent and after a range change."""

import numpy as np

from .data import BadInput, emit, main_guard, read_table, run_folder

EVENT_US = 0.5  # every step and range change in benches/dcstep.sp
JUMP_NS = 40  # the main loop has settled and the offset loop has barely moved
BEFORE_NS = 50
SMALLEST_JUMP = 0.5e-3
RETURNED = 0.15
TIME_CONSTANTS = 5
FAILED = 100.0
BAND = 1e-3  # recovery band about the settled output, V
SETTLED_US = 1.0


def at(time, signal, seconds):
    return float(np.interp(seconds, time, signal))


def check_span(time, event):
    if time[0] > event - BEFORE_NS * 1e-9 or time[-1] <= event + JUMP_NS * 1e-9:
        raise BadInput(f"the run from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us does not hold the event at "
                       f"{event * 1e6:.4g} us")


def recovery(time, signal, event=EVENT_US * 1e-6):
    """(undershoot in %, loop time constant in s) after a step at `event`.

    The deviation from the level before the step is normalised by its value JUMP_NS after the step. The loop time
    constant is the time taken to fall to 1/e of that. Unless the deviation is back within RETURNED of the jump
    TIME_CONSTANTS time constants after the step, and the run reaches that far, the undershoot reads FAILED: a loop
    of the wrong sign runs away and never gets there. The time constant is None where it cannot be found.
    """
    check_span(time, event)
    before = at(time, signal, event - BEFORE_NS * 1e-9)
    jump = at(time, signal, event + JUMP_NS * 1e-9) - before
    if abs(jump) < SMALLEST_JUMP:
        return FAILED, None
    after = time >= event + JUMP_NS * 1e-9
    ratio = (signal[after] - before) / jump
    below = np.flatnonzero(ratio <= np.exp(-1))
    if below.size == 0:
        return FAILED, None
    time_constant = time[after][below[0]] - event
    check = event + TIME_CONSTANTS * time_constant
    if check > time[-1] or abs(at(time, signal, check) - before) > RETURNED * abs(jump):
        return FAILED, time_constant
    undershoot = max(0.0, -float(ratio.min())) * 100
    return min(undershoot, FAILED), time_constant


def settling(time, signal, event=EVENT_US * 1e-6, band=BAND):
    """Time after `event` until the signal stays within `band` of its mean over the last SETTLED_US of the run.

    A run whose last SETTLED_US still spans more than the band has not settled, and reads its whole length after the
    event, which is a lower bound.
    """
    check_span(time, event)
    if time[-1] - event < 2 * SETTLED_US * 1e-6:
        raise BadInput(f"the run ends {(time[-1] - event) * 1e6:.3g} us after the event, too soon to settle")
    tail = signal[time >= time[-1] - SETTLED_US * 1e-6]
    if tail.max() - tail.min() > band:
        return time[-1] - event
    final = tail.mean()
    after = time >= event
    outside = np.flatnonzero(np.abs(signal[after] - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times, values = time[after], np.abs(signal[after] - final)
    if last + 1 == times.size:
        return times[last] - event
    share = (values[last] - band) / (values[last] - values[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - event


def main():
    folder = run_folder()
    table = read_table(folder / "dcstep.txt", need=("step_hi", "step_lo", "toggle_hl", "toggle_lh"))
    time = table["time"]
    for band in ("hi", "lo"):
        undershoot, time_constant = recovery(time, table[f"step_{band}"])
        emit("undershoot_pct", undershoot)
        if undershoot < FAILED:
            emit(f"loop_tau_{band}_us", time_constant * 1e6)
    emit("recover_hi_to_lo_us", settling(time, table["toggle_hl"]) * 1e6)
    emit("recover_lo_to_hi_us", settling(time, table["toggle_lh"]) * 1e6)


if __name__ == "__main__":
    main_guard(main)
