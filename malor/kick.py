"""Decay of each finger current after a picosecond kick at an end finger, and the size of the kick."""

import re
import sys

import numpy as np

from .data import BadInput, emit, main_guard, read_table, run_folder

RANGES = ("hi", "lo")
TIAS = ("m", "r")
FINGERS = [f"f{finger}" for finger in range(1, 9)]
EARLY_NS, LATE_NS, FINAL_NS, END_NS = (0.1, 1.0), (8.0, 10.0), (9.0, 10.0), 10.0
BEFORE_PS, KICK_PS, SWING_PS = (0.0, 4.0), 5.0, 20.0
CLEARLY_DECAYING = 0.5
NOT_DECAYING = 2.0
RELTOL, ABSTOL = 1e-7, 1e-12  # the kick deck's own tolerance and ngspice's default abstol
RUNAWAY_A = 0.8e-3  # the deck stops when a finger current passes this


def window(time, values, span, scale=1e-9):
    inside = (time >= span[0] * scale) & (time <= span[1] * scale)
    if np.count_nonzero(inside) < 3:
        raise BadInput(f"fewer than 3 points from {span[0]} to {span[1]} {'ns' if scale == 1e-9 else 'ps'}")
    return values[inside]


def check_length(time):
    if time[-1] < END_NS * 1e-9 * 0.999:
        raise BadInput(f"the run ends at {time[-1] * 1e9:.3g} ns, before {END_NS} ns")


def moved(time, current):
    return current - window(time, current, FINAL_NS).mean()


def decay(time, current):
    """Late peak over early peak of the finger current less its final average; 2 unless clearly decaying."""
    check_length(time)
    early = np.abs(window(time, moved(time, current), EARLY_NS)).max()
    late = np.abs(window(time, moved(time, current), LATE_NS)).max()
    if early == 0:
        raise BadInput("the kick moved no finger current")
    ratio = late / early
    return ratio if ratio < CLEARLY_DECAYING else NOT_DECAYING


def swing_mv(time, source):
    """Largest move of the kicked source from its level before the kick, over the first 20 ps after it."""
    before = window(time, source, BEFORE_PS, 1e-12).mean()
    after = window(time, source, (KICK_PS, KICK_PS + SWING_PS), 1e-12)
    return np.abs(after - before).max() * 1e3


def over_tolerance(time, table):
    """Early peak over the eight fingers against the solver's current tolerance on the kicked finger."""
    check_length(time)
    early = max(np.abs(window(time, moved(time, table[name]), EARLY_NS)).max() for name in FINGERS)
    return early / (RELTOL * abs(table["bias"][0]) + ABSTOL)


def deck_reltol(folder):
    """The reltol that the run used: the last one set by an option line of its deck."""
    path = folder / "run.sp"
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"\s*\.options?\b", line, re.IGNORECASE):
            found += re.findall(r"\breltol\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE)
    if not found:
        raise BadInput(f"{path} sets no reltol")
    try:
        return float(found[-1])
    except ValueError:
        raise BadInput(f"{path}: reltol {found[-1]} is not a number") from None


def runaway(tables, log):
    """The time at which the deck stopped the run on a finger current above RUNAWAY_A, or None for a run to the end.

    The deck's linearize writes its grid to the end after a stop too, so each file carries the time the run
    ended (column ended) and the rows after it are cut off here. The stop is read from ngspice's log, and a run
    that ends early without it cannot be read.
    """
    ends = {float(table["ended"][0]) for table in tables.values()}
    if len(ends) != 1:
        raise BadInput("the kick files give different end times")
    end = ends.pop()
    for table in tables.values():
        inside = table["time"] <= end * (1 + 1e-9)
        for name in list(table):
            table[name] = table[name][inside]
    if end >= END_NS * 1e-9 * 0.999:
        return None
    met = [float(match[1]) for match in re.finditer(r"condition met: stop\s+when i\(vsense_\w+\) > (\S+)", log)]
    if not met or not all(np.isclose(level, RUNAWAY_A) for level in met):
        raise BadInput(f"the run ends at {end * 1e9:.3g} ns, before {END_NS} ns, and its log shows no stop on a "
                       f"finger current above {RUNAWAY_A * 1e3:g} mA")
    return end


def main():
    # Words name the ranges that the run holds (both unless named); anything else is the run folder
    arguments = sys.argv[1:]
    ranges = [argument for argument in arguments if argument in RANGES] or list(RANGES)
    folder = run_folder([argument for argument in arguments if argument not in RANGES])
    reltol = deck_reltol(folder)
    if not np.isclose(reltol, RELTOL):
        raise BadInput(f"the run used reltol {reltol:g}, not the kick's {RELTOL:g}")
    tables = {(range_name, tia): read_table(folder / f"kick_{range_name}_{tia}.txt", need=FINGERS + ["source", "bias", "ended"])
              for range_name in ranges for tia in TIAS}
    log = folder / "run.log"
    if not log.is_file():
        raise BadInput(f"{log} is missing")
    stopped = runaway(tables, log.read_text(errors="replace"))

    # A finger that ran away from its operating point shows no decay, and the early peak of a run that
    # stopped cannot be taken against a final level, so kick_over_tol is not printed for it.
    if stopped is not None:
        print(f"the run stopped at {stopped * 1e9:.3g} ns with a finger current above {RUNAWAY_A * 1e3:g} mA",
              file=sys.stderr)
    for table in tables.values():
        time = table["time"]
        for finger in FINGERS:
            emit("kick_decay", NOT_DECAYING if stopped is not None else decay(time, table[finger]))
        emit("kick_swing_mv", swing_mv(time, table["source"]))
        if stopped is None:
            emit("kick_over_tol", over_tolerance(time, table))


if __name__ == "__main__":
    main_guard(main)
