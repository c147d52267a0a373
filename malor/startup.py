"""Settling of the outputs after the supply ramp."""

import numpy as np

from .data import BadInput, emit, main_guard, read_table, run_folder

RAMP_US = 1.0  # end of the supply ramp in benches/startup.sp
FINAL_US = 2.0  # the final values are the means over the end of the run
DIFF_BAND = 2e-3  # V
MEAN_BAND = 10e-3  # V
NEVER_US = 1000.0

# Balance window
# A loop that latches at a rail also ends flat, so the final values must lie
# where a balanced front end puts them: the offset loop nulls the differential
# output and the servo holds the mean near 1.26 to 1.41 V.
BALANCED_DIFF = 20e-3  # V
BALANCED_MEAN = (1.0, 1.6)  # V


def final_values(time, diff, mean):
    """Means of both signals over the last FINAL_US, or None where either still moves by more than its band."""
    tail = time >= time[-1] - FINAL_US * 1e-6
    if np.ptp(diff[tail]) > DIFF_BAND or np.ptp(mean[tail]) > MEAN_BAND:
        return None
    return float(diff[tail].mean()), float(mean[tail].mean())


def settled(time, diff, mean, ramp=RAMP_US * 1e-6):
    """Seconds from the end of the ramp until both signals stay within their bands of their final values.

    The time is that of the first sample after the last one outside a band, so it errs late by at most one step.
    A run that has not settled, or that settles away from balance, reads NEVER_US.
    """
    if time[0] > ramp or time[-1] - ramp < 2 * FINAL_US * 1e-6:
        raise BadInput(f"the run from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us is too short to settle after "
                       f"the ramp at {ramp * 1e6:.4g} us")
    final = final_values(time, diff, mean)
    if final is None:
        return NEVER_US * 1e-6
    final_diff, final_mean = final
    if abs(final_diff) > BALANCED_DIFF or not BALANCED_MEAN[0] <= final_mean <= BALANCED_MEAN[1]:
        return NEVER_US * 1e-6

    after = time >= ramp
    times = time[after]
    outside = (np.abs(diff[after] - final_diff) > DIFF_BAND) | (np.abs(mean[after] - final_mean) > MEAN_BAND)
    if not outside.any():
        return 0.0
    # The last sample lies within both bands, because the final span does
    last = np.flatnonzero(outside)[-1]
    return float(times[last + 1] - ramp)


def main():
    folder = run_folder()
    table = read_table(folder / "startup.txt", need=("diff_hi", "mean_hi", "diff_lo", "mean_lo"))
    time = table["time"]
    for band in ("hi", "lo"):
        emit("startup_settled_us", settled(time, table[f"diff_{band}"], table[f"mean_{band}"]) * 1e6)
    for band in ("hi", "lo"):
        final = final_values(time, table[f"diff_{band}"], table[f"mean_{band}"])
        if final is not None:
            emit(f"startup_diff_{band}_mv", final[0] * 1e3)
            emit(f"startup_mean_{band}_v", final[1])


if __name__ == "__main__":
    main_guard(main)
