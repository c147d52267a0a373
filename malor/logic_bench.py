"""Logic testbench: compiles and runs the range controller's Icarus testbenches, and prints their counts."""

import re
import shutil
import subprocess
import sys

from . import deck
from .data import BadInput, main_guard, run_folder

RTL = deck.ROOT / "rtl"
DESIGN = RTL / "malor_range_ctrl.sv"

# Testbench, the counts it prints and its last line
BENCHES = {
    "malor_range_ctrl_tb": (("logic_checks", "logic_failures", "logic_unknowns"),
                            "end of range controller testbench"),
    "malor_range_ctrl_reset_tb": (("reset_checks", "reset_failures", "reset_unknowns"), "end of reset test"),
}
TOOLS = ("iverilog", "vvp")


def read_counts(text, names, last_line):
    """{name: count} from a testbench's output, which must print each count once and reach its last line."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(last_line) != 1:
        raise BadInput(f"the run did not reach '{last_line}'")
    counts = {}
    for name in names:
        found = [line for line in lines if re.match(rf"{name}\s*=", line)]
        if len(found) != 1:
            raise BadInput(f"{name} is printed {len(found)} times")
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", found[0])
        if not match:
            raise BadInput(f"{name} is not a count: {found[0]}")
        counts[name] = int(match.group(1))
    return counts


def run(command, log):
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BadInput(f"{' '.join(map(str, command))} exited with {done.returncode} (log in {log})")
    return done.stdout


def main():
    folder = run_folder()
    if missing := [tool for tool in TOOLS if shutil.which(tool) is None]:
        raise BadInput(f"{', '.join(missing)} not on PATH")

    counts = {}
    for bench, (names, last_line) in BENCHES.items():
        compiled = folder / f"{bench}.vvp"
        run(["iverilog", "-g2012", "-o", compiled, DESIGN, RTL / f"{bench}.sv"], folder / f"{bench}.compile.log")
        output = run(["vvp", "-n", compiled], folder / f"{bench}.log")
        for line in output.splitlines():
            if line.startswith(("FAIL", "unknown")):
                print(line, file=sys.stderr)
        counts.update(read_counts(output, names, last_line))

    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main_guard(main)
