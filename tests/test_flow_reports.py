"""Figures of the sequencer flow, read from report excerpts in tests/cases/flow."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
FLOW_SCRIPT = ROOT / "scripts" / "flow.sh"

spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "scripts" / "flow_reports.py")
flow_reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_reports)


def make_run(tmp_path, corners="corners_good.rpt", drc="route_drc_clean.rpt",
             route="route_metrics.json", finish="finish_metrics.json"):
    run = tmp_path / "run"
    reports, logs = flow_reports.run_folders(run)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((corners, reports / "6_finish_corners.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (route, logs / "5_2_route.json"), (finish, logs / "6_report.json")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return run


def printed(run, capsys):
    status = flow_reports.main([str(run)])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return status, figures, out.err


# Good run
def test_good_run_gives_worst_over_both_corners(tmp_path, capsys):
    status, figures, errors = printed(make_run(tmp_path), capsys)
    assert status == 0 and errors == ""
    assert figures["route_violations"] == "0"
    assert figures["setup_slack_ns"] == "5.3996"
    assert figures["hold_slack_ns"] == "0.1466"
    assert figures["setup_slack_fast_ns"] == "7.2576"
    assert figures["hold_slack_slow_ns"] == "0.3744"
    assert figures["cell_count"] == "224"


def test_corner_lines_are_read_before_the_paths():
    slacks = flow_reports.read_corner_slacks(CASES / "corners_good.rpt")
    assert slacks == {("slow", "setup"): 5.3996, ("slow", "hold"): 0.3744,
                      ("fast", "setup"): 7.2576, ("fast", "hold"): 0.1466}


# Broken reports
@pytest.mark.parametrize("case, reason", [
    ("corners_missing_hold.rpt", "no slack for fast hold"),
    ("corners_garbled.rpt", "not a number"),
    ("corners_unconstrained.rpt", "no constrained path"),
    (None, "No such file"),
])
def test_unreadable_corner_report_prints_no_slack(tmp_path, capsys, case, reason):
    status, figures, errors = printed(make_run(tmp_path, corners=case), capsys)
    assert status == 1
    assert reason in errors
    assert not any("slack" in name for name in figures)
    assert figures["route_violations"] == "0"


def test_slack_that_disagrees_with_the_flow_metrics_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    metrics = flow_reports.run_folders(run)[1] / "6_report.json"
    metrics.write_text(metrics.read_text().replace("0.146559", "0.2"))
    status, figures, errors = printed(run, capsys)
    assert status == 1 and "finish__timing__hold__ws" in errors
    assert "hold_slack_ns" not in figures


def test_router_report_must_match_its_metrics(tmp_path, capsys):
    status, figures, errors = printed(make_run(tmp_path, drc="route_drc_short.rpt"), capsys)
    assert status == 1 and "lists 1 violations" in errors
    assert "route_violations" not in figures
    assert figures["setup_slack_ns"] == "5.3996"


@pytest.mark.parametrize("missing", ["drc", "route"])
def test_missing_router_output_prints_no_count(tmp_path, capsys, missing):
    status, figures, errors = printed(make_run(tmp_path, **{missing: None}), capsys)
    assert status == 1 and "No such file" in errors
    assert "route_violations" not in figures


def test_garbled_metrics_file_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (flow_reports.run_folders(run)[1] / "6_report.json").write_text('{"finish__timing__setup__ws": ')
    status, figures, errors = printed(run, capsys)
    assert status == 1 and "not JSON" in errors
    assert not any("slack" in name for name in figures)


# Flow script
def run_flow_script(tmp_path, run_dir, makefile="all:\n\texit 3\n"):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    env = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(tmp_path))
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run(["bash", str(FLOW_SCRIPT), str(run_dir)], capture_output=True, text=True, env=env)


def test_failed_flow_prints_no_figures(tmp_path):
    result = run_flow_script(tmp_path, tmp_path / "run")
    assert result.returncode != 0
    assert "flow: exit 2" in result.stderr
    assert " = " not in result.stdout


def test_flow_that_leaves_no_reports_fails(tmp_path):
    result = run_flow_script(tmp_path, tmp_path / "run", makefile="all:\n\t@true\n")
    assert result.returncode == 1
    assert " = " not in result.stdout


def test_run_folder_among_tracked_files_is_refused(tmp_path):
    result = run_flow_script(tmp_path, ROOT / "flow" / "run")
    assert result.returncode == 2
    assert not (ROOT / "flow" / "run").exists()
