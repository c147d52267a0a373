import shutil
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def run_post(module, folder, *arguments):
    """Run a post-processing module on a run folder; returns the process and its (name, value) lines."""
    done = subprocess.run([sys.executable, "-m", f"malor.{module}", *arguments, str(folder)], capture_output=True,
                          text=True)
    pairs = [(name, float(value)) for name, value in (line.split(" = ") for line in done.stdout.splitlines())]
    return done, pairs


def run_values(module, folder, *arguments):
    """Run a post-processing module on a run folder; returns the process and {name: [values in order]}."""
    done, pairs = run_post(module, folder, *arguments)
    values = {}
    for name, value in pairs:
        values.setdefault(name, []).append(value)
    return done, values


def bad_inputs_fail(module, folder, file_name, cases):
    """The module must fail on a missing file and on each of the project-written bad copies in tests/cases/."""
    done, _ = run_post(module, folder)
    assert done.returncode != 0 and f"{file_name} is missing" in done.stderr
    for case in cases:
        shutil.copy(CASES / case, Path(folder) / file_name)
        done, _ = run_post(module, folder)
        assert done.returncode != 0, case
