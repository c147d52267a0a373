"""Decay of each finger current after a picosecond kick at an end finger."""

import numpy as np

from .data import BadInput, emit, main_guard, read_table, run_folder

FINGERS = [f"f{finger}" for finger in range(1, 9)]
EARLY_NS, LATE_NS, FINAL_NS, END_NS = (0.1, 1.0), (8.0, 10.0), (9.0, 10.0), 10.0
CLEARLY_DECAYING = 0.5
NOT_DECAYING = 2.0


def window(time, values, span):
    inside = (time >= span[0] * 1e-9) & (time <= span[1] * 1e-9)
    if np.count_nonzero(inside) < 10:
        raise BadInput(f"fewer than 10 points from {span[0]} to {span[1]} ns")
    return values[inside]


def decay(time, current):
    """Late peak over early peak of the finger current less its final average; 2 unless clearly decaying."""
    if time[-1] < END_NS * 1e-9 * 0.999:
        raise BadInput(f"the run ends at {time[-1] * 1e9:.3g} ns, before {END_NS} ns")
    moved = current - window(time, current, FINAL_NS).mean()
    early = np.abs(window(time, moved, EARLY_NS)).max()
    late = np.abs(window(time, moved, LATE_NS)).max()
    if early == 0:
        raise BadInput("the kick moved no finger current")
    ratio = late / early
    return ratio if ratio < CLEARLY_DECAYING else NOT_DECAYING


def main():
    folder = run_folder()
    for tia in ("m", "r"):
        table = read_table(folder / f"kick_{tia}.txt", need=FINGERS)
        for finger in FINGERS:
            emit("kick_decay", decay(table["time"], table[finger]))


if __name__ == "__main__":
    main_guard(main)
