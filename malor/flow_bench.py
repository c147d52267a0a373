"""Flow testbench: runs the stock OpenROAD flow on the range controller, and prints slack and violations."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import deck
from .data import BadInput, emit, main_guard

SCRIPT = deck.ROOT / "flow" / "run_flow.sh"
DESIGN = "malor_range_ctrl"
TOOLS = ("make", "yosys", "openroad", "klayout")
CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")

SECTION = re.compile(r"^slack (\w+) (\w+)$")
GROUP = re.compile(r"^(\S+)\s+([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)$", re.IGNORECASE)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


def read_slack(path):
    """{(check, corner): worst slack in ns} from the slack script's log, the least over every path group."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    sections, current = {}, None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if match := SECTION.match(line):
            current = (match.group(1), match.group(2))
            if current in sections:
                raise BadInput(f"{path} gives {' '.join(current)} twice")
            sections[current] = []
        elif current and (match := GROUP.match(line)) and match.group(1) != "Group":
            sections[current].append(float(match.group(2)))
    found = {}
    for check in CHECKS:
        for corner in CORNERS:
            values = sections.get((check, corner))
            if not values:
                raise BadInput(f"{path} gives no {check} slack at {corner}")
            found[check, corner] = min(values)
    return found


def read_route_drc(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    try:
        value = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise BadInput(f"{path} has no readable detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or isinstance(value, bool):
        raise BadInput(f"{path}: detailedroute__route__drc_errors is not a count")
    return value


def read_antenna(path):
    """Net violations of the last antenna check in the detailed routing log."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    found = ANTENNA.findall(path.read_text(errors="replace"))
    if not found:
        raise BadInput(f"{path} reports no antenna check")
    return int(found[-1])


def read_drc_count(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    text = path.read_text().strip()
    if not text.isdigit():
        raise BadInput(f"{path} does not hold a count")
    return int(text)


def report(work):
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    slack = read_slack(work / "slack.log")
    figures = {f"{check}_slack_{corner}_ns": slack[check, corner] for check in CHECKS for corner in CORNERS}
    figures["route_drc_errors"] = read_route_drc(logs / "5_2_route.json")
    figures["antenna_violations"] = read_antenna(logs / "5_2_route.log")
    figures["drc_markers"] = read_drc_count(reports / "6_drc_count.rpt")
    for name, value in figures.items():
        emit(name, value)


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["--read"]:
        if len(arguments) != 2:
            raise BadInput("--read takes one work folder")
        report(Path(arguments[1]))
        return

    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise BadInput("no run folder: give it as the argument or in SIGNOFF_DIR")
    if missing := [tool for tool in TOOLS if shutil.which(tool) is None]:
        raise BadInput(f"{', '.join(missing)} not on PATH")
    if missing := [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]:
        raise BadInput(f"{', '.join(missing)} unset")

    # A rerun in the same folder would only redo what make thinks stale
    work = Path(folder).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    done = subprocess.run([SCRIPT, work])
    if done.returncode != 0:
        raise BadInput(f"{SCRIPT.name} exited with {done.returncode}; logs in {work}")
    report(work)


if __name__ == "__main__":
    main_guard(main)
