import os
import subprocess
import sys
from pathlib import Path

import pytest

from malor import logic_bench
from malor.data import BadInput

CASES = Path(__file__).parent / "cases" / "logic"
NAMES, LAST_LINE = logic_bench.BENCHES["malor_range_ctrl_tb"]


def read(case):
    return logic_bench.read_counts((CASES / case).read_text(), NAMES, LAST_LINE)


# KNOWN OUTPUTS
def test_passed_run():
    assert read("passed.txt") == {"logic_checks": 73, "logic_failures": 0, "logic_unknowns": 0}


def test_failures_and_unknowns_are_counted_apart():
    assert read("failed.txt") == {"logic_checks": 73, "logic_failures": 10, "logic_unknowns": 2}


# BAD OUTPUTS
@pytest.mark.parametrize("case, message", [("stopped.txt", "did not reach"), ("garbled.txt", "not a count"),
                                           ("twice.txt", "printed 2 times")])
def test_bad_output_fails(case, message):
    with pytest.raises(BadInput, match=message):
        read(case)


def test_missing_count_fails():
    text = (CASES / "passed.txt").read_text().replace("logic_unknowns = 0\n", "")
    with pytest.raises(BadInput, match="logic_unknowns is printed 0 times"):
        logic_bench.read_counts(text, NAMES, LAST_LINE)


def test_other_testbench_output_fails():
    reset_names, reset_last = logic_bench.BENCHES["malor_range_ctrl_reset_tb"]
    with pytest.raises(BadInput):
        logic_bench.read_counts((CASES / "passed.txt").read_text(), reset_names, reset_last)


# WHOLE TESTBENCH
def run_bench(folder, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "malor.logic_bench", str(folder)], capture_output=True, text=True,
                          env=environment)


def test_design_passes_with_its_checks(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert {name: int(value) for name, value in values.items() if "checks" not in name} == {
        "logic_failures": 0, "logic_unknowns": 0, "reset_failures": 0, "reset_unknowns": 0}
    assert int(values["logic_checks"]) >= 70 and int(values["reset_checks"]) >= 30


def test_missing_simulator_fails(tmp_path):
    done = run_bench(tmp_path, path=str(tmp_path))
    assert done.returncode != 0 and "not on PATH" in done.stderr


def test_missing_folder_fails(tmp_path):
    done = run_bench(tmp_path / "absent")
    assert done.returncode != 0 and "is not a folder" in done.stderr
