"""Automatic range mode on the whole front end, with the controller co-simulated in Icarus through d_cosim."""

import sys
from dataclasses import dataclass, field

import numpy as np

from . import deck, dcstep, prbs
from .data import BadInput, emit, main_guard, read_table

PARTS = [deck.BENCHES / "lib" / "fixture.spice", deck.BENCHES / "lib" / "photodiode.spice",
         deck.BENCHES / "lib" / "range_buffer.spice"]
CONTROLLER = deck.ROOT / "build" / "logic" / "malor_range_ctrl_cosim.vvp"

# CONTROLLER TIMING
CLOCK_NS = 100
HOLD_OFF_US = 256 * CLOCK_NS / 1e3
DEBOUNCE_US = 16 * CLOCK_NS / 1e3
RESET_US = 0.3

# THRESHOLDS AND STIMULUS
# The thresholds are found afresh at each corner by a triangle of the mean photocurrent about the planned values,
# with the range held, and every later window is centred on what was found.
PLANNED = {"up": 50.0, "down": 31.0}  # uA, doc/notes/range-thresholds.md
FIND_SPAN_UA = 8.0
FIND_RATE = 1.0  # uA/us; rising and falling trips are averaged, so the loop's lag cancels
WINDOW_UA = 3.0  # a trip must lie within this of the found threshold
RAMP_RATE = 0.25  # uA/us across each crossing and on through the settling after it
MOVE_RATE = 5.0  # uA/us elsewhere
FLOOR_UA = 0.2  # a ramp that would take the photocurrent lower stops here
CORRECTION_UA = 15.0  # the correction_lo row's bound on the low range's 3-sigma correction current
MARGIN_UA = 2.0  # plateaus lie this far from the found thresholds
PRBS_SWING_UA = 20.0
PRBS_US = 2.2  # covers the synchroniser and the debounce with 0.4 us to spare
SETTLE_US = 10.0  # before each plateau's bits start
AUTO_US = 1.0  # where the automatic mode is entered in the low range
MAX_STEP_NS = 10


# PROFILES
@dataclass
class Profile:
    """The mean photocurrent as (us, uA) corners, with the windows in which a change is counted."""

    points: list = field(default_factory=lambda: [])
    windows: list = field(default_factory=lambda: [])  # (name, start us, end us, changes expected, new range)
    bits: list = field(default_factory=lambda: [])  # (start us, stop us) of PRBS on top

    def start(self, level):
        self.points = [(0.0, level)]

    @property
    def now(self):
        return self.points[-1][0]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, level, rate=MOVE_RATE):
        level = max(level, FLOOR_UA)
        if level != self.level:
            self.points.append((self.now + abs(level - self.level) / rate, level))

    def dwell(self, duration):
        if duration > 0:
            self.points.append((self.now + duration, self.level))

    def current(self, time_us):
        corners = np.array(self.points)
        return np.interp(time_us, corners[:, 0], corners[:, 1])

    def pwl(self):
        return " ".join(f"{time:.6g}u {level:.6g}u" for time, level in self.points)


def crossing(profile, name, threshold, rising, new_range):
    """A slow ramp through `threshold` that goes on at the same rate until the change has settled."""
    sign = 1 if rising else -1
    begin = threshold - sign * WINDOW_UA
    profile.move(begin)
    start = profile.now
    latest = WINDOW_UA * 2 / RAMP_RATE + 2 * DEBOUNCE_US
    profile.move(begin + sign * RAMP_RATE * (latest + HOLD_OFF_US), RAMP_RATE)
    profile.windows.append((name, start, profile.now, 1, new_range))


def ramps(thresholds, shift=0.0):
    """Up through the up threshold, down through the down threshold and up again, or once each way with a bench
    current at the replica input that moves both thresholds by `shift`."""
    up, down = thresholds["up"] + shift, thresholds["down"] + shift
    profile = Profile()
    profile.start(max(down - 2 * WINDOW_UA, 1.0))
    profile.dwell(RESET_US + HOLD_OFF_US)
    crossing(profile, "up_1", up, True, 1)
    crossing(profile, "down_1", down, False, 0)
    if shift == 0:
        crossing(profile, "up_2", up, True, 1)
    profile.dwell(1.0)
    return profile


def plateau(profile, name, level, changes, new_range):
    profile.move(level)
    start = profile.now
    profile.dwell(SETTLE_US)
    profile.bits.append((profile.now, profile.now + PRBS_US))
    profile.dwell(PRBS_US + HOLD_OFF_US + 2 * DEBOUNCE_US if changes else PRBS_US + DEBOUNCE_US)
    profile.windows.append((name, start, profile.now, changes, new_range))


def plateaus(thresholds, flag):
    """PRBS7 on two plateaus about one threshold, in the range where its flag acts and after the hold-off.

    The up threshold is met in the automatic mode from reset. The down threshold is met in the low range set by
    the pin, with the automatic mode entered AUTO_US later, so the range change at reset's release and the
    mode change while lit are part of the run.
    """
    profile = Profile()
    if flag == "up":
        profile.start(thresholds["up"] - MARGIN_UA)
        profile.dwell(RESET_US + HOLD_OFF_US)
        plateau(profile, "below_up", thresholds["up"] - MARGIN_UA, 0, 0)
        plateau(profile, "above_up", thresholds["up"] + MARGIN_UA, 1, 1)
    else:
        profile.start(thresholds["down"] + MARGIN_UA)
        profile.windows.append(("manual", 0.0, AUTO_US, 1, 1))
        profile.dwell(AUTO_US + HOLD_OFF_US)
        plateau(profile, "above_down", thresholds["down"] + MARGIN_UA, 0, 1)
        plateau(profile, "below_down", thresholds["down"] - MARGIN_UA, 1, 0)
    return profile


def bits_pwl(profile, swing_ua=PRBS_SWING_UA):
    """PWL of the PRBS7 deviation about the mean, on only within each of the profile's bit windows."""
    corners = [(0.0, 0.0)]
    for start, stop in profile.bits:
        count = int(round((stop - start) * 1e3 / prbs.BIT_NS))
        level = 0.0
        for index, bit in enumerate(prbs.prbs7(count)):
            new = 0.5 if bit else -0.5
            if new != level:
                edge = start * 1e3 + index * prbs.BIT_NS
                corners += [(edge, level), (edge + prbs.EDGE_NS, new)]
                level = new
        end = start * 1e3 + count * prbs.BIT_NS
        corners += [(end, level), (end + prbs.EDGE_NS, 0.0)]
    return " ".join(f"{ns:.6g}n {level * swing_ua:.6g}u" for ns, level in corners)


# DECKS
def logic_lines(vdd, manual_low=False):
    auto = f"pwl(0 0 {AUTO_US}u 0 {AUTO_US + 0.001}u {vdd})" if manual_low else f"{vdd}"
    return f"""* CONTROLLER
vclk clk_a 0 pulse(0 {vdd} {CLOCK_NS / 2}n 1n 1n {CLOCK_NS / 2 - 1}n {CLOCK_NS}n)
vrst rst_a 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.001}u {vdd})
vauto auto_a 0 {auto}
vpin pin_a 0 {vdd if manual_low else 0}
aflags [clk_a rst_a auto_a pin_a up down] [clk rst_n auto rng_pin up_d down_d] flag_bridge
.model flag_bridge adc_bridge in_low={0.35 * vdd:.4g} in_high={0.65 * vdd:.4g} rise_delay=10p fall_delay=10p
actrl [clk rst_n auto rng_pin up_d down_d] [range_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["{CONTROLLER}"] delay=10p
arange [range_d] [range_a] range_bridge
.model range_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xbuf range_a rngdrv vdd 0 range_buffer
"""


def front_end(profile, shift_ua=0.0):
    lines = ["vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}", "xfe iin outp outn rngdrv vdd 0 vpd up down fixture",
             "xpd vpd iin photodiode", f"imean vpd iin pwl({profile.pwl()})"]
    if profile.bits:
        lines.append(f"ibits vpd iin pwl({bits_pwl(profile)})")
    if shift_ua:
        # Drawn out of the replica input, the bench current makes the sink carry that much more, as a correction
        # current of the same sign would
        lines.append(f"ibench xfe.xafe.idum vpd dc {shift_ua:.6g}u")
    return "\n".join(lines)


def transient(stop_us, step_ns, name):
    return f""".control
save v(outp) v(outn) v(rngdrv) v(up) v(down)
tran {step_ns}n {stop_us:.6g}u 0 {step_ns}n
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
let range = v(rngdrv)
let up = v(up)
let down = v(down)
wrdata {name}.txt vdiff range up down
.endc"""


def find_profile(flag):
    profile = Profile()
    profile.start(PLANNED[flag] - FIND_SPAN_UA)
    profile.dwell(SETTLE_US)
    profile.move(PLANNED[flag] + FIND_SPAN_UA, FIND_RATE)
    profile.move(PLANNED[flag] - FIND_SPAN_UA, FIND_RATE)
    return profile


def find_deck(flags):
    """A copy for each flag with the range held where the flag acts, each on a triangle about its planned threshold."""
    lines = ["vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}"]
    pins = {"up": "0", "down": "{vdd}"}
    for flag in flags:
        pin = pins[flag]
        lines += [f"vrng_{flag} rng_{flag} 0 {pin}",
                  f"xfe_{flag} iin_{flag} outp_{flag} outn_{flag} rng_{flag} vdd 0 vpd up_{flag} down_{flag} fixture",
                  f"xpd_{flag} vpd iin_{flag} photodiode", f"imean_{flag} vpd iin_{flag} pwl({find_profile(flag).pwl()})"]
    lets = "\n".join(f"let {flag} = v({flag}_{flag})" for flag in flags)
    lines.append(f""".control
save {" ".join(f"v({flag}_{flag})" for flag in flags)}
tran {MAX_STEP_NS}n {find_profile("up").now:.6g}u 0 {MAX_STEP_NS}n
set wr_singlescale
set wr_vecnames
{lets}
wrdata find.txt {" ".join(flags)}
.endc""")
    return "\n".join(lines)


# MEASUREMENT
def edges(time, signal, level):
    """(times, rising) of the crossings of `level`, interpolated."""
    above = signal > level
    turns = np.flatnonzero(above[1:] != above[:-1])
    if not len(turns):
        return np.array([]), np.array([], dtype=bool)
    share = (level - signal[turns]) / (signal[turns + 1] - signal[turns])
    return time[turns] + share * (time[turns + 1] - time[turns]), above[turns + 1]


def triangle_trip(time, flag, profile, vdd):
    """Mean photocurrent (uA) at which a flag trips, the rising and falling trips of a triangle averaged."""
    times, rising = edges(time, flag, vdd / 2)
    if len(times) != 2 or not rising[0] or rising[1]:
        raise BadInput(f"the flag crossed half the supply {len(times)} times on the triangle, not once each way")
    return float(np.mean(profile.current(times * 1e6)))


def changes(time, range_signal, vdd):
    times, rising = edges(time, range_signal, vdd / 2)
    return times * 1e6, rising.astype(int)


def judge(profile, change_times, new_ranges, time, vdiff, run_name, group):
    """Print, for each window, its changes and those in the wrong direction, and for each change the photocurrent
    and the settling after it.

    Windows that expect a change print their count as GROUP_changes and the others as GROUP_quiet_changes, so that
    one row holds every window of its kind.
    """
    if len(change_times) and (change_times.min() < profile.windows[0][1] or change_times.max() > profile.windows[-1][2]):
        raise BadInput(f"a range change at {change_times.min():.4g} us lies outside every window")
    for name, start, end, expected, new_range in profile.windows:
        inside = (change_times >= start) & (change_times < end)
        count = int(inside.sum())
        emit(f"{group}_changes" if expected else f"{group}_quiet_changes", count)
        emit(f"{group}_wrong", int(np.sum(new_ranges[inside] != new_range)))
        for moment in change_times[inside]:
            current = float(profile.current(moment))
            emit(f"{run_name}_{name}_at_ua", current)
            if group == "ramps":
                emit(f"ramps_{name.split('_')[0]}_ua", current)
            window = time <= (moment + HOLD_OFF_US) * 1e-6
            emit(f"{group}_settle_us", dcstep.settling(time[window], vdiff[window], moment * 1e-6) * 1e6)


def run(environment, title, body, name, need=("vdiff", "range", "up", "down")):
    text = deck.assemble(title, PARTS, body, environment)
    deck.run(text, environment.folder, name)
    return read_table(environment.folder / f"{name}.txt", need=need)


def found_thresholds(environment, flags):
    table = run(environment, "MALOR range detector trip points with the range held", find_deck(flags), "find", flags)
    thresholds = {}
    for flag in flags:
        # down is asserted below its threshold, so it is read inverted to trip rising first as up does
        signal = table[flag] if flag == "up" else environment.vdd - table[flag]
        thresholds[flag] = triangle_trip(table["time"], signal, find_profile(flag), environment.vdd)
        emit(f"found_{flag}_ua", thresholds[flag])
    return thresholds


PARTS_RUN = {"ramps": ("up", "down"), "mismatch": ("up", "down"), "plateaus_up": ("up",),
             "plateaus_down": ("down",)}


def runs_of(part, thresholds):
    """(name, profile, correction current in uA, manual low range at the start) of each run of a part."""
    if part == "ramps":
        return [("ramps", ramps(thresholds), 0.0, False)]
    if part == "mismatch":
        return [("plus", ramps(thresholds, -CORRECTION_UA), CORRECTION_UA, False),
                ("minus", ramps(thresholds, CORRECTION_UA), -CORRECTION_UA, False)]
    flag = part.split("_")[1]
    return [(part, plateaus(thresholds, flag), 0.0, flag == "down")]


def main():
    part = sys.argv[1] if len(sys.argv) > 1 else ""
    if part not in PARTS_RUN:
        raise BadInput(f"give the part to run: {', '.join(PARTS_RUN)}")
    if not CONTROLLER.is_file():
        raise BadInput(f"{CONTROLLER} is missing: make cosim compiles it")
    environment = deck.Environment()
    thresholds = found_thresholds(environment, PARTS_RUN[part])
    for name, profile, correction, manual_low in runs_of(part, thresholds):
        body = "\n".join([front_end(profile, correction), logic_lines(environment.vdd, manual_low),
                          transient(profile.now, MAX_STEP_NS, name)])
        table = run(environment, f"MALOR automatic range mode, {name}", body, name)
        change_times, new_ranges = changes(table["time"], table["range"], environment.vdd)
        judge(profile, change_times, new_ranges, table["time"], table["vdiff"], name, part.split("_")[0])


if __name__ == "__main__":
    main_guard(main)
