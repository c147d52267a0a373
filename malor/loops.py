"""Inter-finger loop gains from Middlebrook's double injection, and pole pairs of the driving points."""

import sys

import numpy as np

from . import polefit
from .data import BadInput, emit, main_guard, read_table, run_folder

NETWORKS = {"single": ("finger_t", "node_q"), "split": ("finger_t_split", "node_q_split")}
RANGES = ("hi", "lo")
BREAKS = [f"{side}{finger}" for side in "mr" for finger in range(1, 9)]
TIAS = ("m", "r")
MODES = range(8)
INPUTS = ("iin", "idum")
LOWEST_HZ, LOOP_HZ, NODE_HZ, POINTS_PER_DECADE = 10e6, 40e9, 100e9, 300
RETURN_GHZ = (1, 10, 40, 100)
RETURNS = "returns"  # the word that asks for the return paths' Q as well
UNSTABLE = 1.0


def loop_gain(voltage_run, current_run):
    """T with +1 as the critical point, from the two injections at one break or one pattern of breaks.

    Device side y feeds the loop forward and network side x returns it. In the voltage run the source holds
    v(y) - v(x) = 1; in the current run 1 A enters the break and i(vsrc) flows from y to x through the source.
    A pattern's sums are taken with orthonormal weights, so the same holds for them.
    """
    v_return, v_forward = voltage_run["v_return"], voltage_run["v_forward"]
    through = current_run["i_break"]
    into_forward = -through
    into_return = 1.0 - into_forward
    if np.any(v_forward == 0) or np.any(into_forward == 0):
        raise BadInput("an injection left one side of a break at exactly zero")
    by_voltage = -v_return / v_forward
    by_current = into_return / into_forward
    return_ratio = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)
    return -return_ratio


def crossings(values):
    """(index, fraction) of each sign change of values between neighbouring points."""
    found = []
    for index in np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)[0]:
        found.append((index, values[index] / (values[index] - values[index + 1])))
    return found


def worst_crossing(gain):
    """Largest |T| where the phase of T crosses zero with its real part positive, or 0 where it never does."""
    worst = 0.0
    for index, fraction in crossings(gain.imag):
        at = gain[index] + fraction * (gain[index + 1] - gain[index])
        if at.real > 0:
            worst = max(worst, abs(at))
    return worst


def finger_figure(voltage_run, current_run):
    """Worst crossing of T from 10 MHz to 40 GHz."""
    keep = voltage_run["frequency"].real <= LOOP_HZ * 1.0001
    voltage = {name: values[keep] for name, values in voltage_run.items()}
    current = {name: values[keep] for name, values in current_run.items()}
    return worst_crossing(loop_gain(voltage, current))


def check_sweep(frequency, path, highest):
    decades = np.log10(frequency[-1] / frequency[0])
    if frequency[0] > LOWEST_HZ * 1.001 or frequency[-1] < highest * 0.999:
        raise BadInput(f"{path} does not sweep {LOWEST_HZ / 1e6:.0f} MHz to {highest / 1e9:.0f} GHz")
    if len(frequency) < POINTS_PER_DECADE * decades:
        raise BadInput(f"{path} has fewer than {POINTS_PER_DECADE} points a decade")


def read_pair(folder, stem, highest):
    """Voltage and current runs of one break or pattern; the test voltage must be exactly one across it."""
    runs = []
    for kind in ("v", "i"):
        path = folder / f"{stem}_{kind}.txt"
        table = read_table(path, need=("v_return", "v_forward", "i_break"))
        check_sweep(table["frequency"].real, path, highest)
        runs.append(table)
    if not np.array_equal(runs[0]["frequency"], runs[1]["frequency"]):
        raise BadInput(f"the two sweeps of {stem} differ in frequency")
    across = runs[0]["v_forward"] - runs[0]["v_return"]
    if np.max(np.abs(across - 1)) > 1e-4:
        raise BadInput(f"{stem}: the voltage injection is not one volt across the break")
    return runs


def read_input(folder, stem):
    path = folder / f"{stem}.txt"
    table = read_table(path, need=("z",))
    check_sweep(table["frequency"].real, path, NODE_HZ)
    return table["frequency"].real, table["z"]


def analyse(folder, range_name, network):
    """Worst T of the single breaks and of the modes, and the pole pairs of every driving point."""
    prefix = f"loops_{range_name}_{network}"
    breaks, found = 0.0, []
    for name in BREAKS:
        voltage, current = read_pair(folder, f"{prefix}_{name}", NODE_HZ)
        breaks = max(breaks, finger_figure(voltage, current))
        # 1 A into the joined break makes the node voltage its parallel driving-point impedance
        frequency = current["frequency"].real
        found += polefit.pairs(frequency, current["v_return"], f"{prefix}_{name}_i.txt")
    modes = 0.0
    for tia in TIAS:
        for mode in MODES:
            modes = max(modes, finger_figure(*read_pair(folder, f"{prefix}_{tia}_mode{mode}", LOOP_HZ)))
    for name in INPUTS:
        found += polefit.pairs(*read_input(folder, f"{prefix}_{name}"), f"{prefix}_{name}.txt")
    if not found:
        raise BadInput(f"{prefix}: no driving point shows a resonance to fit")
    return breaks, modes, polefit.least_damped(found)


def return_q(folder):
    """Q of each return path at 1, 10, 40 and 100 GHz, from its impedance under a 1 A test current."""
    path = folder / "loops_return.txt"
    table = read_table(path, need=("z_single", "z_split"))
    frequency = table["frequency"].real
    if frequency[0] > 1.001e9 or frequency[-1] < 0.999e11:
        raise BadInput(f"{path} does not sweep 1 to 100 GHz")
    for name in NETWORKS:
        impedance = table[f"z_{name}"]
        quality = impedance.imag / impedance.real
        for ghz in RETURN_GHZ:
            value = float(np.interp(ghz * 1e9, frequency, quality))
            emit(f"return_q_{name}_{ghz}ghz", value)
            emit("return_q", value)


def main():
    # Words name the return network, the ranges (both unless named), and whether the run holds the return
    # paths alone; anything else is the run folder
    arguments = sys.argv[1:]
    networks = [argument for argument in arguments if argument in NETWORKS]
    if not networks:
        raise BadInput(f"name the return network: {' or '.join(NETWORKS)}")
    ranges = [argument for argument in arguments if argument in RANGES] or list(RANGES)
    words = set(NETWORKS) | set(RANGES) | {RETURNS}
    folder = run_folder([argument for argument in arguments if argument not in words])
    for network in networks:
        figure, node = NETWORKS[network]
        for range_name in ranges:
            breaks, modes, pair = analyse(folder, range_name, network)
            emit(f"{figure}_{range_name}_breaks", breaks)
            emit(f"{figure}_{range_name}_modes", modes)
            emit(figure, max(breaks, modes))
            emit(f"{node}_{range_name}_ghz", pair.frequency / 1e9)
            emit(node, pair.quality)
            if not pair.stable:
                emit(figure, UNSTABLE)
    if RETURNS in arguments:
        return_q(folder)


if __name__ == "__main__":
    main_guard(main)
