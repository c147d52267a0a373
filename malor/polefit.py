"""Pole pairs fitted to a sampled driving-point impedance at each of its resonances."""

from typing import NamedTuple

import numpy as np

from .data import BadInput

PROMINENCE = 1.1  # peak |Z| over the higher of its two flanking minima
HALF_WINDOW = 0.05  # fit from the peak frequency / 1.05 to the peak frequency * 1.05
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


def fit(frequency, impedance, centre, poles):
    """Poles (in units of 2 pi centre) and rms misfit of an order (poles + 1, poles) fit by Sanathanan-Koerner
    iteration."""
    s = 1j * frequency / centre
    denominator = np.ones_like(s)
    numerator_order = poles + 1
    for _ in range(ITERATIONS):
        weight = 1 / np.abs(denominator)
        columns = [s**order for order in range(numerator_order + 1)] + [-impedance * s**order for order in range(poles)]
        matrix = np.array(columns).T * weight[:, None]
        target = impedance * s**poles * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution = np.linalg.lstsq(stacked / scale, np.r_[target.real, target.imag], rcond=None)[0] / scale
        coefficients = solution[numerator_order + 1:]
        denominator = s**poles + sum(coefficients[order] * s**order for order in range(poles))
    numerator = sum(solution[order] * s**order for order in range(numerator_order + 1))
    misfit = np.linalg.norm(numerator / denominator - impedance) / np.linalg.norm(impedance)
    return np.roots(np.r_[1.0, coefficients[::-1]]), misfit


def pair_of(pole, centre):
    """Pair of a pole in the upper half-plane or on the real axis; its Q is negative in the right half-plane."""
    natural = abs(pole)
    quality = natural / (2 * abs(pole.real)) if pole.real != 0 else np.inf
    return Pair(centre * natural, quality if pole.real < 0 else -quality, centre)


def pairs_at(frequency, impedance, index, where):
    """Pairs near one resonance: one pair, or two where a second mode sits within the window."""
    centre = frequency[index]
    low, high = 1 / (1 + HALF_WINDOW), 1 + HALF_WINDOW
    inside = (frequency >= centre * low) & (frequency <= centre * high)
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise BadInput(f"{where}: fewer than {LEAST_POINTS} points round the resonance at {centre / 1e9:.4g} GHz")
    for poles in (2, 4):
        roots, misfit = fit(frequency[inside], impedance[inside], centre, poles)
        if not np.all(np.isfinite(roots)):
            raise BadInput(f"{where}: the fit at {centre / 1e9:.4g} GHz is undecided")
        if misfit <= WORST_RESIDUAL:
            break
    else:
        raise BadInput(f"{where}: two pole pairs miss the resonance at {centre / 1e9:.4g} GHz by {misfit:.0%}")

    # Poles of the second pair that fall outside the window stand in for the background and are not judged
    kept = [pole for pole in roots if pole.imag >= 0 and (poles == 2 or low <= abs(pole) <= high)]
    if not kept:
        raise BadInput(f"{where}: no pole pair fitted at {centre / 1e9:.4g} GHz lies near it")
    found = [pair_of(pole, centre) for pole in kept]
    for pair in found:
        if not frequency[0] <= pair.frequency <= frequency[-1]:
            raise BadInput(f"{where}: the pair fitted at {centre / 1e9:.4g} GHz lies outside the sweep")
    return found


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
    return [pair for index in peaks(impedance) for pair in pairs_at(frequency, impedance, index, where)]


def least_damped(found):
    """The pair with the smallest damping ratio, an unstable one before any stable one."""
    return min(found, key=lambda pair: pair.damping)
