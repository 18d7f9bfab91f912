import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(route="route_clean.log", drc="drc_clean.rpt", antenna="antenna_clean.log",
        timing=(("slow", "timing_met.log"),)):
    arguments = [
        "--route-log", CASES / route,
        "--drc-report", CASES / drc,
        "--antenna-log", CASES / antenna,
    ]
    for corner, name in timing:
        arguments += ["--timing", f"{corner}={CASES / name}"]
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_figures:" in result.stderr or "error:" in result.stderr


# Known answers

def test_clean_block():
    values = figures(run())
    assert values == {
        "drc_violations": 0,
        "antenna_violations": 0,
        "setup_slack_slow_ns": 2.2943,
        "hold_slack_slow_ns": 0.3020,
    }


def test_last_route_iteration_counts():
    values = figures(run(route="route_dirty.log", drc="drc_dirty.rpt"))
    assert values["drc_violations"] == 3


def test_antenna_nets_counted():
    values = figures(run(antenna="antenna_dirty.log"))
    assert values["antenna_violations"] == 2


def test_worst_setup_in_later_group():
    values = figures(run(timing=[("fast", "timing_late_setup.log")]))
    assert values["setup_slack_fast_ns"] == -0.4519
    assert values["hold_slack_fast_ns"] == -0.1531


def test_worst_hold_in_later_group():
    values = figures(run(timing=[("fast", "timing_early_setup.log")]))
    assert values["setup_slack_fast_ns"] == -0.2193
    assert values["hold_slack_fast_ns"] == -0.0350


def test_corners_keep_their_names():
    result = run(timing=[("slow", "timing_met.log"), ("fast", "timing_late_setup.log")])
    values = figures(result)
    assert values["setup_slack_slow_ns"] == 2.2943
    assert values["setup_slack_fast_ns"] == -0.4519
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["drc_violations", "antenna_violations",
                     "setup_slack_slow_ns", "hold_slack_slow_ns",
                     "setup_slack_fast_ns", "hold_slack_fast_ns"]


# Missing or garbled reports

@pytest.mark.parametrize("route, drc", [
    ("route_garbled.log", "drc_dirty.rpt"),
    ("route_unfinished.log", "drc_dirty.rpt"),
    ("route_dirty.log", "drc_short.rpt"),
    ("route_dirty.log", "drc_clean.rpt"),
    ("route_clean.log", "drc_dirty.rpt"),
    ("route_dirty.log", "drc_garbled.rpt"),
    ("drc_clean.rpt", "drc_clean.rpt"),
])
def test_bad_route_reports(route, drc):
    refused(run(route=route, drc=drc))


@pytest.mark.parametrize("antenna", ["antenna_garbled.log", "timing_met.log"])
def test_bad_antenna_log(antenna):
    refused(run(antenna=antenna))


@pytest.mark.parametrize("timing", [
    "timing_garbled.log",
    "timing_wrong_sign.log",
    "timing_no_hold.log",
    "timing_failed.log",
    "timing_infinite.log",
    "antenna_clean.log",
])
def test_bad_timing_report(timing):
    refused(run(timing=[("slow", timing)]))


@pytest.mark.parametrize("missing", ["route", "drc", "antenna", "timing"])
def test_missing_file(missing):
    names = {"route": "route_clean.log", "drc": "drc_clean.rpt",
             "antenna": "antenna_clean.log", "timing": "timing_met.log"}
    names[missing] = "absent.log"
    refused(run(route=names["route"], drc=names["drc"], antenna=names["antenna"],
                timing=[("slow", names["timing"])]))


def test_bench_without_routed_block(tmp_path):
    # a copy of the bench in an empty tree finds no build/flow
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "flow.sh", tmp_path / "benches" / "flow.sh")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "out"))
    result = subprocess.run(["bash", str(tmp_path / "benches" / "flow.sh")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr
