"""Long PRBS eyes, dynamic-range sweeps and the range thresholds on the model fitted at one corner, with seeded
input noise."""

import argparse

import numpy as np

from . import deck, eye, model_bench, model_fit, prbs
from .data import BadInput, emit, main_guard, read_table

SAMPLE_S = 50e-12  # input file step; a bit edge is exactly two steps
# The fitted density rises as f^2 without end. Above a few GHz it stands for nothing that was fitted, and
# that much noise at the input would only force picosecond time steps.
NOISE_CUTOFF_HZ = 3e9
SEED = 20260
RANGES = {
    "hi": {"mean": 10e-6, "swing": 20e-6, "pin": "0",
           "sweep": [0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6,
                     1e-3, 2e-3]},
    "lo": {"mean": 100e-6, "swing": 200e-6, "pin": "{vdd}",
           "sweep": [0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3, 5e-3,
                     10e-3]},
}
ELECTRON_C = 1.602176634e-19

# RANGE THRESHOLDS
# A part's thresholds move with the correction current that the sink carries beside the photocurrent, and with
# the detector's own error, so each range must serve its threshold shifted by both. The spreads are 3 sigma of the
# detect testbench's trip points over 30 samples, which carry both, at the corner where each is widest.
UP_A = 50e-6
DOWN_A = 31e-6
UP_SPREAD_A = 9.5e-6
DOWN_SPREAD_A = 15.2e-6
# Signals that a link can bring at a given mean, in pp over the mean: a 3 dB extinction ratio to a dark zero
LINK_LEAST = 2 / 3
LINK_MOST = 2
THRESHOLD_SWEEP = [0.01, 0.02, 0.05, 0.1, 0.2, 0.4, LINK_LEAST, 1, 1.5, LINK_MOST]  # pp over the mean

LONG_BITS = 2**15 - 1
SWEEP_PERIODS = 8  # of PRBS7 at each amplitude
WANDER_BITS = 31  # running mean over this many bits
EYE_GOAL_PCT = 60
COMPRESSION_DB = 1


# BIT PATTERNS
def prbs15(count):
    return prbs.prbs(count, 15)


def bit_wave(bits, time):
    """Deviation from the mean in units of the pp swing, with the eye testbench's linear edges."""
    points = np.array(prbs.pwl_points(bits))
    return np.interp(time, points[:, 0] * 1e-9, points[:, 1])


# NOISE
def shaped_noise(density, count, step, seed, cutoff=np.inf):
    """Samples of a current whose one-sided density is density(f) in A/rtHz up to `cutoff` (the DC bin left out)."""
    if count < 2 or step <= 0:
        raise BadInput("noise needs at least two samples and a positive step")
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    frequency = np.fft.rfftfreq(count, step)
    gain = np.zeros_like(frequency)
    gain[1:] = np.sqrt(np.asarray(density(frequency[1:]), dtype=float) ** 2 / (2 * step))
    gain[frequency > cutoff] = 0
    if not np.all(np.isfinite(gain)):
        raise BadInput("noise density is not finite")
    return np.fft.irfft(np.fft.rfft(white) * gain, count)


def fitted_density(parameters, band, mean):
    """The fitted input density with the shot noise of the mean photocurrent, which .noise of an ideal source
    leaves out."""
    def density(frequency):
        fitted = model_fit.noise_density(frequency, parameters[f"iw_{band}"], parameters[f"kf_{band}"],
                                         parameters["ct"] * parameters[f"en_{band}"])
        return np.sqrt(fitted**2 + 2 * ELECTRON_C * mean)
    return density


def write_source(path, mean, swing, bits, stop, density, seed):
    time = np.arange(int(np.ceil(stop / SAMPLE_S)) + 1) * SAMPLE_S
    noise = shaped_noise(density, time.size, SAMPLE_S, seed, NOISE_CUTOFF_HZ)
    # The operating point takes the input at zero time, and the offset loop would hold a noise sample from
    # there for microseconds, so the noise fades in before the first bit
    noise *= np.clip(time / (prbs.START_NS * 1e-9), 0, 1)
    current = mean + swing * bit_wave(bits, time) + noise
    np.savetxt(path, np.column_stack([time, current]), fmt="%.6e")


# DECKS
def front_end(name, band, source):
    """A fitted model on the photodiode and range pin, fed from an input file.

    The model's outputs have 10 ohm, so the limiter's input would not move the response, and its transistors
    would only slow the long runs. The outputs carry its 20 fF of wiring instead.
    """
    return [f"rrng_{name} rngdrv_{band} rng_{name} 1k",
            f"nafe_{name} iin_{name} outp_{name} outn_{name} rng_{name} vdd 0 malor_afe_fit",
            f"xpd_{name} vpd iin_{name} photodiode",
            f"cwp_{name} outp_{name} 0 20f",
            f"cwn_{name} outn_{name} 0 20f",
            f"a_{name} [%id(vpd iin_{name})] input_{name}",
            f".model input_{name} filesource (file=\"{source}\" amploffset=[0] amplscale=[1] timeoffset=0"
            " timescale=1 timerelative=false amplstep=false)"]


def transient(environment, compiled, card, title, runs, stop, name):
    """Run the model on every (name, band, source) in `runs` and return {name: (time, vdiff)}."""
    lines = [f".include {card}", "vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    lines += [f"vrng_{band} rngdrv_{band} 0 {setting['pin']}" for band, setting in RANGES.items()]
    saves, vectors, control = [], [], []
    for run, band, source in runs:
        lines += front_end(run, band, source)
        saves += [f"v(outp_{run})", f"v(outn_{run})"]
        control.append(f"let vd_{run} = v(outp_{run}) - v(outn_{run})")
        vectors.append(f"vd_{run}")
    body = "\n".join(lines + [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}",
                              f"tran {SAMPLE_S:g} {stop:g} 0 {SAMPLE_S:g}"] + control
                     + [f"wrdata {name}.txt {' '.join(vectors)}", ".endc"])
    deck.run(deck.assemble(title, model_bench.MODEL_PARTS[:1], body, environment, osdi=[compiled]),
             environment.folder, name)
    table = read_table(environment.folder / f"{name}.txt", need=["time"] + vectors)
    return {run: (np.real(table["time"]), np.real(table[f"vd_{run}"])) for run, _, _ in runs}


# MEASURES
def levels(time, signal, bits, phase):
    """Samples at `phase` ns into each bit after the skipped ones, and the bits they carry."""
    moments = (prbs.START_NS + np.arange(prbs.SKIPPED_BITS, len(bits)) * prbs.BIT_NS + phase) * 1e-9
    return np.interp(moments, time, signal), np.array(bits[prbs.SKIPPED_BITS:])


def wander(time, signal, bits, phase):
    """Peak-to-peak running mean, over WANDER_BITS, of each sample less the mean level of its bit value, in V."""
    sampled, chosen = levels(time, signal, bits, phase)
    if chosen.size < 4 * WANDER_BITS:
        raise BadInput("too few bits to see the baseline wander")
    residual = sampled - np.where(chosen == 1, sampled[chosen == 1].mean(), sampled[chosen == 0].mean())
    running = np.convolve(residual, np.ones(WANDER_BITS) / WANDER_BITS, mode="valid")
    return running.max() - running.min()


def opening(time, signal, bits):
    """(opening over settled swing in %, opening in V, settled swing in V, phase in ns) as the eye testbench
    measures them."""
    percent, phase = eye.eye_opening(time, signal, bits)
    sampled, chosen = levels(time, signal, bits, phase)
    absolute = sampled[chosen == 1].min() - sampled[chosen == 0].max()
    ends = {value: eye.longest_run_ends(list(chosen), value) for value in (0, 1)}
    swing = sampled[ends[1]].mean() - sampled[ends[0]].mean()
    return percent, absolute, swing, phase


def crossing(amplitudes, values, goal):
    """First amplitude, interpolated on a log scale, at which `values` reaches `goal` from below."""
    values = np.asarray(values)
    above = np.flatnonzero(values >= goal)
    if above.size == 0:
        raise BadInput(f"the sweep never reaches {goal:g}")
    index = above[0]
    if index == 0:
        raise BadInput(f"the sweep starts above {goal:g}")
    fraction = (goal - values[index - 1]) / (values[index] - values[index - 1])
    return float(np.exp(np.log(amplitudes[index - 1]) + fraction * np.log(amplitudes[index] / amplitudes[index - 1])))


def compression(amplitudes, swings, nominal):
    """First amplitude above `nominal` at which the settled swing over the amplitude falls COMPRESSION_DB below
    its value at `nominal`."""
    amplitudes, swings = np.asarray(amplitudes), np.asarray(swings)
    chosen = amplitudes >= nominal
    if not np.any(np.isclose(amplitudes, nominal)):
        raise BadInput(f"the sweep does not hold {nominal:g}")
    gain = 20 * np.log10(swings[chosen] / amplitudes[chosen])
    return crossing(amplitudes[chosen], gain[0] - gain, COMPRESSION_DB)


def overload(amplitudes, openings, goal):
    """(largest amplitude at which the opening still reaches `goal`, True if it closes within the sweep).

    The search starts at the largest opening and goes up, interpolating on a log scale where it falls below the
    goal. An eye still open at the top of the sweep gives the top amplitude, a lower bound, and False.
    """
    amplitudes, openings = np.asarray(amplitudes, dtype=float), np.asarray(openings, dtype=float)
    if amplitudes.size < 2 or amplitudes.size != openings.size or not np.all(np.diff(amplitudes) > 0):
        raise BadInput("overload needs rising amplitudes, one opening each")
    if not np.all(np.isfinite(openings)):
        raise BadInput("an opening is not finite")
    best = int(np.argmax(openings))
    if openings[best] < goal:
        raise BadInput(f"the sweep never reaches {goal:g}")
    below = np.flatnonzero(openings[best:] < goal)
    if below.size == 0:
        return float(amplitudes[-1]), False
    index = best + below[0]
    fraction = (openings[index - 1] - goal) / (openings[index - 1] - openings[index])
    return float(np.exp(np.log(amplitudes[index - 1]) + fraction * np.log(amplitudes[index] / amplitudes[index - 1]))), True


def link_opening(fractions, openings):
    """Smallest opening over the signals that a link can bring, from LINK_LEAST to LINK_MOST pp over the mean."""
    fractions, openings = np.asarray(fractions, dtype=float), np.asarray(openings, dtype=float)
    chosen = (fractions >= LINK_LEAST * (1 - 1e-9)) & (fractions <= LINK_MOST * (1 + 1e-9))
    if not np.any(np.isclose(fractions, LINK_LEAST)) or not np.any(np.isclose(fractions, LINK_MOST)):
        raise BadInput("the sweep does not hold both ends of a link's signals")
    return float(openings[chosen].min())


# RUNS
def long_eyes(environment, compiled, card, parameters):
    bits = prbs15(prbs.SKIPPED_BITS + LONG_BITS)
    stop = (prbs.START_NS + (len(bits) + eye.LATEST_BITS + 1) * prbs.BIT_NS) * 1e-9
    runs = []
    for index, (band, setting) in enumerate(RANGES.items()):
        source = environment.folder / f"long_input_{band}.txt"
        write_source(source, setting["mean"], setting["swing"], bits, stop,
                     fitted_density(parameters, band, setting["mean"]), SEED + index)
        runs.append((f"long_{band}", band, source))
    waves = transient(environment, compiled, card, "MALOR model, long PRBS15 eyes", runs, stop, "long_eyes")
    for band in RANGES:
        time, signal = waves[f"long_{band}"]
        percent, absolute, swing, phase = opening(time, signal, bits)
        emit(f"long_eye_{band}_pct", percent)
        emit(f"long_eye_{band}_mv", 1e3 * absolute)
        emit(f"long_swing_{band}_mv", 1e3 * swing)
        emit(f"wander_{band}_mv", 1e3 * wander(time, signal, bits, phase))


def sweep_bits():
    bits = prbs.prbs7(prbs.SKIPPED_BITS + SWEEP_PERIODS * prbs.LENGTH)
    return bits, (prbs.START_NS + (len(bits) + eye.LATEST_BITS + 1) * prbs.BIT_NS) * 1e-9


def sweep(environment, compiled, card, parameters):
    bits, stop = sweep_bits()
    runs, seed = [], SEED + 100
    for band, setting in RANGES.items():
        for index, amplitude in enumerate(setting["sweep"]):
            # The zero level never goes below a dark photodiode, so a large swing raises the mean
            mean = max(setting["mean"], amplitude / 2)
            source = environment.folder / f"sweep_input_{band}_{index}.txt"
            write_source(source, mean, amplitude, bits, stop, fitted_density(parameters, band, mean), seed)
            runs.append((f"sweep_{band}_{index}", band, source))
            seed += 1
    waves = transient(environment, compiled, card, "MALOR model, dynamic range", runs, stop, "sweep")
    for band, setting in RANGES.items():
        rows = []
        for index, amplitude in enumerate(setting["sweep"]):
            percent, absolute, swing, _ = opening(*waves[f"sweep_{band}_{index}"], bits)
            rows.append((amplitude, max(setting["mean"], amplitude / 2), percent, absolute, swing))
        table = np.array(rows)
        np.savetxt(environment.folder / f"sweep_{band}.txt", table, fmt="%.6e",
                   header="amplitude_a mean_a opening_pct opening_v swing_v")
        emit(f"sensitivity_{band}_ua", 1e6 * crossing(table[:, 0], table[:, 2], EYE_GOAL_PCT))
        emit(f"linear_{band}_ua", 1e6 * compression(table[:, 0], table[:, 4], setting["swing"]))
        largest, closed = overload(table[:, 0], table[:, 2], EYE_GOAL_PCT)
        emit(f"overload_{band}_ua", 1e6 * largest)
        emit(f"overload_{band}_closes", int(closed))


def threshold_points(up, down):
    """{name: (range, mean)}: each range at its threshold and at the far end of the thresholds' spread."""
    return {"up_hi": ("hi", up), "top_hi": ("hi", up + UP_SPREAD_A),
            "down_lo": ("lo", down), "bottom_lo": ("lo", down - DOWN_SPREAD_A)}


def thresholds(environment, up, down):
    """The model refitted at each threshold's mean, swept over the signals a link can bring there."""
    points = threshold_points(up, down)
    if points["bottom_lo"][1] <= 0:
        raise BadInput(f"the low range's threshold of {down * 1e6:g} uA leaves no mean below its spread")
    bits, stop = sweep_bits()
    seed = SEED + 200
    for fit, names in (("threshold", ("up_hi", "down_lo")), ("far", ("top_hi", "bottom_lo"))):
        chosen = {name: points[name] for name in names}
        means = {band: mean for band, mean in chosen.values()}
        folder = environment.folder / f"fit_{fit}"
        # The transistors' eye at a threshold's mean costs two minutes, so these fits leave the edges unskewed
        compiled, card, transistor, _ = model_bench.fitted(environment, means, folder, skews=False)
        parameters = parameters_of(card)
        runs = []
        for name, (band, mean) in chosen.items():
            emit(f"mean_{name}_ua", 1e6 * mean)
            emit(f"hp_{name}_khz", transistor[f"hp_{band}_khz"])
            for index, fraction in enumerate(THRESHOLD_SWEEP):
                source = folder / f"input_{name}_{index}.txt"
                write_source(source, mean, fraction * mean, bits, stop, fitted_density(parameters, band, mean), seed)
                runs.append((f"{name}_{index}", band, source))
                seed += 1
        waves = transient(environment, compiled, card, "MALOR model at the range thresholds", runs, stop,
                          f"thresholds_{fit}")
        for name, (band, mean) in chosen.items():
            rows = []
            for index, fraction in enumerate(THRESHOLD_SWEEP):
                percent, absolute, swing, _ = opening(*waves[f"{name}_{index}"], bits)
                rows.append((fraction * mean, mean, percent, absolute, swing))
            table = np.array(rows)
            np.savetxt(environment.folder / f"threshold_{name}.txt", table, fmt="%.6e",
                       header="amplitude_a mean_a opening_pct opening_v swing_v")
            emit(f"eye_{name}_pct", link_opening(THRESHOLD_SWEEP, table[:, 2]))


def parameters_of(card):
    values = {}
    for line in card.read_text().splitlines():
        if line.startswith("+"):
            name, value = line[1:].split("=")
            values[name.strip()] = float(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m malor.model_runs")
    parser.add_argument("--up", type=float, default=UP_A * 1e6, help="I_up in uA")
    parser.add_argument("--down", type=float, default=DOWN_A * 1e6, help="I_down in uA")
    parser.add_argument("--thresholds-only", action="store_true", help="leave out the long eyes and the sweep")
    arguments = parser.parse_args(argv)
    environment = deck.Environment()
    if not arguments.thresholds_only:
        compiled, card, _, _ = model_bench.fitted(environment)
        parameters = parameters_of(card)
        long_eyes(environment, compiled, card, parameters)
        sweep(environment, compiled, card, parameters)
    thresholds(environment, arguments.up * 1e-6, arguments.down * 1e-6)


if __name__ == "__main__":
    main_guard(main)
