"""Crossover and phase margin of the main loop, the offset loop and the common-mode servo."""

import copy
import os
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import breaks, deck
from .data import BadInput, emit, read_table

LOWEST_HZ, HIGHEST_HZ, POINTS_PER_DECADE = 1.0, 100e9, 100
PHASE_STEP_DEG = 5.0  # largest phase change between two samples that still lets a crossing be read
RANGES = {"hi": ("0", "10u"), "lo": ("{vdd}", "100u")}  # range pin, mean photocurrent
PARTS = [deck.BENCHES / "lib" / "fixture.spice", deck.BENCHES / "lib" / "photodiode.spice"]


@dataclass
class Break:
    subcircuit: str
    instance: str  # path below the fixture
    net: str
    roles: tuple
    unit: str
    reason: str


UNITS = {"mhz": 1e6, "khz": 1e3}

# NAMED BREAKS
BREAKS = {
    "main": Break("malor_tia_pair", "xafe.xtia", "iin", ("mos.gate",), "mhz",
                  "every path back to the input fingers of the main TIA ends on their gates"),
    "replica": Break("malor_tia_pair", "xafe.xtia", "idum", ("mos.gate",), "mhz",
                     "the same loop in the replica TIA, which carries the same parts"),
    "offset": Break("malor_offset_loop", "xafe.xofs", "ctl", ("mos.gate",), "khz",
                    "the sink gate is the only gate on the integrator output"),
    "servo": Break("malor_buffer", "xafe.xbuf", "cm", ("mos.gate",), "khz",
                   "the sensed mean reaches the servo only through the gate of xsb"),
}


# LOOP GAIN FROM THE TWO RUNS
def probes(prefix, net):
    """ngspice names of the broken net and of the probe source below one instance path."""
    return f"{prefix}.{net}_break", f"v.{prefix}.{breaks.SOURCE}"


def control(labels, stem):
    """Two sweeps, voltage then current injection, each written as STEM_v.txt and STEM_i.txt.

    `labels` maps a label to (broken net, probe source) in ngspice's flat names.
    """
    names = " ".join(f"v({net}) i({source})" for net, source in labels.values())
    sweep = f"ac dec {POINTS_PER_DECADE} {LOWEST_HZ:g} {HIGHEST_HZ:g}"
    lines = [f".param {breaks.VOLTAGE}=1 {breaks.CURRENT}=0", ".control", f"save {names}", "set numdgt=15",
             "set wr_singlescale", "set wr_vecnames"]
    for run, (voltage, current) in (("v", (1, 0)), ("i", (0, 1))):
        if run == "i":
            lines += [f"alterparam {breaks.VOLTAGE}={voltage}", f"alterparam {breaks.CURRENT}={current}", "reset"]
        lines.append(sweep)
        vectors = []
        for label, (net, source) in labels.items():
            # The voltage run holds v(NET_break) - v(NET) at 1, so the return side is read one volt below
            lines += [f"let v_forward_{label} = v({net})",
                      f"let v_return_{label} = v({net}) - {1 if run == 'v' else 0}",
                      f"let i_break_{label} = i({source})"]
            vectors += [f"v_return_{label}", f"v_forward_{label}", f"i_break_{label}"]
        lines.append(f"wrdata {stem}_{run}.txt {' '.join(vectors)}")
    lines.append(".endc")
    return "\n".join(lines)


def combine(voltage_run, current_run):
    """T with -1 as the critical point, from Tian's two injections at one break.

    The voltage run holds v(y) - v(x) = 1 across the break, where y is the moved side that feeds the loop
    forward and x the side that returns it. The current run drives 1 A into x, and i(vsrc) flows from y to x
    through the source, so the current into y is -i(vsrc).
    """
    returned = voltage_run["v_return"]
    into_forward = -current_run["i_break"]
    total = returned + into_forward
    if np.any(1 + total == 0):
        raise BadInput("the two injections give a loop gain with no finite value")
    return -total / (1 + total)


def loop_gains(folder, stem, labels):
    """{label: (frequency, T)} with -1 as the critical point."""
    runs = []
    for run in ("v", "i"):
        need = [f"{kind}_{label}" for label in labels for kind in ("v_return", "v_forward", "i_break")]
        table = read_table(folder / f"{stem}_{run}.txt", need=need)
        frequency = table["frequency"].real
        decades = np.log10(frequency[-1] / frequency[0])
        if frequency[0] > LOWEST_HZ * 1.001 or frequency[-1] < HIGHEST_HZ * 0.999:
            raise BadInput(f"{stem}_{run}.txt does not sweep {LOWEST_HZ:g} Hz to {HIGHEST_HZ:g} Hz")
        if len(frequency) < POINTS_PER_DECADE * decades:
            raise BadInput(f"{stem}_{run}.txt has fewer than {POINTS_PER_DECADE} points a decade")
        runs.append(table)
    if not np.array_equal(runs[0]["frequency"], runs[1]["frequency"]):
        raise BadInput(f"the two sweeps of {stem} differ in frequency")
    gains = {}
    for label in labels:
        voltage, current = ({kind: table[f"{kind}_{label}"] for kind in ("v_return", "v_forward", "i_break")}
                            for table in runs)
        if np.max(np.abs(voltage["v_forward"] - voltage["v_return"] - 1)) > 1e-6:
            raise BadInput(f"{stem} {label}: the voltage injection is not one volt across the break")
        gains[label] = (runs[0]["frequency"].real, combine(voltage, current))
    return gains


def write_gain(path, frequency, gain):
    rows = np.column_stack([frequency, gain.real, gain.imag])
    np.savetxt(path, rows, fmt="%.10e", header="frequency t t", comments="")


# MARGIN READING
def margin(frequency, gain, name="T"):
    """(crossover in Hz, phase margin in degrees, number of crossings) at the worst crossing of |T| = 1.

    The margin is the angle of -T at the crossing, from -180 to 180 degrees, so it needs no unwrapping from a
    low-frequency phase that may sit at exactly 180 degrees. A crossing above the real axis reads negative.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise BadInput(f"{name}: frequency and T do not match")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BadInput(f"{name}: frequency does not rise from above zero")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise BadInput(f"{name}: T is zero or not finite")
    level = np.log(np.abs(gain))
    if level[0] <= 0:
        raise BadInput(f"{name}: |T| is below 1 at {frequency[0]:g} Hz, so the sweep cannot show the crossover")
    if level[-1] >= 0:
        raise BadInput(f"{name}: |T| is still above 1 at {frequency[-1]:g} Hz")
    above = level >= 0
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        step = np.degrees(np.angle(gain[index + 1] / gain[index]))
        if abs(step) > PHASE_STEP_DEG:
            raise BadInput(f"{name}: the phase moves {step:.1f} degrees between two samples at a crossing")
        log_f = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
        phase = np.degrees(np.angle(-gain[index])) + fraction * step
        found.append((float(np.exp(log_f)), float((phase + 180) % 360 - 180)))
    crossover, worst = min(found, key=lambda crossing: crossing[1])
    return crossover, worst, len(found)


# TESTBENCH
def body(item):
    """Sources and both ranges of the fixture, with the probe names of each range."""
    lines = ["vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    labels = {}
    for label, (level, mean) in RANGES.items():
        lines += [f"vrng_{label} rng_{label} 0 {level}",
                  f"x{label} iin_{label} outp_{label} outn_{label} rng_{label} vdd 0 vpd up_{label} down_{label} "
                  "fixture",
                  f"xpd_{label} vpd iin_{label} photodiode",
                  f"imean_{label} vpd iin_{label} dc {mean}"]
        labels[label] = probes(f"x{label}.{item.instance}", item.net)
    return "\n".join(lines), labels


def measure(environment, netlist, name, item, log):
    split, moved = breaks.split(netlist, item.subcircuit, item.net, item.roles)
    log.write(f"{name}: {moved} terminals of {item.subcircuit} moved off {item.net}\n")
    cells = environment.folder / f"margins_{name}_cells.spice"
    cells.write_text(split)
    broken = copy.copy(environment)
    broken.netlist = cells
    sources, labels = body(item)
    stem = f"margins_{name}"
    text = deck.assemble(f"MALOR loop gain broken at {item.net} in {item.subcircuit}", PARTS,
                         sources + "\n" + control(labels, stem), broken)
    deck.run(text, environment.folder, stem)
    return loop_gains(environment.folder, stem, labels)


def main():
    environment = deck.Environment()
    netlist = environment.netlist.read_text()
    with open(environment.folder / "margins.log", "w") as log:
        log.write(f"corner {environment.corner}, {environment.vdd} V, {environment.temp} C\n")
        for name, item in BREAKS.items():
            gains = measure(environment, netlist, name, item, log)
            for label, (frequency, gain) in gains.items():
                write_gain(environment.folder / f"margins_{name}_{label}.txt", frequency, gain)
                crossover, phase_margin, count = margin(frequency, gain, f"{name} {label}")
                log.write(f"{name} {label}: |T| = {abs(gain[0]):.4g} at {frequency[0]:g} Hz, {count} crossings, "
                          f"worst at {crossover:.6g} Hz\n")
                emit(f"pm_{name}_{label}_deg", phase_margin)
                emit(f"fc_{name}_{label}_{item.unit}", crossover / UNITS[item.unit])


if __name__ == "__main__":
    try:
        main()
    # Every line with an '=' is read as a figure, so none goes out with an error
    except BadInput as error:
        print(f"error: {str(error).replace('=', ':')}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        if (folder := os.environ.get("SIGNOFF_DIR")) and Path(folder).is_dir():
            (Path(folder) / "margins_traceback.txt").write_text(traceback.format_exc())
        print("error: margins crashed, see margins_traceback.txt in the run folder", file=sys.stderr)
        sys.exit(1)
