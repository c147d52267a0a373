"""Pole pairs fitted to a sampled driving-point impedance at each of its resonances."""

from typing import NamedTuple

import numpy as np

from .data import BadInput

PROMINENCE = 1.1  # peak |Z| over the higher of its two flanking minima
HALF_WINDOW = 0.05  # fit from the peak frequency / 1.05 to the peak frequency * 1.05
NUMERATOR_ORDER = 3
ITERATIONS = 20
LEAST_POINTS = 7
WORST_RESIDUAL = 0.1  # rms misfit over rms |Z| in the window


class Pair(NamedTuple):
    frequency: float  # undamped natural frequency in Hz
    quality: float  # negative for a pair with a pole in the right half-plane
    peak: float  # frequency of the |Z| maximum that it was fitted at

    @property
    def stable(self):
        return self.quality > 0

    @property
    def damping(self):
        return 1 / (2 * self.quality)


def peaks(impedance):
    """Indices of the interior maxima of |Z| that stand at least PROMINENCE above both flanking minima."""
    magnitude = np.abs(impedance)
    found = []
    for index in range(1, magnitude.size - 1):
        if not magnitude[index - 1] < magnitude[index] >= magnitude[index + 1]:
            continue
        left = index
        while left > 0 and magnitude[left - 1] <= magnitude[index]:
            left -= 1
        right = index
        while right < magnitude.size - 1 and magnitude[right + 1] <= magnitude[index]:
            right += 1
        floor = max(magnitude[left:index + 1].min(), magnitude[index:right + 1].min())
        if magnitude[index] >= PROMINENCE * floor:
            found.append(index)
    return found


def fit_pair(frequency, impedance, centre):
    """Denominator s^2 + a1 s + a0 (s over 2 pi centre) of an order (3, 2) fit by Sanathanan-Koerner iteration."""
    s = 1j * frequency / centre
    denominator = np.ones_like(s)
    for _ in range(ITERATIONS):
        weight = 1 / np.abs(denominator)
        columns = [s**order for order in range(NUMERATOR_ORDER + 1)] + [-impedance, -impedance * s]
        matrix = np.array(columns).T * weight[:, None]
        target = impedance * s**2 * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution = np.linalg.lstsq(stacked / scale, np.r_[target.real, target.imag], rcond=None)[0] / scale
        a0, a1 = solution[-2:]
        denominator = a0 + a1 * s + s**2
    numerator = sum(solution[order] * s**order for order in range(NUMERATOR_ORDER + 1))
    misfit = np.linalg.norm(numerator / denominator - impedance) / np.linalg.norm(impedance)
    return a0, a1, misfit


def pair_at(frequency, impedance, index, where):
    centre = frequency[index]
    inside = (frequency >= centre / (1 + HALF_WINDOW)) & (frequency <= centre * (1 + HALF_WINDOW))
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise BadInput(f"{where}: fewer than {LEAST_POINTS} points round the resonance at {centre / 1e9:.4g} GHz")
    a0, a1, misfit = fit_pair(frequency[inside], impedance[inside], centre)
    if not (np.isfinite(a0) and np.isfinite(a1)) or a1 == 0:
        raise BadInput(f"{where}: the fit at {centre / 1e9:.4g} GHz is undecided")
    if misfit > WORST_RESIDUAL:
        raise BadInput(f"{where}: a pole pair misses the resonance at {centre / 1e9:.4g} GHz by {misfit:.0%}")
    # A shoulder beside a resonance fits that resonance's pair, which is kept like any other
    natural = centre * np.sqrt(abs(a0))
    if not frequency[0] <= natural <= frequency[-1]:
        raise BadInput(f"{where}: the pair fitted at {centre / 1e9:.4g} GHz lies outside the sweep")
    quality = np.sqrt(abs(a0)) / abs(a1)
    return Pair(natural, quality if a0 > 0 and a1 > 0 else -quality, centre)


def pairs(frequency, impedance, where="impedance"):
    """A fitted Pair for each resonance of a driving-point impedance, lowest frequency first."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size != impedance.size or frequency.size < LEAST_POINTS:
        raise BadInput(f"{where}: too few samples")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise BadInput(f"{where} holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise BadInput(f"{where}: frequency does not rise")
    return [pair_at(frequency, impedance, index, where) for index in peaks(impedance)]


def least_damped(found):
    """The pair with the smallest damping ratio, an unstable one before any stable one."""
    return min(found, key=lambda pair: pair.damping)
