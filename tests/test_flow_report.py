import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ishkar_watt import flow_report

CASES = Path(__file__).parent / "cases" / "flow"


def run(*timing, drc="drc_clean.rpt", log="route_clean.log"):
    return subprocess.run(
        [sys.executable, "-m", "ishkar_watt.flow_report", "--drc", str(CASES / drc),
         "--route-log", str(CASES / log), "--timing", *(f"{name}={CASES / path}" for name, path in timing)],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_routed_block_gives_its_figures():
    result = run(("slow", "sta_slow.log"), ("fast", "sta_fast.log"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_slack_ns": "99.2828", "hold_slack_ns": "0.1127",
                                      "route_violations": "0"}


def test_violations_are_counted():
    assert flow_report.count_violations(CASES / "drc_dirty.rpt", CASES / "route_dirty.log") == 2


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_is_picked_in_both_orders(order):
    timing = [(name, f"sta_unequal_{name}.log") for name in order]
    result = run(*timing)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_slack_ns": "5.0000", "hold_slack_ns": "0.0500",
                                      "route_violations": "0"}


@pytest.mark.parametrize("log", ["sta_truncated.log", "sta_garbled.log", "sta_unconstrained.log",
                                 "sta_stopped.log", "no_such.log", "drc_clean.rpt"])
def test_bad_timing_log_fails(log):
    result = run(("slow", "sta_slow.log"), ("fast", log))
    assert result.returncode != 0
    assert not figures(result.stdout)


@pytest.mark.parametrize("drc, log", [("no_such.rpt", "route_clean.log"),
                                      ("drc_clean.rpt", "route_dirty.log"),
                                      ("drc_dirty.rpt", "route_clean.log"),
                                      ("drc_clean.rpt", "no_such.log"),
                                      ("sta_slow.log", "route_clean.log")])
def test_bad_route_report_fails(drc, log):
    result = run(("slow", "sta_slow.log"), drc=drc, log=log)
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_unfinished_route_fails(tmp_path):
    text = (CASES / "route_clean.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    (tmp_path / "route.log").write_text(text)
    shutil.copy(CASES / "drc_clean.rpt", tmp_path)
    with pytest.raises(flow_report.ReportError, match="did not complete"):
        flow_report.count_violations(tmp_path / "drc_clean.rpt", tmp_path / "route.log")


def test_same_corner_twice_fails():
    result = run(("slow", "sta_slow.log"), ("slow", "sta_fast.log"))
    assert result.returncode != 0
