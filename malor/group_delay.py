"""Group-delay variation of the transimpedance over the band, from the ac testbench's response."""

import numpy as np

from .data import BadInput, emit, main_guard, read_table, run_folder

BAND_START_HZ = 10e6  # where the transimpedance is read, far above the offset loop's corner


def variation(frequency, response, start=BAND_START_HZ):
    """(peak-to-peak group delay in s from `start` to the -3 dB edge, that edge in Hz)."""
    frequency = np.real(np.asarray(frequency))
    response = np.asarray(response)
    if not np.iscomplexobj(response):
        raise BadInput("the response has no phase")
    if frequency[0] > start or frequency[-1] <= start:
        raise BadInput(f"the response does not reach {start:g} Hz")
    magnitude = np.abs(response)
    reference = np.interp(start, frequency, magnitude)
    below = np.nonzero((frequency > start) & (magnitude < reference / np.sqrt(2)))[0]
    if not len(below):
        raise BadInput("the response never falls 3 dB below its value at the band's start")
    after = below[0]
    level_db = 20 * np.log10(magnitude[after - 1:after + 1] / reference)
    edge = np.exp(np.interp(-20 * np.log10(np.sqrt(2)), level_db[::-1], np.log(frequency[after - 1:after + 1])[::-1]))
    delay = -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * frequency)
    inside = (frequency >= start) & (frequency < edge)
    if inside.sum() < 3:
        raise BadInput("fewer than three points lie in the band")
    in_band = np.r_[np.interp(start, frequency, delay), delay[inside], np.interp(edge, frequency, delay)]
    return np.ptp(in_band), edge


def main():
    table = read_table(run_folder() / "ac_response.txt", need=("zt_hi", "zt_lo"))
    for band in ("hi", "lo"):
        spread, _ = variation(table["frequency"], table[f"zt_{band}"])
        emit(f"gd_var_{band}_ps", 1e12 * spread)


if __name__ == "__main__":
    main_guard(main)
