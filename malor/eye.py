"""Vertical eye opening of the PRBS7 eye over the settled swing."""

import itertools

import numpy as np

from . import prbs
from .data import BadInput, emit, main_guard, read_table, run_folder

PHASES = 400
LATEST_BITS = 2  # the sampling phase is searched over this many bit times, so delay through the front end is allowed


def longest_run_ends(bits, value):
    """Indices of the last bit of each longest run of `value`."""
    ends, index, longest = [], 0, 0
    for bit, group in itertools.groupby(bits):
        length = len(list(group))
        index += length
        if bit == value and length >= longest:
            ends = ([] if length > longest else ends) + [index - 1]
            longest = length
    return ends


def eye_opening(time, signal, bits, first=prbs.SKIPPED_BITS):
    """(opening over settled swing in %, best sampling phase in ns) of a waveform carrying `bits`.

    A one is the high level; a waveform that carries the bits upside down reads as a closed eye.
    """
    percent, phase, _ = eye_openings(time, signal, bits, first)
    return percent, phase


def eye_openings(time, signal, bits, first=prbs.SKIPPED_BITS):
    """(opening in %, its phase in ns, opening about 0 V in %), each at its own best sampling phase.

    The opening about 0 V is what a slicer with its threshold fixed at zero sees: twice the smaller of the lowest
    one and minus the highest zero, so an offset of the eye's centre closes it from one side.
    """
    bit, start = prbs.BIT_NS * 1e-9, prbs.START_NS * 1e-9
    last = len(bits)
    if time[0] > start or time[-1] < start + (last - 1 + LATEST_BITS) * bit * 0.9999:
        raise BadInput(f"the waveform from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns does not hold all {last} bits")
    chosen = np.array(bits[first:last])
    if chosen.all() or not chosen.any():
        raise BadInput("the bits hold no ones or no zeros")
    ones_ends = [first + index for index in longest_run_ends(list(chosen), 1)]
    zeros_ends = [first + index for index in longest_run_ends(list(chosen), 0)]
    best, best_zero = (-np.inf, 0.0, 0.0), (-np.inf, 0.0)
    for phase in np.arange(PHASES) * LATEST_BITS * bit / PHASES:
        samples = np.interp(start + np.arange(first, last) * bit + phase, time, signal)
        lowest_one, highest_zero = samples[chosen == 1].min(), samples[chosen == 0].max()
        opening = lowest_one - highest_zero
        about_zero = 2 * min(lowest_one, -highest_zero)
        if opening > best[0] or about_zero > best_zero[0]:
            swing = (np.interp(start + np.array(ones_ends) * bit + phase, time, signal).mean()
                     - np.interp(start + np.array(zeros_ends) * bit + phase, time, signal).mean())
            if opening > best[0]:
                best = (opening, swing, phase)
            if about_zero > best_zero[0]:
                best_zero = (about_zero, swing)
    opening, swing, phase = best
    if swing == 0 or best_zero[1] == 0:
        raise BadInput("the settled swing is zero")
    return 100 * opening / abs(swing), phase * 1e9, 100 * best_zero[0] / abs(best_zero[1])


def crossing_jitter(time, signal, bits, first=prbs.SKIPPED_BITS, threshold=0.0):
    """Peak-to-peak spread in ps of the threshold crossings against the bit edges that caused them.

    Each edge of the pattern must be followed within LATEST_BITS bit times by a crossing in its own direction,
    so a waveform that carries the bits upside down, or an eye that never crosses, fails.
    """
    bit, start = prbs.BIT_NS * 1e-9, prbs.START_NS * 1e-9
    last = len(bits)
    if time[0] > start or time[-1] < start + (last - 1 + LATEST_BITS) * bit * 0.9999:
        raise BadInput(f"the waveform from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns does not hold all {last} bits")
    above = signal > threshold
    turns = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - signal[turns]) / (signal[turns + 1] - signal[turns])
    crossings = time[turns] + fraction * (time[turns + 1] - time[turns])
    rising = above[turns + 1]
    delays = []
    for index in range(first + 1, last):
        if bits[index] == bits[index - 1]:
            continue
        edge = start + index * bit
        mine = np.nonzero((crossings >= edge) & (crossings < edge + LATEST_BITS * bit) & (rising == bool(bits[index])))[0]
        if not len(mine):
            raise BadInput(f"no {'rising' if bits[index] else 'falling'} crossing follows the edge at {edge * 1e9:.4g} ns")
        delays.append(crossings[mine[0]] - edge)
    if len(delays) < 2:
        raise BadInput("the bits hold fewer than two edges")
    return 1e12 * (max(delays) - min(delays))


def edges(time, signal, bits, phase, first=prbs.SKIPPED_BITS, low=0.2, high=0.8):
    """(rise, fall) times in s from `low` to `high` of the settled swing, each the mean over the transitions that
    end the longest runs of zeros and of ones.

    Each level is sampled at `phase` ns into the bit, and the crossing is looked for between the last bit of the
    run and the first bit after it.
    """
    bit, start = prbs.BIT_NS * 1e-9, prbs.START_NS * 1e-9
    chosen = list(bits[first:])
    if len(time) != len(signal) or len(time) < 2:
        raise BadInput("edges need a waveform")

    def sample(index):
        return float(np.interp(start + index * bit + phase * 1e-9, time, signal))

    ends = {value: [first + index for index in longest_run_ends(chosen, value)] for value in (0, 1)}
    if not ends[0] or not ends[1] or max(ends[0] + ends[1]) + 1 >= len(bits):
        raise BadInput("the bits hold no complete runs of both values")
    settled = {value: np.mean([sample(index) for index in ends[value]]) for value in (0, 1)}
    swing = settled[1] - settled[0]
    if swing <= 0:
        raise BadInput("the ones do not settle above the zeros")
    times = {}
    for value in (0, 1):
        durations = []
        for index in ends[value]:
            begin, end = start + index * bit + phase * 1e-9, start + (index + 1) * bit + phase * 1e-9
            inside = (time >= begin) & (time <= end)
            # Both edges are measured on the rising sense of the signal, so a fall is a rise of its negative
            wave = signal[inside] if value == 0 else -signal[inside]
            base = settled[0] if value == 0 else -settled[1]
            moments = []
            for fraction in (low, high):
                level = base + fraction * swing
                above = np.flatnonzero(wave >= level)
                if above.size == 0 or above[0] == 0:
                    raise BadInput(f"no {'rise' if value == 0 else 'fall'} through {100 * fraction:g}% after bit {index}")
                later = above[0]
                stretch = time[inside][later - 1:later + 1]
                moments.append(float(np.interp(level, wave[later - 1:later + 1], stretch)))
            durations.append(moments[1] - moments[0])
        times[value] = float(np.mean(durations))
    return times[0], times[1]


def main():
    folder = run_folder()
    bits = prbs.pattern()
    for band in ("hi", "lo"):
        table = read_table(folder / f"eye_{band}.txt", need=("vdiff",))
        percent, phase, about_zero = eye_openings(table["time"], table["vdiff"], bits)
        emit(f"eye_{band}_pct", percent)
        emit(f"eye_{band}_phase_ns", phase)
        emit(f"eye_{band}_zero_pct", about_zero)
        emit(f"eye_{band}_dj_ps", crossing_jitter(table["time"], table["vdiff"], bits))


if __name__ == "__main__":
    main_guard(main)
