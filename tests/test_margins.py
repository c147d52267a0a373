import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from malor import breaks, deck, margins
from malor.data import BadInput, read_table

CASES = Path(__file__).parent / "cases" / "margins"
CELLS = Path(__file__).parent.parent / "cells"

# TWO-POLE LOOP
GAIN, FIRST_POLE, SECOND_POLE = 1000.0, 1e3, 1e6


def two_pole(frequency):
    return GAIN / ((1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / SECOND_POLE))


def two_pole_answer():
    """Crossover and margin of the two-pole loop in closed form."""
    a, b = 1 / (FIRST_POLE * SECOND_POLE) ** 2, 1 / FIRST_POLE ** 2 + 1 / SECOND_POLE ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - GAIN ** 2))) / (2 * a))
    phase_margin = 180 - np.degrees(np.arctan(crossover / FIRST_POLE) + np.arctan(crossover / SECOND_POLE))
    return crossover, phase_margin


def sweep():
    decades = np.log10(margins.HIGHEST_HZ / margins.LOWEST_HZ)
    return np.logspace(np.log10(margins.LOWEST_HZ), np.log10(margins.HIGHEST_HZ),
                       int(decades * margins.POINTS_PER_DECADE) + 1)


def test_closed_form_is_what_the_circuit_means():
    # 786 kHz and 51.9 degrees from the quadratic in f squared
    crossover, phase_margin = two_pole_answer()
    assert crossover == pytest.approx(786.15e3, rel=1e-3)
    assert phase_margin == pytest.approx(51.90, abs=0.05)


def run_two_pole(folder, roles):
    netlist, moved = breaks.split((CASES / "two_pole.spice").read_text(), "two_pole", "fb", roles)
    labels = {"loop": margins.probes("x1", "fb")}
    text = "\n".join(["two-pole loop", netlist, "x1 two_pole", margins.control(labels, "two_pole"), ".end"])
    deck.run(text, folder, "two_pole")
    frequency, gain = margins.loop_gains(folder, "two_pole", labels)["loop"]
    return moved, frequency, gain


def test_two_pole_loop_through_ngspice(tmp_path):
    moved, frequency, gain = run_two_pole(tmp_path, ("vccs.control", "capacitor.end"))
    assert moved == 2
    assert np.abs(gain[0]) == pytest.approx(GAIN, rel=1e-3)
    crossover, phase_margin, count = margins.margin(frequency, gain)
    expected_crossover, expected_margin = two_pole_answer()
    assert count == 1
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=1.0)

    # The voltage run alone takes cin, which shorts the input side at high frequency, for loop gain
    voltage = read_table(tmp_path / "two_pole_v.txt")
    alone = -voltage["v_return_loop"] / voltage["v_forward_loop"]
    with pytest.raises(BadInput, match="still above 1"):
        margins.margin(frequency, alone)


def test_the_answer_does_not_depend_on_the_side_of_the_load(tmp_path):
    moved, frequency, gain = run_two_pole(tmp_path, ("vccs.control",))
    assert moved == 1
    crossover, phase_margin, _ = margins.margin(frequency, gain)
    expected_crossover, expected_margin = two_pole_answer()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=1.0)


# MARGIN READING
def test_one_crossing_reads_the_closed_form():
    frequency = sweep()
    crossover, phase_margin, count = margins.margin(frequency, two_pole(frequency))
    expected_crossover, expected_margin = two_pole_answer()
    assert count == 1
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)
    assert phase_margin == pytest.approx(expected_margin, abs=0.05)


def shaped(first_margin, second_margin):
    """|T| down through 1 at 10 kHz, up at 316 kHz and down again at 10 MHz, with the given margins there."""
    frequency = sweep()
    decade = np.log10(frequency)
    level_db = np.interp(decade, [0, 5, 6, 8, 11], [40, -10, 10, -10, -70])
    phase = np.interp(decade, [0, 4, 5.5, 7, 11], [-180 + first_margin, -180 + first_margin, -90,
                                                    -180 + second_margin, -180 + second_margin])
    return frequency, 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, at_hz", [(60, 30, 1e7), (30, 60, 1e4)])
def test_worst_of_several_crossings_in_either_order(first, second, at_hz):
    crossover, phase_margin, count = margins.margin(*shaped(first, second))
    assert count == 3
    assert phase_margin == pytest.approx(min(first, second), abs=1e-6)
    assert crossover == pytest.approx(at_hz, rel=1e-6)


def test_a_lag_past_180_degrees_reads_negative():
    frequency = sweep()
    gain = two_pole(frequency) * np.exp(-1j * frequency / 1e6 * 2.0)  # 115 degrees more at 1 MHz
    _, phase_margin, _ = margins.margin(frequency, gain)
    assert phase_margin < 0


def test_a_loop_that_never_drops_below_one_fails():
    frequency = sweep()
    with pytest.raises(BadInput, match="still above 1"):
        margins.margin(frequency, np.full(frequency.size, 10.0 + 0j))


def test_a_loop_that_starts_below_one_fails():
    frequency = sweep()
    with pytest.raises(BadInput, match="below 1"):
        margins.margin(frequency, two_pole(frequency) / 2000)


def test_a_crossing_between_coarse_samples_fails():
    frequency = np.logspace(0, 11, 12)
    with pytest.raises(BadInput, match="phase moves"):
        margins.margin(frequency, two_pole(frequency))


def test_mismatched_or_empty_arrays_fail():
    frequency = sweep()
    with pytest.raises(BadInput):
        margins.margin(frequency[:-1], two_pole(frequency))
    with pytest.raises(BadInput):
        margins.margin(frequency, np.where(frequency > 1e9, np.nan, two_pole(frequency)))


# READING THE RUNS
def test_garbled_and_missing_runs_fail(tmp_path):
    labels = {"x": ("x1.fb_break", "v.x1.vmargin")}
    with pytest.raises(BadInput, match="missing"):
        margins.loop_gains(tmp_path, "run", labels)
    shutil.copy(CASES / "garbled_v.txt", tmp_path / "run_v.txt")
    shutil.copy(CASES / "garbled_v.txt", tmp_path / "run_i.txt")
    with pytest.raises(BadInput):
        margins.loop_gains(tmp_path, "run", labels)


def test_a_short_sweep_fails(tmp_path):
    frequency = np.logspace(0, 9, 901)
    names = " ".join(f"{name} {name}" for name in ("v_return_x", "v_forward_x", "i_break_x"))
    columns = [frequency] + [part for value in (-0.5, 0.5, -0.1) for part in (np.full(901, value), np.zeros(901))]
    for run in ("v", "i"):
        np.savetxt(tmp_path / f"run_{run}.txt", np.column_stack(columns), header=f"frequency {names}", comments="")
    with pytest.raises(BadInput, match="does not sweep"):
        margins.loop_gains(tmp_path, "run", {"x": ("", "")})


def test_written_gain_reads_back_complex(tmp_path):
    frequency = sweep()
    margins.write_gain(tmp_path / "margins_x_hi.txt", frequency, two_pole(frequency))
    table = read_table(tmp_path / "margins_x_hi.txt", need=("t",))
    assert np.allclose(table["t"], two_pole(frequency), rtol=1e-9)
    assert np.allclose(table["frequency"], frequency, rtol=1e-9)


# SPLITTING
def test_main_input_gates_split_on_the_schematic():
    text, moved = breaks.split((CELLS / "malor_tia_pair.spice").read_text(), "malor_tia_pair", "iin", ("mos.gate",))
    assert moved == 8
    assert "xmsw_1 mmid1 rng iin mmid1" in text  # the range switch keeps its source on iin
    assert "xmrf_1b mrf1 iin vss" in text
    assert text.count("iin_break") == 9
    assert f"{breaks.SOURCE} iin_break iin dc 0 ac {{{breaks.VOLTAGE}}}" in text
    assert f"{breaks.SINK} 0 iin dc 0 ac {{{breaks.CURRENT}}}" in text


def test_sink_and_servo_gates_split_on_the_schematic():
    _, moved = breaks.split((CELLS / "malor_offset_loop.spice").read_text(), "malor_offset_loop", "ctl",
                            ("mos.gate",))
    assert moved == 1
    text, moved = breaks.split((CELLS / "malor_buffer.spice").read_text(), "malor_buffer", "cm", ("mos.gate",))
    assert moved == 1
    assert "xsb db cm_break tail vss" in text


def test_gates_split_on_the_extracted_form():
    text, moved = breaks.split((CASES / "extracted.spice").read_text(), "core", "iin", ("mos.gate",))
    assert moved == 2
    assert "X0 mx iin_break sm1 vss sky130_fd_pr__nfet_01v8" in text
    assert "X3 mmid rng iin mmid" in text
    assert "X5 om iin sky130_fd_pr__cap_mim_m3_1" in text
    assert "Cw0 iin mx" in text


def test_a_continued_line_is_rewritten_whole():
    text, moved = breaks.split((CASES / "continued.spice").read_text(), "stage", "in", ("mos.gate",))
    assert moved == 2
    assert "xn out in_break vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58" in text
    assert "\n+" not in text
    assert "rin in vss 10k" in text


def test_splitting_fails_on_bad_requests():
    extracted = (CASES / "extracted.spice").read_text()
    with pytest.raises(BadInput, match="no subcircuit"):
        breaks.split(extracted, "malor_buffer", "iin", ("mos.gate",))
    with pytest.raises(BadInput, match="no net"):
        breaks.split(extracted, "core", "nosuchnet", ("mos.gate",))
    with pytest.raises(BadInput, match="no terminal"):
        breaks.split(extracted, "core", "om", ("mos.gate",))
    with pytest.raises(BadInput, match="unknown terminal role"):
        breaks.split(extracted, "core", "iin", ("gate",))
    with pytest.raises(BadInput, match="cannot parse"):
        breaks.split((CASES / "unparsed.spice").read_text(), "stage", "in", ("mos.gate",))


def test_a_break_that_leaves_nothing_behind_fails():
    text = ".subckt inner a b\nxn b c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nr1 a b 1k\n.ends inner\n"
    with pytest.raises(BadInput, match="nothing drives"):
        breaks.split(text, "inner", "c", ("mos.gate",))


def test_named_breaks_match_the_cells():
    for item in margins.BREAKS.values():
        text = (CELLS / f"{item.subcircuit}.spice").read_text()
        _, moved = breaks.split(text, item.subcircuit, item.net, item.roles)
        assert moved == (8 if item.subcircuit == "malor_tia_pair" else 1)


# COMMAND
def test_command_outside_signoff_fails_without_figures(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "malor.margins"], capture_output=True, text=True, env=environ,
                          cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_move_puts_the_sink_gate_on_a_new_net_without_a_probe():
    text, moved = breaks.move((CELLS / "malor_offset_loop.spice").read_text(), "malor_offset_loop", "ctl",
                              ("mos.gate",), "hold_hi")
    assert moved == 1
    sink = next(line for line in text.splitlines() if line.startswith("xsink"))
    assert sink.split()[1:3] == ["iin", "hold_hi"]
    assert breaks.SOURCE not in text and breaks.SINK not in text
    assert "xcc_1 xz ctl" in text
