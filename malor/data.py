"""Reading what a testbench wrote, and printing figures the way signoff reads them."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class BadInput(Exception):
    """A run folder or file that cannot give a figure."""


def run_folder(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise BadInput("no run folder: give it as the argument or in SIGNOFF_DIR")
    path = Path(folder)
    if not path.is_dir():
        raise BadInput(f"{path} is not a folder")
    return path


def read_table(path, need=()):
    """{vector name: array} of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under the same name, and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path} holds fewer than two rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BadInput(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BadInput(f"{path}: rows do not match the {len(names)} names of its header")
    if not np.all(np.isfinite(rows)):
        raise BadInput(f"{path} holds a value that is not finite")
    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    if missing := [name for name in need if name.lower() not in table]:
        raise BadInput(f"{path} lacks {', '.join(missing)}")
    scale = np.real(rows[:, 0])
    if np.any(np.diff(scale) <= 0):
        raise BadInput(f"{path}: its first column does not rise")
    return table


def emit(name, value):
    if not math.isfinite(value):
        raise BadInput(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a post-processing entry point; any bad input ends it with a message and exit code 2."""
    try:
        function()
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
