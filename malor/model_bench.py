"""Model testbench: fit the Verilog-A model to the transistors at one corner, then measure it as ac and noise do."""

import re
import subprocess
import sys

import numpy as np

from . import breaks, deck, eye, model_fit, prbs
from .data import BadInput, emit, main_guard, read_table

SOURCE = deck.ROOT / "model" / "malor_afe.va"
PARTS = [deck.BENCHES / "lib" / "fixture.spice", deck.BENCHES / "lib" / "photodiode.spice"]
MODEL_PARTS = [deck.BENCHES / "lib" / "photodiode.spice", deck.BENCHES / "lib" / "limiter_input.spice"]
RANGES = {"hi": {"mean": 10e-6, "sweep": 250e-6, "pin": "0"},
          "lo": {"mean": 100e-6, "sweep": 1.5e-3, "pin": "{vdd}"}}
SWEEP_STEPS = 20  # on each side of the mean; every DC point of the held front end needs gmin stepping
EYE_SWING = {"hi": 20e-6, "lo": 200e-6}  # pp, as in the eye testbench
EYE_BITS = prbs.prbs7(prbs.SKIPPED_BITS + prbs.LENGTH)  # one period, half the eye testbench's
SKEWS = np.linspace(-0.5, 0.5, 11)  # trial edge skews of the model, both ranges at once
SINK_GATE = "ctl"
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)

# Figures of benches/ac.sp and benches/noise.sp, taken with their own definitions
MEASURES = """
let zt_hi = v(outp_hi) - v(outn_hi)
let zt_lo = v(outp_lo) - v(outn_lo)
let zt_hi_db = db(zt_hi)
let zt_lo_db = db(zt_lo)
meas ac tz_hi_dbohm find zt_hi_db at=10meg
meas ac tz_lo_dbohm find zt_lo_db at=10meg
let edge_hi = tz_hi_dbohm - 3
let edge_lo = tz_lo_dbohm - 3
meas ac bw_hi_hz when zt_hi_db=edge_hi fall=1 from=10meg
meas ac bw_lo_hz when zt_lo_db=edge_lo fall=1 from=10meg
meas ac hp_hi_hz when zt_hi_db=edge_hi rise=last to=10meg
meas ac hp_lo_hz when zt_lo_db=edge_lo rise=last to=10meg
let bw_hi_mhz = bw_hi_hz / 1e6
let bw_lo_mhz = bw_lo_hz / 1e6
let hp_hi_khz = hp_hi_hz / 1e3
let hp_lo_khz = hp_lo_hz / 1e3
print bw_hi_mhz bw_lo_mhz hp_hi_khz hp_lo_khz
"""

NOISE = """
noise v(outp_{band},outn_{band}) isig_{band} dec 50 1meg 300meg
set input_low = "$&inoise_total"
setplot previous
let density_{band} = inoise_spectrum
wrdata {prefix}_noise_{band}.txt density_{band}
let last = real(frequency[length(frequency) - 1])
noise v(outp_{band},outn_{band}) isig_{band} lin 2 $&last 300meg
let noise_{band}_na = sqrt($input_low^2 + inoise_total^2) * 1e9
print noise_{band}_na
"""

OPERATING_POINT = """
let vos_{band} = v(outp_{band}) - v(outn_{band})
let vcm_{band} = (v(outp_{band}) + v(outn_{band})) / 2
let vin_{band} = v(iin_{band})
print vos_{band} vcm_{band} vin_{band}
"""


# NETLIST TEXT
def block(text, name):
    """Lines of one subcircuit definition, from .subckt to .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        if not inside and (match := deck.SUBCKT.match(line)) and match.group(1).lower() == name:
            inside = True
        if inside:
            lines.append(line)
            if deck.ENDS.match(line):
                return lines
    raise BadInput(f"no subcircuit {name}" if not lines else f"subcircuit {name} has no .ends")


def renamed(lines, names):
    pattern = re.compile(r"\b(" + "|".join(map(re.escape, names)) + r")\b", re.IGNORECASE)
    return [pattern.sub(lambda match: names[match.group(1).lower()], line) for line in lines]


def held_cells(netlist, parts, band):
    """Copies of the offset loop, the front end and its fixture whose sink gate is the global node hold_BAND.

    The offset loop removes DC at the output, so the DC transfer that shows the swing limits is taken with the sink
    gate held at its operating-point voltage instead of driven by the OTA.
    """
    held, moved = breaks.move(netlist, "malor_offset_loop", SINK_GATE, ("mos.gate",), f"hold_{band}")
    if moved != 1:
        raise BadInput(f"malor_offset_loop has {moved} gates on {SINK_GATE}, not the sink's alone")
    loop = block(held, "malor_offset_loop")
    suffix = f"_held_{band}"
    names = {"malor_offset_loop": "malor_offset_loop" + suffix, "malor_afe": "malor_afe" + suffix,
             "fixture": "fixture" + suffix}
    lines = renamed(loop[:1], names) + loop[1:]
    for name in ("malor_afe", "fixture"):
        lines += renamed(block(parts, name), names)
    return "\n".join(lines)


def log_values(log, need):
    values = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    if missing := [name for name in need if name not in values]:
        raise BadInput(f"the log lacks {', '.join(missing)}")
    return values


# TRANSISTOR RUN
def transistor_deck(environment, means):
    lines = [".options sparse", "vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    for band, setting in RANGES.items():
        lines += ["", f"* {'HIGH' if band == 'hi' else 'LOW'} RANGE",
                  f"vrng_{band} rng_{band} 0 {setting['pin']}",
                  f"x{band} iin_{band} outp_{band} outn_{band} rng_{band} vdd 0 vpd up_{band} down_{band} fixture",
                  f"xpd_{band} vpd iin_{band} photodiode",
                  f"isig_{band} vpd iin_{band} dc {means[band]:g} ac 1"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for band in RANGES:
        control += [OPERATING_POINT.format(band=band), f"let ctl_{band} = v(x{band}.{SINK_GATE})",
                    f"print ctl_{band}"]
    control += ["ac dec 40 1k 10g", MEASURES, "let zin_hi = v(iin_hi)", "let zin_lo = v(iin_lo)",
                "wrdata transistor_ac.txt zt_hi zt_lo zin_hi zin_lo"]
    control += [NOISE.format(band=band, prefix="transistor") for band in RANGES]
    control.append(".endc")
    return deck.assemble("MALOR model fit, transistor runs", PARTS, "\n".join(lines + control), environment)


def held_deck(environment, values, means):
    """DC transfer of both ranges with the sink gate held where the operating point put it."""
    netlist = environment.netlist.read_text()
    parts = deck.flatten(PARTS[0], deck.subcircuits(netlist))
    lines = [".global hold_hi hold_lo", "vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, setting in RANGES.items():
        lines += [held_cells(netlist, parts, band), "",
                  f"* {'HIGH' if band == 'hi' else 'LOW'} RANGE",
                  f"vrng_{band} rng_{band} 0 {setting['pin']}",
                  f"xheld_{band} iin_{band} outp_{band} outn_{band} rng_{band} vdd 0 vpd hup_{band} hdown_{band} fixture_held_{band}",
                  f"xpd_{band} vpd iin_{band} photodiode",
                  f"ihold_{band} vpd iin_{band} dc {means[band]:g}",
                  f"vhold_{band} hold_{band} 0 dc {values[f'ctl_{band}']:.9g}"]
        low, high = means[band] - setting["sweep"], means[band] + setting["sweep"]
        control += [f"dc ihold_{band} {low:g} {high:g} {setting['sweep'] / SWEEP_STEPS:g}",
                    f"let swing_{band} = v(outp_{band}) - v(outn_{band})",
                    f"wrdata transistor_dc_{band}.txt swing_{band}"]
    control.append(".endc")
    return deck.assemble("MALOR model fit, held offset loop", PARTS, "\n".join(lines + control), environment)


def transistor_runs(environment, folder, means):
    log = deck.run(transistor_deck(environment, means), folder, "transistors")
    need = [f"{name}_{band}" for band in RANGES for name in ("vos", "vcm", "vin", "ctl")]
    need += ["tz_hi_dbohm", "tz_lo_dbohm", "bw_hi_mhz", "bw_lo_mhz", "hp_hi_khz", "hp_lo_khz", "noise_hi_na",
             "noise_lo_na"]
    values = log_values(log, need)
    deck.run(held_deck(environment, values, means), folder, "held")
    return values


def bit_source(name, positive, negative, swing, mean):
    """The eye testbench's photocurrent: the mean and EYE_BITS as a PWL current from `positive` into `negative`."""
    corners = " ".join(f"{ns:g}n {mean + level * swing:.9g}" for ns, level in prbs.pwl_points(EYE_BITS))
    return f"i{name} {positive} {negative} pwl({corners})"


def eye_stop_ns():
    return prbs.START_NS + (len(EYE_BITS) + eye.LATEST_BITS) * prbs.BIT_NS


def eye_swings(means):
    # A swing beyond twice the mean would take the photodiode below dark
    return {band: min(EYE_SWING[band], 2 * means[band]) for band in RANGES}


def eye_control(names):
    """Transient of the eye testbench, writing v(outp, outn) of each name in `names` to eye_NAME.txt."""
    saves = " ".join(f"v(outp_{name}) v(outn_{name})" for name in names)
    lines = [".control", f"save {saves}", f"tran 5p {eye_stop_ns():g}n 0 20p", f"linearize {saves}",
             "set wr_singlescale", "set wr_vecnames"]
    for name in names:
        lines += [f"let vdiff = v(outp_{name}) - v(outn_{name})", f"wrdata eye_{name}.txt vdiff"]
    return lines + [".endc"]


def transistor_eye_deck(environment, means):
    lines = ["vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    for band, setting in RANGES.items():
        lines += [f"vrng_{band} rng_{band} 0 {setting['pin']}",
                  f"x{band} iin_{band} outp_{band} outn_{band} rng_{band} vdd 0 vpd up_{band} down_{band} fixture",
                  f"xpd_{band} vpd iin_{band} photodiode",
                  bit_source(f"bits_{band}", "vpd", f"iin_{band}", eye_swings(means)[band], means[band])]
    body = "\n".join(lines + eye_control(list(RANGES)))
    return deck.assemble("MALOR model fit, transistor eyes", PARTS, body, environment)


def read_eye(folder, name):
    table = read_table(folder / f"eye_{name}.txt", need=("time", "vdiff"))
    return np.real(table["time"]), np.real(table["vdiff"])


def eye_figures(folder, name):
    """(opening %, rise s, fall s, opening about 0 V %) of the eye written under `name`."""
    time, signal = read_eye(folder, name)
    percent, phase, about_zero = eye.eye_openings(time, signal, EYE_BITS)
    rise, fall = eye.edges(time, signal, EYE_BITS, phase)
    return percent, rise, fall, about_zero


def transistor_eyes(environment, folder, means):
    deck.run(transistor_eye_deck(environment, means), folder, "transistor_eyes")
    return {band: eye_figures(folder, band) for band in RANGES}


# FIT
def fit(folder, values):
    """Model parameters by range from the transistor runs in `folder`."""
    ac = read_table(folder / "transistor_ac.txt", need=("frequency", "zt_hi", "zt_lo", "zin_hi", "zin_lo"))
    frequency = np.real(ac["frequency"])
    middle = int(np.argmin(abs(np.log(frequency / model_fit.MID_BAND_HZ))))
    parameters, details = {}, {}
    for band, setting in RANGES.items():
        input_resistance = float(np.real(ac[f"zin_{band}"][middle]))
        response = model_fit.fit_response(frequency, ac[f"zt_{band}"], input_resistance)
        noise_table = read_table(folder / f"transistor_noise_{band}.txt", need=("frequency", f"density_{band}"))
        noise = model_fit.fit_noise(np.real(noise_table["frequency"]), np.real(noise_table[f"density_{band}"]))
        dc = read_table(folder / f"transistor_dc_{band}.txt", need=(f"swing_{band}",))
        current = np.real(next(iter(dc.values())))
        swing = model_fit.fit_swing(current, np.real(dc[f"swing_{band}"]), values[f"vos_{band}"])
        parameters.update({f"tz_{band}": response.tz, f"fn_{band}": response.natural, f"q_{band}": response.quality,
                           f"fhp_{band}": response.corner, f"fp_{band}": response.loop_pole,
                           f"shelf_{band}": response.shelf, f"fs_{band}": response.shelf_corner,
                           f"vos_{band}": values[f"vos_{band}"],
                           f"vcm_{band}": values[f"vcm_{band}"], f"vlp_{band}": swing.positive,
                           f"vln_{band}": swing.negative, f"rin_{band}": input_resistance,
                           f"vin_{band}": values[f"vin_{band}"], f"iw_{band}": noise.white,
                           f"en_{band}": noise.voltage(), f"kf_{band}": noise.flicker})
        details[band] = (response, noise, swing)
    parameters["ct"] = model_fit.INPUT_CAPACITANCE_F
    return parameters, details


def write_parameters(folder, parameters, details):
    card = ".model malor_afe_fit malor_afe\n" + "".join(f"+ {name}={value:.9g}\n" for name, value in parameters.items())
    (folder / "model_card.spice").write_text(card)
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    for band, (response, noise, swing) in details.items():
        dominant, second = response.poles
        lines += [f"poles_{band} {dominant:.6g} {second:.6g}", f"response_misfit_{band} {response.misfit:.4g}",
                  f"noise_misfit_{band} {noise.misfit:.4g}", f"swing_tz_{band} {swing.tz:.6g}",
                  f"swing_centre_{band} {swing.centre:.6g}", f"swing_misfit_{band} {swing.misfit:.4g}"]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def compile_model(folder):
    compiled = folder / "malor_afe.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(compiled)], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not compiled.is_file():
        raise BadInput(f"openvaf failed on {SOURCE}, see {folder / 'openvaf.log'}")
    return compiled


# MODEL RUN
def model_instances():
    lines = ["vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    for band, setting in RANGES.items():
        lines += [f"vrng_{band} rngdrv_{band} 0 {setting['pin']}",
                  f"rrng_{band} rngdrv_{band} rng_{band} 1k",
                  f"nafe_{band} iin_{band} outp_{band} outn_{band} rng_{band} vdd 0 malor_afe_fit",
                  f"xpd_{band} vpd iin_{band} photodiode",
                  f"xlim_{band} outp_{band} outn_{band} 0 limiter_input"]
    return lines


def model_deck(environment, compiled):
    lines = [".options sparse", f".include {environment.folder / 'model_card.spice'}"] + model_instances()
    lines += [f"isig_{band} vpd iin_{band} dc {setting['mean']:g} ac 1" for band, setting in RANGES.items()]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    control += [OPERATING_POINT.format(band=band) for band in RANGES]
    control += ["ac dec 40 1k 10g", MEASURES, "wrdata model_ac.txt zt_hi zt_lo"]
    control += [NOISE.format(band=band, prefix="model") for band in RANGES]
    control.append(".endc")
    return deck.assemble("MALOR model against the transistors", MODEL_PARTS, "\n".join(lines + control),
                         environment, osdi=[compiled])


def model_eye_deck(environment, compiled, cards, trials, means):
    """Eyes of the model on the eye testbench's stimulus, one pair of ranges for each .model name in `trials`."""
    lines = [f".include {card}" for card in cards] + ["vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    lines += [f"vrng_{band} rngdrv_{band} 0 {setting['pin']}" for band, setting in RANGES.items()]
    names = []
    for trial, model in enumerate(trials):
        for band in RANGES:
            name = f"{band}_{trial}"
            lines += [f"rrng_{name} rngdrv_{band} rng_{name} 1k",
                      f"nafe_{name} iin_{name} outp_{name} outn_{name} rng_{name} vdd 0 {model}",
                      f"xpd_{name} vpd iin_{name} photodiode",
                      f"xlim_{name} outp_{name} outn_{name} 0 limiter_input",
                      bit_source(f"bits_{name}", "vpd", f"iin_{name}", eye_swings(means)[band], means[band])]
            names.append(name)
    return deck.assemble("MALOR model eyes", MODEL_PARTS, "\n".join(lines + eye_control(names)), environment,
                         osdi=[compiled])


def skew_of(rise, fall):
    return (fall - rise) / (fall + rise)


def fit_skews(environment, folder, compiled, parameters, transistor, means):
    """Edge skew of each range that gives the model the transistors' ratio of rise to fall time.

    The skew is found from model eyes at SKEWS, since the tanh of the swing limits and the offset loop move the
    edges too.
    """
    trials = []
    cards = folder / "model_skews.spice"
    text = ""
    for index, skew in enumerate(SKEWS):
        trial = dict(parameters, skew_hi=skew, skew_lo=skew)
        text += f".model malor_afe_skew{index} malor_afe\n" + "".join(f"+ {name}={value:.9g}\n"
                                                                       for name, value in trial.items())
        trials.append(f"malor_afe_skew{index}")
    cards.write_text(text)
    deck.run(model_eye_deck(environment, compiled, [cards], trials, means), folder, "model_skews")
    fitted = {}
    for band in RANGES:
        ratios = np.array([skew_of(*eye_figures(folder, f"{band}_{index}")[1:3]) for index in range(len(SKEWS))])
        goal = skew_of(*transistor[band][1:3])
        if not np.all(np.diff(ratios) > 0):
            raise BadInput(f"the model's edges in range {band} do not follow its skew: {ratios}")
        if not ratios[0] <= goal <= ratios[-1]:
            raise BadInput(f"the transistors' edge ratio {goal:.3g} in range {band} is beyond the model's skews")
        fitted[f"skew_{band}"] = float(np.interp(goal, ratios, SKEWS))
    return fitted


def model_eyes(environment, folder, compiled, card, means):
    deck.run(model_eye_deck(environment, compiled, [card], ["malor_afe_fit"], means), folder, "model_eyes")
    return {band: eye_figures(folder, f"{band}_0") for band in RANGES}


def model_runs(environment, compiled):
    log = deck.run(model_deck(environment, compiled), environment.folder, "model")
    need = ["tz_hi_dbohm", "tz_lo_dbohm", "bw_hi_mhz", "bw_lo_mhz", "hp_hi_khz", "hp_lo_khz", "noise_hi_na",
            "noise_lo_na", "vos_hi", "vos_lo", "vcm_hi", "vcm_lo"]
    return log_values(log, need)


def write_response(folder):
    transistor = read_table(folder / "transistor_ac.txt", need=("frequency", "zt_hi", "zt_lo"))
    model = read_table(folder / "model_ac.txt", need=("frequency", "zt_hi", "zt_lo"))
    frequency = np.real(transistor["frequency"])
    if not np.allclose(frequency, np.real(model["frequency"]), rtol=1e-9):
        raise BadInput("the model and transistor sweeps differ in frequency")
    columns = [frequency]
    names = ["frequency"]
    for name, table, band in (("zt_hi", transistor, "hi"), ("zt_lo", transistor, "lo"),
                              ("zm_hi", model, "hi"), ("zm_lo", model, "lo")):
        columns += [np.real(table[f"zt_{band}"]), np.imag(table[f"zt_{band}"])]
        names += [name, name]
    rows = np.column_stack(columns)
    text = " ".join(f"{name:>16}" for name in names) + "\n"
    text += "".join(" ".join(f"{value:16.9e}" for value in row) + "\n" for row in rows)
    (folder / "model_response.txt").write_text(text)


# FIGURES
def compare(transistor, model):
    figures = {
        "bw_hi_err_pct": 100 * (model["bw_hi_mhz"] - transistor["bw_hi_mhz"]) / transistor["bw_hi_mhz"],
        "bw_lo_err_pct": 100 * (model["bw_lo_mhz"] - transistor["bw_lo_mhz"]) / transistor["bw_lo_mhz"],
        "tz_hi_err_db": model["tz_hi_dbohm"] - transistor["tz_hi_dbohm"],
        "tz_lo_err_db": model["tz_lo_dbohm"] - transistor["tz_lo_dbohm"],
        "hp_hi_err_pct": 100 * (model["hp_hi_khz"] - transistor["hp_hi_khz"]) / transistor["hp_hi_khz"],
        "noise_hi_err_pct": 100 * (model["noise_hi_na"] - transistor["noise_hi_na"]) / transistor["noise_hi_na"],
    }
    for name in ("tz_hi_dbohm", "bw_hi_mhz", "tz_lo_dbohm", "bw_lo_mhz", "hp_hi_khz", "hp_lo_khz", "noise_hi_na",
                 "noise_lo_na"):
        figures[name] = model[name]
    for name in ("bw_hi_mhz", "bw_lo_mhz", "noise_hi_na"):
        figures[f"transistor_{name}"] = transistor[name]
    figures["vos_hi_mv"] = 1e3 * model["vos_hi"]
    figures["vcm_hi_v"] = model["vcm_hi"]
    return figures


def fitted(environment, means=None, folder=None, skews=True):
    """Fit the model at the corner and the mean photocurrents `means` (by range, the testbench's by default) in
    `folder`, compile it there, and return the compiled model, its .model card, the transistors' figures and
    their eyes (None without the skews)."""
    means = means or {band: setting["mean"] for band, setting in RANGES.items()}
    folder = folder or environment.folder
    folder.mkdir(parents=True, exist_ok=True)
    values = transistor_runs(environment, folder, means)
    eyes = transistor_eyes(environment, folder, means) if skews else None
    parameters, details = fit(folder, values)
    compiled = compile_model(folder)
    if skews:
        parameters.update(fit_skews(environment, folder, compiled, parameters, eyes, means))
    write_parameters(folder, parameters, details)
    return compiled, folder / "model_card.spice", values, eyes


def compare_eyes(transistor, model):
    figures = {}
    for band in RANGES:
        figures[f"eye_{band}_pct"] = model[band][0]
        figures[f"transistor_eye_{band}_pct"] = transistor[band][0]
        figures[f"eye_{band}_diff_pts"] = model[band][0] - transistor[band][0]
        figures[f"eye_{band}_zero_diff_pts"] = model[band][3] - transistor[band][3]
        for source, eyes in (("transistor_", transistor), ("", model)):
            figures[f"{source}rise_{band}_ps"] = 1e12 * eyes[band][1]
            figures[f"{source}fall_{band}_ps"] = 1e12 * eyes[band][2]
    return figures


def main():
    """The small-signal figures, or with the argument `eyes` the eyes, each from its own fit at the corner.

    The skew that only the eyes need takes most of a fit's time, so the small-signal figures, which do not depend
    on it, are fitted without it.
    """
    eyes = sys.argv[1:] == ["eyes"]
    if sys.argv[1:] and not eyes:
        raise BadInput(f"unknown arguments {sys.argv[1:]}: give none, or eyes")
    environment = deck.Environment()
    compiled, card, transistor, transistor_eye = fitted(environment, skews=eyes)
    if eyes:
        means = {band: setting["mean"] for band, setting in RANGES.items()}
        figures = compare_eyes(transistor_eye, model_eyes(environment, environment.folder, compiled, card, means))
    else:
        figures = compare(transistor, model_runs(environment, compiled))
        write_response(environment.folder)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
