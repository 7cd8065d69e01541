"""Flow figures: known answers, the worst of two corners in both orders, bad reports that must fail."""

import shutil
import stat

import pytest

from cushion_bias.flow import read_checks
from cushion_bias.report import MeasurementError
from wavegen import ROOT, assert_fails, figures, run_cli

CASES = ROOT / "tests" / "cases"
SUB = ("ihp-sg13g2", "cb_logic", "base")


def work_tree(root, corners="flow_corners.rpt", route="flow_route.json", final="flow_final.json"):
    """A flow work folder holding the three reports that the bench reads."""
    logs = root.joinpath("logs", *SUB)
    reports = root.joinpath("reports", *SUB)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, folder, target in ((corners, reports, "6_corners.rpt"),
                                 (route, logs, "5_2_route.json"),
                                 (final, logs, "6_report.json")):
        if name is not None:
            shutil.copy(CASES / name, folder / target)
    return root


def test_known_answer(tmp_path):
    got = figures(run_cli("flow", work_tree(tmp_path / "work")))
    assert got == {
        "setup_slack_ns": 8.7048, "hold_slack_ns": 0.0725,
        "setup_slack_slow_ns": 8.7048, "hold_slack_slow_ns": 0.2406,
        "setup_slack_fast_ns": 9.4957, "hold_slack_fast_ns": 0.0725,
        "violations": 3, "drc_violations": 3, "antenna_nets": 0, "unrouted_nets": 0,
        "cells": 229, "area_um2": 3402, "die_um2": 20092.7,
    }


def test_worst_corner_other_order(tmp_path):
    # setup worst at fast, hold worst (and negative) at slow, fast listed first
    got = figures(run_cli("flow", work_tree(tmp_path / "work", corners="flow_corners_swapped.rpt")))
    assert got["setup_slack_ns"] == 3.125
    assert got["hold_slack_ns"] == -0.0312
    # 3 DRC + 2 antenna nets + 1 unrouted net
    assert got["violations"] == 6


def test_not_routed_counts_one_net(tmp_path):
    rpt = tmp_path / "c.rpt"
    rpt.write_text((CASES / "flow_corners.rpt").read_text().replace("routed 1", "routed 0"))
    checks = read_checks(rpt)
    assert not checks.routed and checks.unrouted_nets == 0


@pytest.mark.parametrize("name, reason", [
    ("flow_corners_no_fast.rpt", "expected"),
    ("flow_corners_garbled.rpt", "not finite"),
    ("flow_corners_cut.rpt", "no antenna_nets"),
])
def test_bad_corner_report_fails(tmp_path, name, reason):
    assert_fails(run_cli("flow", work_tree(tmp_path / "work", corners=name)), reason)


@pytest.mark.parametrize("line", ["corner fast setup 9.5 hold", "corner fast setup abc hold 0.1",
                                  "antenna_nets -1", "wns 0.0"])
def test_garbled_line_fails(tmp_path, line):
    rpt = tmp_path / "c.rpt"
    rpt.write_text((CASES / "flow_corners.rpt").read_text().replace(
        "corner fast setup 9.4957 hold 0.0725", line) + "\n")
    with pytest.raises(MeasurementError):
        read_checks(rpt)


@pytest.mark.parametrize("kwargs, reason", [
    ({"corners": None}, "6_corners.rpt"),
    ({"route": None}, "5_2_route.json"),
    ({"final": None}, "6_report.json"),
    ({"route": "flow_route_no_drc.json"}, "drc_errors missing"),
    ({"final": "flow_final_garbled.json"}, "not json"),
])
def test_missing_or_garbled_metrics_fail(tmp_path, kwargs, reason):
    assert_fails(run_cli("flow", work_tree(tmp_path / "work", **kwargs)), reason)


def script(path, body):
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_run_then_read(tmp_path):
    fake = script(tmp_path / "run.sh",
                  f"mkdir -p \"$1\" && cp -r {tmp_path / 'made'}/. \"$1\" && echo routed\n")
    work_tree(tmp_path / "made")
    log = tmp_path / "flow.log"
    got = figures(run_cli("flow", tmp_path / "work", "--run", fake, "--log", log))
    assert got["setup_slack_ns"] == 8.7048
    assert log.read_text() == "routed\n"


def test_failed_flow_fails(tmp_path):
    fake = script(tmp_path / "run.sh", "echo step failed\nexit 3\n")
    result = run_cli("flow", tmp_path / "work", "--run", fake, "--log", tmp_path / "flow.log")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "exited 3" in result.stderr


def test_run_into_used_folder_fails(tmp_path):
    fake = script(tmp_path / "run.sh", "exit 0\n")
    work = work_tree(tmp_path / "work")
    assert_fails(run_cli("flow", work, "--run", fake, "--log", tmp_path / "flow.log"), "not empty")
