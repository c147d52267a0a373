"""Fits of the front-end model's parameters to transistor responses, noise densities and DC transfers."""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares, nnls

from .data import BadInput

MID_BAND_HZ = 10e6
PHOTODIODE_F = 150e-15
INPUT_CAPACITANCE_F = 290e-15  # the plan's estimate of photodiode, M1, sink and wiring; only ct * en is fitted
LEAST_POINTS = 8
FIT_FLOOR_DB = 10  # the pole pair is fitted down to this far below the mid-band value
# The transistors roll off with a third pole that a pair cannot follow. Weighting the band above 10 MHz and the
# magnitude over the phase keeps the pair's 3 dB point on theirs (within 2% in the high range at five corners).
BAND_WEIGHT = 3
PHASE_WEIGHT = 0.3
LOOP_POLE_START = 20  # times the high-pass corner
SHELF_START = (0.01, 10e6)  # gain step and its corner in Hz
SHELF_BOUNDS = ((-0.1, 0.1), (1e6, 30e6))
SHELF_TOP_HZ = 30e6
LOG_RANGE = 3  # each fitted value stays within e^3 of its start
WORST_MISFIT = 0.2  # rms of the log-ratio residual (nepers and radians) that a fit may leave


class Response(NamedTuple):
    tz: float  # mid-band transimpedance, ohm
    natural: float  # natural frequency of the pole pair, Hz
    quality: float
    corner: float  # offset loop unity-gain frequency, Hz
    loop_pole: float  # offset loop second pole, Hz
    shelf: float  # gain added below the shelf's corner, as a fraction of Tz0
    shelf_corner: float  # Hz
    misfit: float

    @property
    def poles(self):
        return pole_pair(self.natural, self.quality)


class Swing(NamedTuple):
    tz: float  # small-signal DC transimpedance, ohm
    centre: float  # input current where the output crosses its own offset, A
    positive: float  # differential swing limits, V
    negative: float
    misfit: float


class Noise(NamedTuple):
    white: float  # A/rtHz
    flicker: float  # density times frequency, A^2
    slope: float  # ct * en, A/rtHz per rad/s
    misfit: float

    def voltage(self, capacitance=INPUT_CAPACITANCE_F):
        return self.slope / capacitance


# CHECKS ON INPUTS
def checked(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise BadInput(f"{name}: the frequencies and values do not match")
    if frequency.size < LEAST_POINTS:
        raise BadInput(f"{name}: {frequency.size} points are too few")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BadInput(f"{name} holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise BadInput(f"{name}: the frequencies do not rise")
    return frequency, values


# POLE PAIR FORMS
def pole_pair(natural, quality):
    """(dominant, second) pole of a pair in Hz; a complex pair returns its conjugates, the lower-half one first."""
    if natural <= 0 or quality <= 0:
        raise BadInput(f"no pole pair has a natural frequency of {natural:g} Hz and Q of {quality:g}")
    root = np.sqrt(complex(1 - 4 * quality**2))
    first, second = natural / (2 * quality) * (1 - root), natural / (2 * quality) * (1 + root)
    if abs(root.imag) > 0:
        return (first, second) if first.imag <= 0 else (second, first)
    return tuple(sorted((first.real, second.real)))


def from_poles(first, second):
    """(natural frequency, Q) of two real poles in Hz, given in either order."""
    if first <= 0 or second <= 0:
        raise BadInput(f"poles at {first:g} and {second:g} Hz are not both in the left half-plane")
    natural = math.sqrt(first * second)
    return natural, natural / (first + second)


# RESPONSES
def model_response(frequency, tz, natural, quality, corner, loop_pole, input_resistance, capacitance=PHOTODIODE_F,
                   shelf=0.0, shelf_corner=10e6):
    """Closed-loop transimpedance of the model seen from a current source with `capacitance` at the input."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    wn, wu, wp = 2 * np.pi * natural, 2 * np.pi * corner, 2 * np.pi * loop_pole
    pair = tz * wn**2 / (s**2 + s * wn / quality + wn**2) * (1 + shelf / (1 + s / (2 * np.pi * shelf_corner)))
    return pair / (1 + s * input_resistance * capacitance + wu * pair / (tz * s * (1 + s / wp)))


def figures(frequency, response):
    """(mid-band dBohm, bandwidth Hz, high-pass corner Hz) as the ac testbench measures them."""
    frequency, response = checked(frequency, response, "response")
    level = np.abs(response)
    if level.min() <= 0:
        raise BadInput("response has a zero")
    decibel = 20 * np.log10(level)
    if not frequency[0] < MID_BAND_HZ < frequency[-1]:
        raise BadInput("response does not span the mid-band frequency")
    middle = np.interp(np.log10(MID_BAND_HZ), np.log10(frequency), decibel)
    edge = middle - 3
    above = np.flatnonzero((frequency[:-1] >= MID_BAND_HZ) & (decibel[:-1] >= edge) & (decibel[1:] < edge))
    below = np.flatnonzero((frequency[1:] <= MID_BAND_HZ) & (decibel[:-1] < edge) & (decibel[1:] >= edge))
    if above.size == 0:
        raise BadInput("response has no 3 dB point above the mid-band")
    if below.size == 0:
        raise BadInput("response has no 3 dB point below the mid-band")
    return middle, crossing(frequency, decibel, above[0], edge), crossing(frequency, decibel, below[-1], edge)


def crossing(frequency, decibel, index, edge):
    fraction = (edge - decibel[index]) / (decibel[index + 1] - decibel[index])
    return frequency[index] + fraction * (frequency[index + 1] - frequency[index])


def residual_of(band, target, weight, values, input_resistance, capacitance):
    ratio = model_response(band, *values[:5], input_resistance, capacitance, *values[5:]) / target
    return np.concatenate([weight * np.log(np.abs(ratio)), PHASE_WEIGHT * weight * np.angle(ratio)])


def fit_response(frequency, response, input_resistance, capacitance=PHOTODIODE_F, poles=None):
    """Fit Tz0, the pole pair and the offset loop's corner and second pole to a sampled closed-loop response.

    `poles` is an optional starting pair in Hz, in either order; otherwise the start is taken from the response's
    own 3 dB points.
    """
    frequency, response = checked(frequency, response, "response")
    middle, bandwidth, low_corner = figures(frequency, response)
    if input_resistance < 0 or not math.isfinite(input_resistance):
        raise BadInput(f"input resistance of {input_resistance:g} ohm")
    floor = middle - FIT_FLOOR_DB
    decibel = 20 * np.log10(np.abs(response))
    beyond = np.flatnonzero((frequency > bandwidth) & (decibel < floor))
    last = beyond[0] if beyond.size else frequency.size
    chosen = slice(0, last)
    if last < LEAST_POINTS:
        raise BadInput("response has too few points above its floor")
    band, target = frequency[chosen], response[chosen]
    weight = np.where(band > MID_BAND_HZ, BAND_WEIGHT, 1.0)
    if poles is None:
        start = (bandwidth * 1.2, 0.6)
    else:
        start = from_poles(*poles)

    def residual(logs):
        ratio = model_response(band, *np.exp(logs), input_resistance, capacitance) / target
        return np.concatenate([weight * np.log(np.abs(ratio)), PHASE_WEIGHT * weight * np.angle(ratio)])

    # The loop's second pole is held between its corner and 1 GHz, where it no longer shows
    guess = np.log([10 ** (middle / 20), start[0], start[1], low_corner, LOOP_POLE_START * low_corner])
    lower, upper = guess - LOG_RANGE, guess + LOG_RANGE
    lower[4], upper[4] = np.log(low_corner), np.log(1e9)
    result = least_squares(residual, guess, bounds=(lower, upper), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise BadInput(f"response fit did not converge: {result.message}")
    if np.any(np.isclose(result.x[:4], lower[:4])) or np.any(np.isclose(result.x[:4], upper[:4])):
        raise BadInput("response fit ran to a bound")
    tz, natural, quality, corner, loop_pole = np.exp(result.x)

    # SHELF
    # Fitted jointly, the shelf would bend the roll-off instead, so it is fitted after the pair, below
    # SHELF_TOP_HZ, with the loop free again and Tz0 and the pair held.
    low = band <= SHELF_TOP_HZ

    def shelf_residual(values):
        ratio = model_response(band[low], tz, natural, quality, np.exp(values[0]), np.exp(values[1]),
                               input_resistance, capacitance, values[2], np.exp(values[3])) / target[low]
        return np.concatenate([np.log(np.abs(ratio)), PHASE_WEIGHT * np.angle(ratio)])

    # A start of each sign, since one of the wrong sign stalls near zero
    shelf_lower = np.r_[np.log(corner) - LOG_RANGE, lower[4], SHELF_BOUNDS[0][0], np.log(SHELF_BOUNDS[1][0])]
    shelf_upper = np.r_[np.log(corner) + LOG_RANGE, upper[4], SHELF_BOUNDS[0][1], np.log(SHELF_BOUNDS[1][1])]
    fits = [least_squares(shelf_residual, np.r_[np.log([corner, loop_pole]), sign * SHELF_START[0],
                                                np.log(SHELF_START[1])],
                          bounds=(shelf_lower, shelf_upper), xtol=1e-12, ftol=1e-12) for sign in (1, -1)]
    if not all(fit.success for fit in fits):
        raise BadInput("shelf fit did not converge")
    shelved = min(fits, key=lambda fit: fit.cost)
    corner, loop_pole, shelf, shelf_corner = (*np.exp(shelved.x[:2]), shelved.x[2], np.exp(shelved.x[3]))
    values = (tz, natural, quality, corner, loop_pole, shelf, shelf_corner)
    misfit = float(np.sqrt(np.mean(residual_of(band, target, weight, values, input_resistance, capacitance) ** 2)))
    if misfit > WORST_MISFIT:
        raise BadInput(f"response fit leaves an rms misfit of {misfit:.3g}")
    return Response(*(float(value) for value in values), misfit)


# NOISE
def fit_noise(frequency, density):
    """Parts of an input-referred current density in A/rtHz: i^2 = white^2 + flicker / f + (w slope)^2.

    The flicker part is the offset loop's sink and OTA, which dominate the density below about 10 MHz.
    """
    frequency, density = checked(frequency, density, "noise density")
    if np.any(density <= 0):
        raise BadInput("noise density is not positive")
    power = density**2
    omega = 2 * np.pi * frequency
    matrix = np.column_stack([np.ones_like(power), 1 / frequency, omega**2]) / power[:, None]
    solution, _ = nnls(matrix, np.ones_like(power))
    white, flicker, rising = solution
    if white <= 0:
        raise BadInput("noise density has no white part")
    misfit = float(np.sqrt(np.mean((matrix @ solution - 1) ** 2)))
    if misfit > WORST_MISFIT:
        raise BadInput(f"noise fit leaves an rms misfit of {misfit:.3g}")
    return Noise(float(np.sqrt(white)), float(flicker), float(np.sqrt(rising)), misfit)


def noise_density(frequency, white, flicker, slope):
    frequency = np.asarray(frequency, dtype=float)
    return np.sqrt(white**2 + flicker / frequency + (2 * np.pi * frequency * slope) ** 2)


# SWING LIMITS
def limited(current, tz, centre, positive, negative):
    """Differential output of the model's swing limits for a DC input current."""
    linear = tz * (np.asarray(current, dtype=float) - centre)
    limit = np.where(linear >= 0, positive, negative)
    return limit * np.tanh(linear / limit)


def monotonic(current, output):
    """The stretch of a transfer about its steepest point over which it keeps rising."""
    slope = np.gradient(output, current)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise BadInput("transfer does not rise with input current")
    rising = np.diff(output) > 0
    first, last = steepest, steepest
    while first > 0 and rising[first - 1]:
        first -= 1
    while last < rising.size and rising[last]:
        last += 1
    return slice(first, last + 1)


def fit_swing(current, output, offset=0.0):
    """Small-signal transimpedance, centre and both swing limits of a DC transfer that compresses at both ends.

    Beyond its compression the front end can fold back, so only the rising stretch about the centre is fitted.
    """
    current, output = checked(current, output, "transfer")
    chosen = monotonic(current, output)
    current, output = current[chosen], output[chosen] - offset
    if current.size < LEAST_POINTS:
        raise BadInput(f"transfer rises over {current.size} points only")
    if output.max() <= 0 or output.min() >= 0:
        raise BadInput("transfer does not cross its offset")
    slope = np.gradient(output, current)
    steepest = slope.max()
    if max(slope[0], slope[-1]) > 0.5 * steepest:
        raise BadInput("transfer does not compress at both ends")
    top, bottom = output.max(), -output.min()
    centre = float(np.interp(0.0, output, current))
    scale = current[-1] - current[0]

    def residual(values):
        tz, shift, positive, negative = values
        return (limited(current, tz, centre + shift * scale, positive, negative) - output) / (top + bottom)

    guess = [steepest, 0.0, top, bottom]
    bounds = ([0, -1, 1e-6, 1e-6], [np.inf, 1, np.inf, np.inf])
    result = least_squares(residual, guess, bounds=bounds, x_scale=[steepest, 0.1, top, bottom], xtol=1e-12,
                           ftol=1e-12)
    misfit = float(np.sqrt(np.mean(result.fun**2)))
    if not result.success or misfit > WORST_MISFIT:
        raise BadInput(f"transfer fit leaves an rms misfit of {misfit:.3g}")
    tz, shift, positive, negative = result.x
    return Swing(float(tz), float(centre + shift * scale), float(positive), float(negative), misfit)
