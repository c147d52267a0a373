"""Inter-finger loop gains from Middlebrook's double injection at each finger source."""

import numpy as np

from .data import BadInput, emit, main_guard, read_table, run_folder

NETWORKS = {"single": "finger_t", "split": "finger_t_split"}
BREAKS = [f"{side}{finger}" for side in "mr" for finger in range(1, 9)]
LOWEST_HZ, HIGHEST_HZ, POINTS_PER_DECADE = 10e6, 40e9, 300


def loop_gain(voltage_run, current_run):
    """T with +1 as the critical point, from the two injections at one break.

    Device side y feeds the loop forward and network side x returns it. In the voltage run the source holds
    v(y) - v(x) = 1; in the current run 1 A enters the break and i(vsrc) flows from y to x through the source.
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


def series_impedance(voltage_run):
    """Test voltage over the current that it drives round the break."""
    driven = -voltage_run["i_break"]
    if np.any(driven == 0):
        raise BadInput("the voltage injection drove no current")
    return 1.0 / driven


def crossings(values, frequency):
    """(frequency, fraction) of each sign change of values between neighbouring points."""
    found = []
    for index in np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)[0]:
        fraction = values[index] / (values[index] - values[index + 1])
        found.append((index, fraction))
    return found


def worst_crossing(gain, frequency):
    """Largest |T| where the phase of T crosses zero with its real part positive, or 0 where it never does."""
    worst = 0.0
    for index, fraction in crossings(gain.imag, frequency):
        at = gain[index] + fraction * (gain[index + 1] - gain[index])
        if at.real > 0:
            worst = max(worst, abs(at))
    return worst


def negative_resonance(impedance, frequency):
    """True where the reactance rises through zero with negative resistance (a series oscillation)."""
    for index, fraction in crossings(impedance.imag, frequency):
        at = impedance[index] + fraction * (impedance[index + 1] - impedance[index])
        if impedance.imag[index + 1] > impedance.imag[index] and at.real < 0:
            return True
    return False


def finger_figure(voltage_run, current_run):
    frequency = voltage_run["frequency"].real
    figure = worst_crossing(loop_gain(voltage_run, current_run), frequency)
    if negative_resonance(series_impedance(voltage_run), frequency):
        figure = max(figure, 1.0)
    return figure


def check_sweep(frequency, path):
    decades = np.log10(frequency[-1] / frequency[0])
    if frequency[0] > LOWEST_HZ * 1.001 or frequency[-1] < HIGHEST_HZ * 0.999:
        raise BadInput(f"{path} does not sweep 10 MHz to 40 GHz")
    if len(frequency) < POINTS_PER_DECADE * decades:
        raise BadInput(f"{path} has fewer than {POINTS_PER_DECADE} points a decade")


def read_break(folder, network, name):
    runs = []
    for kind in ("v", "i"):
        path = folder / f"loops_{network}_{name}_{kind}.txt"
        table = read_table(path, need=("v_return", "v_forward", "i_break"))
        check_sweep(table["frequency"].real, path)
        runs.append(table)
    if not np.array_equal(runs[0]["frequency"], runs[1]["frequency"]):
        raise BadInput(f"the two sweeps of break {name} ({network}) differ in frequency")
    return runs


def return_q(folder):
    """Q of each return path at 1, 10 and 40 GHz, from its impedance under a 1 A test current."""
    table = read_table(folder / "loops_return.txt", need=("z_single", "z_split"))
    frequency = table["frequency"].real
    for name in ("single", "split"):
        impedance = table[f"z_{name}"]
        quality = impedance.imag / impedance.real
        for ghz in (1, 10, 40):
            value = float(np.interp(ghz * 1e9, frequency, quality))
            emit(f"return_q_{name}_{ghz}ghz", value)
            emit("return_q", value)


def main():
    folder = run_folder()
    for network, figure in NETWORKS.items():
        for name in BREAKS:
            emit(figure, finger_figure(*read_break(folder, network, name)))
    return_q(folder)


if __name__ == "__main__":
    main_guard(main)
