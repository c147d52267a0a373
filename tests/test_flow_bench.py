import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from malor import flow_bench
from malor.data import BadInput

CASES = Path(__file__).parent / "cases" / "flow"
WORK = CASES / "work"
LOGS = Path("logs/sky130hd/malor_range_ctrl/base")
REPORTS = Path("reports/sky130hd/malor_range_ctrl/base")


@pytest.fixture
def work(tmp_path):
    """The flow's work folder as the bench finds it; the two log excerpts are kept as text and put in place here."""
    shutil.copytree(WORK, tmp_path / "work")
    shutil.copy(CASES / "slack.txt", tmp_path / "work" / "slack.log")
    shutil.copy(CASES / "route.txt", tmp_path / "work" / LOGS / "5_2_route.log")
    return tmp_path / "work"


def read(folder):
    done = subprocess.run([sys.executable, "-m", "malor.flow_bench", "--read", str(folder)], capture_output=True,
                          text=True)
    return done, {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# KNOWN REPORTS
def test_flow_run_figures(work):
    done, figures = read(work)
    assert done.returncode == 0, done.stderr
    assert figures == {"setup_slack_slow_ns": 58.816, "setup_slack_fast_ns": 59.589, "hold_slack_slow_ns": 0.394,
                       "hold_slack_fast_ns": 0.188, "route_drc_errors": 0, "antenna_violations": 0,
                       "drc_markers": 0}


@pytest.mark.parametrize("asynchronous, clock", [("-1.250", "0.693"), ("0.394", "-2.500")])
def test_worst_group_sets_the_slack(work, asynchronous, clock):
    text = (work / "slack.log").read_text()
    text = text.replace("asynchronous                            0.394", f"asynchronous  {asynchronous}")
    text = text.replace("clk                                     0.693", f"clk  {clock}")
    (work / "slack.log").write_text(text)
    slack = flow_bench.read_slack(work / "slack.log")
    assert slack["hold", "slow"] == min(float(asynchronous), float(clock))
    assert slack["hold", "fast"] == 0.188 and slack["setup", "slow"] == 58.816


def test_corners_are_not_swapped(work):
    slack = flow_bench.read_slack(work / "slack.log")
    assert slack["setup", "slow"] < slack["setup", "fast"] and slack["hold", "slow"] > slack["hold", "fast"]


@pytest.mark.parametrize("counts, last", [((3, 0), 0), ((0, 2), 2)])
def test_last_antenna_check_counts(tmp_path, counts, last):
    log = tmp_path / "route.log"
    log.write_text("".join(f"[INFO ANT-0002] Found {count} net violations.\n" for count in counts))
    assert flow_bench.read_antenna(log) == last


def test_route_and_drc_counts(work):
    (work / LOGS / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 4}\n')
    (work / REPORTS / "6_drc_count.rpt").write_text("7\n")
    _, figures = read(work)
    assert figures["route_drc_errors"] == 4 and figures["drc_markers"] == 7


# MISSING AND GARBLED REPORTS
@pytest.mark.parametrize("report", ["slack.log", LOGS / "5_2_route.json", LOGS / "5_2_route.log",
                                    REPORTS / "6_drc_count.rpt"])
def test_missing_report_fails(work, report):
    (work / report).unlink()
    done, _ = read(work)
    assert done.returncode != 0 and "is missing" in done.stderr


@pytest.mark.parametrize("report, text", [
    ("slack.log", "slack setup slow\nNo paths found.\n"),
    ("slack.log", "slack setup slow\nclk 1.0\nslack setup slow\nclk 2.0\n"),
    (LOGS / "5_2_route.json", '{"detailedroute__route__drc_errors": "none"}'),
    (LOGS / "5_2_route.json", "{"),
    (LOGS / "5_2_route.log", "[INFO DRT-0180] Post processing.\n"),
    (REPORTS / "6_drc_count.rpt", ""),
    (REPORTS / "6_drc_count.rpt", "-1\n"),
])
def test_garbled_report_fails(work, report, text):
    (work / report).write_text(text)
    done, _ = read(work)
    assert done.returncode != 0 and "error:" in done.stderr


def test_missing_corner_fails(work):
    text = (work / "slack.log").read_text().replace("slack hold fast", "slack hold typical")
    (work / "slack.log").write_text(text)
    with pytest.raises(BadInput, match="no hold slack at fast"):
        flow_bench.read_slack(work / "slack.log")


def test_flow_without_its_tools_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "malor.flow_bench", str(tmp_path)], capture_output=True, text=True,
                          env={"PATH": str(tmp_path)})
    assert done.returncode != 0 and "not on PATH" in done.stderr
