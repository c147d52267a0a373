"""The automatic range mode on the model: a slow ramp of the mean photocurrent with PRBS15 on top, the range chosen
by the co-simulated controller from the modelled detector, and the eye of every stretch."""

import subprocess

import numpy as np

from . import autorange_bench, deck, eye, model_bench, model_runs, prbs
from .data import BadInput, emit, main_guard, read_table

FLAGS_SOURCE = deck.ROOT / "model" / "malor_range_flags.va"
MEAN_START = 1e-6  # A; the zero level is dark, so the swing is twice the mean
MEAN_STOP = 250e-6  # the top of the low range's span
SETTLE_US = 30.0  # at the first mean, past the hold-off that follows reset
RAMP_US = 200.0
STRETCH_BITS = 1000
SEED = 20270


def mean_at(time):
    """Mean photocurrent in A at `time` in s: flat, then rising exponentially to MEAN_STOP."""
    share = np.clip((time * 1e6 - SETTLE_US) / RAMP_US, 0, 1)
    return MEAN_START * (MEAN_STOP / MEAN_START) ** share


def time_of(mean):
    return (SETTLE_US + RAMP_US * np.log(mean / MEAN_START) / np.log(MEAN_STOP / MEAN_START)) * 1e-6


def write_source(path, bits, stop, parameters, change):
    """The input file: mean, PRBS at twice the mean in pp, and the fitted input noise of the range in force, the
    low range's from `change` on."""
    time = np.arange(int(np.ceil(stop / model_runs.SAMPLE_S)) + 1) * model_runs.SAMPLE_S
    mean = mean_at(time)
    noise = {band: model_runs.shaped_noise(model_runs.fitted_density(parameters, band, 0.0), time.size,
                                           model_runs.SAMPLE_S, SEED + index, model_runs.NOISE_CUTOFF_HZ)
             for index, band in enumerate(("hi", "lo"))}
    # Shot noise follows the mean as it ramps, so it is drawn white and scaled sample by sample
    shot = model_runs.shaped_noise(lambda frequency: np.ones_like(frequency), time.size, model_runs.SAMPLE_S,
                                   SEED + 2, model_runs.NOISE_CUTOFF_HZ) * np.sqrt(2 * model_runs.ELECTRON_C * mean)
    noise = (np.where(time < change, noise["hi"], noise["lo"]) + shot) * np.clip(time / (prbs.START_NS * 1e-9), 0, 1)
    current = mean + 2 * mean * model_runs.bit_wave(bits, time) + noise
    np.savetxt(path, np.column_stack([time, current]), fmt="%.6e")


def compile_flags(folder):
    compiled = folder / "malor_range_flags.osdi"
    result = subprocess.run(["openvaf", str(FLAGS_SOURCE), "-o", str(compiled)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "openvaf_flags.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not compiled.is_file():
        raise BadInput(f"openvaf failed on {FLAGS_SOURCE}, see {folder / 'openvaf_flags.log'}")
    return compiled


def body(environment, source, thresholds, parameters, stop):
    step = model_runs.SAMPLE_S
    lines = [f".include {environment.folder / 'model_card.spice'}", "vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}",
             f"a_input [%id(vpd src)] input",
             f".model input filesource (file=\"{source}\" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1"
             " timerelative=false amplstep=false)",
             "nflags src iin rng up down vdd 0 flags_fit",
             f".model flags_fit malor_range_flags i_up={thresholds['up'] * 1e-6:.6g} "
             f"i_down={thresholds['down'] * 1e-6:.6g} fhp_hi={parameters['fhp_hi']:.6g} "
             f"fhp_lo={parameters['fhp_lo']:.6g}",
             "xpd vpd iin photodiode",
             "nafe iin outp outn rng vdd 0 malor_afe_fit",
             "cwp outp 0 20f", "cwn outn 0 20f",
             "cup up 0 5f", "cdown down 0 5f",
             autorange_bench.logic_lines(environment.vdd),
             "rrng rngdrv rng 1k",
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn) v(rngdrv)",
             f"tran {step:g} {stop:g} 0 {step:g}",
             "let vdiff = v(outp) - v(outn)", "let range = v(rngdrv)",
             "wrdata auto.txt vdiff range", ".endc"]
    return "\n".join(lines)


def stretches(time, signal, bits, change_times):
    """(first bit, mean in A, range, opening in %, opening about 0 V in %) of each stretch of STRETCH_BITS."""
    rows = []
    for first in range(prbs.SKIPPED_BITS, len(bits) - STRETCH_BITS + 1, STRETCH_BITS):
        last = first + STRETCH_BITS
        begin = (prbs.START_NS + first * prbs.BIT_NS) * 1e-9
        percent, _, about_zero = eye.eye_openings(time, signal, bits[:last], first)
        in_low = int(np.sum(change_times <= begin) % 2)
        rows.append((first, float(mean_at(begin)), in_low, percent, about_zero))
    return np.array(rows)


def main():
    environment = deck.Environment()
    if not autorange_bench.CONTROLLER.is_file():
        raise BadInput(f"{autorange_bench.CONTROLLER} is missing: make cosim compiles it")
    compiled, card, _, _ = model_bench.fitted(environment)
    parameters = model_runs.parameters_of(card)
    thresholds = autorange_bench.found_thresholds(environment, ("up", "down"))
    flags = compile_flags(environment.folder)

    stop = (SETTLE_US + RAMP_US) * 1e-6
    count = int((stop * 1e9 - prbs.START_NS) / prbs.BIT_NS) - eye.LATEST_BITS - 1
    bits = prbs.prbs(count, 15)
    change = time_of(thresholds["up"] * 1e-6) + 2 * autorange_bench.DEBOUNCE_US * 1e-6
    source = environment.folder / "auto_input.txt"
    write_source(source, bits, stop, parameters, change)

    text = deck.assemble("MALOR model, automatic range mode", model_bench.MODEL_PARTS[:1]
                         + [deck.BENCHES / "lib" / "range_buffer.spice"],
                         body(environment, source, thresholds, parameters, stop), environment,
                         osdi=[compiled, flags])
    deck.run(text, environment.folder, "auto")
    table = read_table(environment.folder / "auto.txt", need=("vdiff", "range"))
    time = np.real(table["time"])
    change_times, new_ranges = autorange_bench.changes(time, np.real(table["range"]), environment.vdd)
    change_times = change_times * 1e-6
    emit("auto_changes", len(change_times))
    for moment in change_times:
        emit("auto_change_ua", 1e6 * float(mean_at(moment)))

    rows = stretches(time, np.real(table["vdiff"]), bits, change_times)
    np.savetxt(environment.folder / "auto_stretches.txt", rows, fmt="%.6g",
               header="first_bit mean_a low_range opening_pct opening_zero_pct")
    for in_low, band in ((0, "hi"), (1, "lo")):
        chosen = rows[:, 2] == in_low
        if not chosen.any():
            raise BadInput(f"no stretch ran in the {band} range")
        begins = (prbs.START_NS + rows[:, 0] * prbs.BIT_NS) * 1e-9
        # Stretches that start within the hold-off after a change carry the loop's recovery and are kept apart
        recovering = np.zeros(len(rows), bool)
        for moment in change_times:
            recovering |= (begins >= moment - STRETCH_BITS * prbs.BIT_NS * 1e-9) & \
                (begins < moment + autorange_bench.HOLD_OFF_US * 1e-6)
        settled = chosen & ~recovering
        emit(f"auto_eye_{band}_pct", float(rows[settled, 3].min()))
        emit(f"auto_eye_zero_{band}_pct", float(rows[settled, 4].min()))
    if recovering.any():
        emit("auto_eye_recovering_pct", float(rows[recovering, 3].min()))


if __name__ == "__main__":
    main_guard(main)
