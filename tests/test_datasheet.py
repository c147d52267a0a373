import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from malor import datasheet, sheet_plots
from malor.data import BadInput

CASES = Path(__file__).parent / "cases" / "datasheet"
LABEL = "test run"
DOCUMENT = "# Sheet\n\nIntro.\n\n<!-- BEGIN GENERATED TABLES -->\nold tables\n<!-- END GENERATED TABLES -->\n\nAfter.\n"


@pytest.fixture
def project(tmp_path):
    """A copy of the cases: signoff/ with a configuration, its limits and pending, and its run folder run/."""
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    (tmp_path / "run" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "run" / "report.json", tmp_path / "run")
    shutil.copy(CASES / "run" / "values.csv", tmp_path / "run" / "spec")
    return tmp_path


@pytest.fixture
def benches(tmp_path):
    """A run folder whose spec/ holds copies of the model and margins cases."""
    shutil.copytree(CASES / "benches", tmp_path / "run" / "spec")
    return tmp_path / "run"


def results(project):
    pending = datasheet.read_pending(project / "signoff" / "pending")
    _, _, found = datasheet.tabulate(project / "run", project, pending)
    return {result.row.name: result for result in found}


def values_file(project):
    return project / "run" / "spec" / "values.csv"


def rewrite(path, change):
    path.write_text(change(path.read_text()))


def lines_reversed(text):
    header, *rows = text.splitlines()
    return "\n".join([header] + rows[::-1]) + "\n"


# WORST CORNER AND MARGIN
@pytest.mark.parametrize("order", [lambda text: text, lines_reversed], ids=["file order", "reversed"])
def test_worst_corner_in_both_orders(project, order):
    rewrite(values_file(project), order)
    found = results(project)
    # gain is worst at the first corner (second value there), delay at the last
    assert (found["gain"].worst_corner, found["gain"].worst_value) == ("tt", 64.0)
    assert found["gain"].worst_margin == pytest.approx(4.0)
    assert (found["delay"].worst_corner, found["delay"].worst_value) == ("fast", 12.0)
    assert found["headroom"].worst_corner == "slow"
    assert found["headroom"].worst_margin == pytest.approx(0.02)


def test_margin_is_to_the_nearest_bound_and_signed():
    row = datasheet.Row("offset", "offset.offset_mv", -6.0, 6.0, "mV", "", ["tt"], True)
    assert datasheet.margin(row, -5.5) == pytest.approx(0.5)
    assert datasheet.margin(row, 3.8) == pytest.approx(2.2)
    assert datasheet.margin(row, 7.0) == pytest.approx(-1.0)
    lower = datasheet.Row("gain", "ac.gain_db", 60.0, None, "dB", "", ["tt"], True)
    assert datasheet.margin(lower, 58.0) == pytest.approx(-2.0)


def test_three_sigma_row_reads_per_corner(project):
    offset = results(project)["offset"]
    assert offset.values["slow"] == [-5.5, 2.0]
    assert (offset.worst_corner, offset.worst_margin) == ("slow", pytest.approx(0.5))
    assert offset.status == "met"
    assert datasheet.corner_cell(offset, "tt") == "-2.9 to 3.8 (+2.2)"


def test_row_on_every_sample_reads_each_sample(project):
    headroom = results(project)["headroom_samples"]
    assert headroom.values["tt"] == [0.24, 0.21, 0.26] and headroom.values["slow"] == [0.16, 0.14, 0.18]
    assert (headroom.worst_corner, headroom.worst_margin) == ("slow", pytest.approx(-0.01))
    assert headroom.status == "missed"


@pytest.mark.parametrize("where", ["tt sample 4", "tt", "tt, 3sigma of 3 samples"])
def test_sample_value_that_does_not_fit_its_row_fails(project, where):
    rewrite(values_file(project), lambda text: text.replace("headroom_samples,tt sample 2,", f'headroom_samples,"{where}",'))
    with pytest.raises(BadInput, match="headroom_samples"):
        results(project)


def test_missed_open_stretch_and_sources(project):
    found = results(project)
    assert found["delay"].status == "missed"
    assert datasheet.corner_cell(found["delay"], "fast") == "**12 (-2) missed**"
    assert found["gain_stretch"].status == "missed, stretch, gates nothing"
    assert found["model_bw"].status == "open (not measured: no model yet)"
    assert found["model_bw"].worst_value is None
    assert found["model_bw"].source == "model"
    assert found["gain"].source == "extracted core (C only), other blocks schematic"
    assert datasheet.corner_cell(found["power"], "slow") == ""


def test_report_that_fails_a_met_row_marks_it_missed(project):
    path = project / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][0] = {"name": "gain", "status": "fail", "text": "seems to lack its prefix"}
    path.write_text(json.dumps(report))
    assert results(project)["gain"].status == "missed (seems to lack its prefix)"


def test_report_that_passes_a_missed_row_is_an_error(project):
    path = project / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][1]["status"] = "pass"
    path.write_text(json.dumps(report))
    with pytest.raises(BadInput, match="delay is missed here but passed"):
        results(project)


def test_analog_configuration_source():
    assert datasheet.source_of("analog", {"cells": ["malor_tia_pair"], "layout": "x"}, set()) == "extracted core alone"
    assert datasheet.source_of("models", {"cells": ["malor_buffer"]}, set()) == "schematic"
    every = {"cells": ["malor_tia_pair", "malor_bias"]}
    assert datasheet.source_of("models", every, {"malor_tia_pair", "malor_bias"}) == \
        "extracted blocks (C only), block-to-block wiring estimated"
    assert datasheet.source_of("models", every, {"malor_bias"}) == "extracted bias (C only), other blocks schematic"


# BAD INPUT
def test_missing_values_file_fails(project):
    values_file(project).unlink()
    with pytest.raises(BadInput, match="values.csv is missing"):
        results(project)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gain,fast,68.0", "gain,fast,sixty"), "is not a number"),
    (lambda text: text.replace("row,where,value", "row,corner,value"), "header"),
    (lambda text: text.replace("delay,slow,3.0,ps,schematic", "delay,slow,3.0"), "fields"),
    (lambda text: text.replace("power,tt,7.5,mW,schematic", "power,tt,nan,mW,schematic"), "not finite"),
    (lambda text: "row,where,value,unit,netlist\n", "holds no value"),
], ids=["word", "header", "short line", "nan", "empty"])
def test_garbled_values_file_fails(project, change, message):
    rewrite(values_file(project), change)
    with pytest.raises(BadInput, match=message):
        results(project)


def test_row_without_a_corner_it_must_hold_fails(project):
    rewrite(values_file(project), lambda text: text.replace("headroom,fast,0.30,V,schematic\n", ""))
    with pytest.raises(BadInput, match="headroom has no value at fast"):
        results(project)


def test_unknown_row_fails(project):
    rewrite(values_file(project), lambda text: text + "bandwidth,tt,500,MHz,schematic\n")
    with pytest.raises(BadInput, match="does not have: bandwidth"):
        results(project)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("power,tt,7.5", "power,slow,7.5"), "which it does not hold"),
    (lambda text: text.replace('"fast, 3sigma of 30 samples"', '"fast, sigma of 30 samples"'), "3sigma of 30"),
    (lambda text: text.replace("delay,tt,4.0,ps", "delay,tt,4.0,ns"), "unit"),
], ids=["corner", "statistic", "unit"])
def test_value_that_does_not_fit_its_row_fails(project, change, message):
    rewrite(values_file(project), change)
    with pytest.raises(BadInput, match=message):
        results(project)


def test_missing_or_garbled_configuration_fails(project):
    (project / "signoff" / "front.limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(BadInput, match="front.limits.toml"):
        results(project)
    (project / "signoff" / "front.toml").unlink()
    with pytest.raises(BadInput, match="front.toml is missing"):
        results(project)


def test_garbled_report_fails(project):
    (project / "run" / "report.json").write_text("{\"name\": \"front\"")
    with pytest.raises(BadInput, match="cannot be read"):
        results(project)


def test_printed_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("loop_tau_hi_us = 1.305\nouter = 2\nloop_tau_hi_us = 2.5e-1 at= 1e-7\n")
    assert datasheet.read_printed(log, "loop_tau_hi_us") == [1.305, 0.25]
    log.write_text("loop_tau_hi_us = 1.305\nloop_tau_hi_us = high\n")
    with pytest.raises(BadInput, match="is not a number"):
        datasheet.read_printed(log, "loop_tau_hi_us")
    with pytest.raises(BadInput, match="prints no recover_hi_to_lo_us"):
        datasheet.read_printed(log, "recover_hi_to_lo_us")
    with pytest.raises(BadInput, match="is missing"):
        datasheet.read_printed(tmp_path / "run.log", "loop_tau_hi_us")


# DOCUMENT
def test_splice_keeps_the_prose_and_repeats_cleanly():
    once = datasheet.splice(DOCUMENT, LABEL, ["build/signoff/front"], ["| a |", ""])
    twice = datasheet.splice(once, LABEL, ["build/signoff/front"], ["| a |", ""])
    assert once == twice
    assert once.startswith("# Sheet\n\nIntro.\n\n<!-- BEGIN GENERATED TABLES: written by malor/datasheet.py")
    assert "old tables" not in once and "| a |" in once and once.endswith("<!-- END GENERATED TABLES -->\n\nAfter.\n")


@pytest.mark.parametrize("document", [DOCUMENT.replace("<!-- END GENERATED TABLES -->", ""),
                                      DOCUMENT + "<!-- BEGIN GENERATED TABLES -->\n"],
                         ids=["no end", "two begins"])
def test_splice_needs_exactly_one_pair_of_markers(document):
    with pytest.raises(BadInput, match="marker"):
        datasheet.splice(document, LABEL, [], [])


def run_datasheet(project, *runs):
    out = project / "sheet.md"
    out.write_text(DOCUMENT)
    done = subprocess.run([sys.executable, "-m", "malor.datasheet", "--label", LABEL, "--root", str(project),
                           *[str(run) for run in runs], str(out)], capture_output=True, text=True)
    return done, out.read_text()


def test_command_writes_the_tables(project):
    done, text = run_datasheet(project, project / "run")
    assert done.returncode == 0, done.stderr
    assert "| `delay` | Delay | at most 10 ps | 12 | fast | -2 | missed |" in text
    assert "| `model_bw` |" in text and "| `model` | the model is not built |" in text
    assert "test run" in text and "After." in text


def test_command_fails_on_a_missing_run(project):
    done, text = run_datasheet(project, project / "nothing")
    assert done.returncode == 2 and "report.json is missing" in done.stderr
    assert "old tables" in text


# PICTURE READERS
def test_eye_corner_is_the_lowest_in_both_orders(project):
    values = datasheet.read_values(values_file(project))
    assert sheet_plots.worst_corner(values, "gain") == "tt"
    values["gain"].reverse()
    assert sheet_plots.worst_corner(values, "gain") == "tt"
    assert sheet_plots.worst_corner(values, "delay") == "slow"
    with pytest.raises(BadInput, match="no row eye_hi"):
        sheet_plots.worst_corner(values, "eye_hi")


def test_one_pole_crossover():
    frequency = np.logspace(3, 10, 2001)
    at, phase = sheet_plots.crossover(frequency, 100 / (1 + 1j * frequency / 1e6))
    assert at == pytest.approx(1e6 * np.sqrt(9999), rel=2e-3)
    assert phase == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(9999))), abs=0.1)


def test_two_pole_crossover_from_the_case_file():
    found = sheet_plots.read_margins(CASES / "benches" / "margins" / "tt")
    assert set(found) == {"one_pole_hi", "two_poles_lo"}
    frequency, gain = found["two_poles_lo"]
    expected = brentq(lambda f: 1000 / np.sqrt((1 + (f / 1e5) ** 2) * (1 + (f / 1e8) ** 2)) - 1, 1e6, 1e10)
    at, phase = sheet_plots.crossover(frequency, gain)
    assert at == pytest.approx(expected, rel=0.01)
    assert phase == pytest.approx(180 - np.degrees(np.arctan(expected / 1e5) + np.arctan(expected / 1e8)), abs=1.0)


def test_no_crossover_below_unity_fails():
    frequency = np.logspace(3, 10, 101)
    with pytest.raises(BadInput, match="below 1"):
        sheet_plots.crossover(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_model_corner_that_differs_most_in_both_orders(benches, tmp_path):
    spec = benches / "spec"
    assert sheet_plots.present_corners(spec, "model") == ["tt", "fast", "slow"]
    # the fast case's model pole is 20% low and the slow one's 5%
    assert sheet_plots.most_different(spec, ["tt", "slow", "fast"]) == "fast"
    slow, fast = spec / "model" / "slow", spec / "model" / "fast"
    slow.rename(tmp_path / "swap")
    fast.rename(slow)
    (tmp_path / "swap").rename(fast)
    assert sheet_plots.most_different(spec, ["tt", "slow", "fast"]) == "slow"
    assert sheet_plots.model_difference_db(sheet_plots.read_model(slow)[1]) == pytest.approx(
        -20 * np.log10(0.8), rel=0.02)


def test_model_reader_needs_complex_vectors(tmp_path):
    text = (CASES / "benches" / "model" / "tt" / "model_response.txt").read_text()
    (tmp_path / "model_response.txt").write_text(text.replace("zm_lo zm_lo", "zm_lo zm_lo_imag"))
    with pytest.raises(BadInput, match="complex"):
        sheet_plots.read_model(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("frequency t t", "frequency gain gain"), "lacks t"),
    (lambda text: text.replace("e+03", "e+0x", 1), "could not convert"),
    (lambda text: "\n".join(text.splitlines()[:2]), "fewer than two rows"),
], ids=["no t", "word", "one row"])
def test_garbled_margins_file_fails(tmp_path, change, message):
    text = (CASES / "benches" / "margins" / "tt" / "margins_one_pole_hi.txt").read_text()
    (tmp_path / "margins_main_hi.txt").write_text(change(text))
    with pytest.raises(BadInput, match=message):
        sheet_plots.read_margins(tmp_path)


def test_empty_margins_folder_fails(tmp_path):
    with pytest.raises(BadInput, match="holds no margins"):
        sheet_plots.read_margins(tmp_path)


# PICTURES
def test_model_and_margins_pictures_are_drawn(benches, tmp_path):
    written = sheet_plots.draw(benches, tmp_path / "out", LABEL, ["model", "margins"])
    assert [path.name for path in written] == ["model.png", "loop_gains.png"]
    for path in written:
        assert 2_000 < path.stat().st_size < 100_000


def test_absent_bench_folders_are_skipped_plainly(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    assert sheet_plots.draw(tmp_path / "run", tmp_path / "out", LABEL, ["model", "margins"]) == []
    printed = capsys.readouterr().out
    assert "skipped model.png" in printed and "skipped loop_gains.png" in printed
    assert not list((tmp_path / "out").iterdir())


def test_present_but_garbled_bench_fails(benches, tmp_path):
    path = tmp_path / "run" / "spec" / "margins" / "tt" / "margins_one_pole_hi.txt"
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(BadInput):
        sheet_plots.draw(tmp_path / "run", tmp_path / "out", LABEL, ["margins"])
    (tmp_path / "run" / "spec" / "margins" / "tt").rename(tmp_path / "run" / "spec" / "margins" / "ss_hot")
    with pytest.raises(BadInput, match="tt is missing"):
        sheet_plots.draw(tmp_path / "run", tmp_path / "out", LABEL, ["margins"])


def test_a_transistor_bench_is_never_skipped(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(BadInput, match="ac/tt is missing"):
        sheet_plots.draw(tmp_path / "run", tmp_path / "out", LABEL, ["ac"])
