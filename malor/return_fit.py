"""Fit of the ground-return ladder: a main inductance and three R || L sections whose Q stays near 30 from 1 to
100 GHz. Run as `python3 -m malor.return_fit`; it prints the values typed into benches/lib/return_path.spice for
scale = 1 (0.22 nH) and the Q range they give.
"""

import numpy as np
from scipy.optimize import least_squares

TOTAL_H = 0.22e-9
TARGET_Q = 30.0
SECTIONS = 3
FREQUENCY = np.logspace(9, 11, 80)


def impedance(inductances, resistances, main):
    omega = 2 * np.pi * FREQUENCY
    total = 1j * omega * main
    for inductance, resistance in zip(inductances, resistances):
        total = total + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
    return total


def split(parameters):
    inductances = np.exp(parameters[:SECTIONS]) * TOTAL_H
    return inductances, np.exp(parameters[SECTIONS:]), TOTAL_H - inductances.sum()


def fit():
    def error(parameters):
        inductances, resistances, main = split(parameters)
        if main <= 0:
            return np.full(FREQUENCY.size, 10.0)
        value = impedance(inductances, resistances, main)
        return np.log(value.imag / value.real / TARGET_Q)

    start = np.r_[np.log(np.full(SECTIONS, 0.02)), np.log(np.logspace(0, 2, SECTIONS))]
    return split(least_squares(error, start).x)


def main():
    inductances, resistances, main_h = fit()
    value = impedance(inductances, resistances, main_h)
    quality = value.imag / value.real
    print(f"l0 {main_h * 1e12:.5g}p")
    for index, (inductance, resistance) in enumerate(zip(inductances, resistances), 1):
        print(f"l{index} {inductance * 1e12:.4g}p r{index} {resistance:.4g}")
    print(f"Q from {quality.min():.3g} to {quality.max():.3g} over 1 to 100 GHz")


if __name__ == "__main__":
    main()
