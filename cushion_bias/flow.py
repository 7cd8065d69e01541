"""Figures of the stock OpenROAD flow of cb_logic, from the flow's own reports.

Read from the flow's work folder WORK (ORFS's WORK_HOME), under PLATFORM/DESIGN/VARIANT:

- reports/.../6_corners.rpt (flow/final_report.tcl, run by the flow after its final report):
  ``corner NAME setup S hold H`` for each corner, ``antenna_nets N``, ``unrouted_nets N``,
  ``routed 0|1``;
- logs/.../5_2_route.json: ``detailedroute__route__drc_errors``, the detailed router's
  violations after its last iteration;
- logs/.../6_report.json: ``finish__design__instance__count__stdcell`` and ``__area__stdcell``
  (standard cells, fill cells not counted; the platform has no tap cells) and
  ``finish__design__die__area``.

Figures: ``setup_slack_ns`` and ``hold_slack_ns``, the least over the slow and fast corners (each
corner's also printed); ``violations`` = DRC violations + antenna nets + unrouted nets (each also
printed; a database that the router calls not fully routed counts as one unrouted net at least);
``cells``, ``area_um2`` (the standard cells' area in the core), ``die_um2``.

    python3 -m cushion_bias.flow WORK [--run flow/run.sh --log FILE]

With --run, WORK must be empty or absent: the flow script runs into it first, its output goes to
the log, and a failed flow fails the measurement.
"""

from __future__ import annotations

import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from .report import Figures, MeasurementError, Parser, run

CORNERS = ("slow", "fast")


@dataclass(frozen=True)
class Checks:
    slack: dict[str, tuple[float, float]]  # corner -> (setup, hold), ns
    antenna_nets: int
    unrouted_nets: int
    routed: bool


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {text!r} is not finite")
    return value


def _count(text: str, what: str) -> int:
    if not text.isdigit():
        raise MeasurementError(f"{what}: {text!r} is not a count")
    return int(text)


def read_checks(path: Path, corners: Sequence[str] = CORNERS) -> Checks:
    """The per-corner slack and the routing checks of 6_corners.rpt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise MeasurementError(f"{path}: {exc.strerror}") from None
    slack: dict[str, tuple[float, float]] = {}
    single: dict[str, int] = {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "corner":
            if len(words) != 6 or words[2] != "setup" or words[4] != "hold":
                raise MeasurementError(f"{where}: not 'corner NAME setup S hold H': {line!r}")
            name = words[1]
            if name in slack:
                raise MeasurementError(f"{where}: corner {name} twice")
            slack[name] = (_number(words[3], where), _number(words[5], where))
        elif words[0] in ("antenna_nets", "unrouted_nets", "routed") and len(words) == 2:
            if words[0] in single:
                raise MeasurementError(f"{where}: {words[0]} twice")
            single[words[0]] = _count(words[1], where)
        else:
            raise MeasurementError(f"{where}: unknown line {line!r}")
    if set(slack) != set(corners):
        raise MeasurementError(f"{path}: corners {sorted(slack)}, expected {sorted(corners)}")
    for key in ("antenna_nets", "unrouted_nets", "routed"):
        if key not in single:
            raise MeasurementError(f"{path}: no {key} line")
    if single["routed"] > 1:
        raise MeasurementError(f"{path}: routed is {single['routed']}, not 0 or 1")
    return Checks(slack, single["antenna_nets"], single["unrouted_nets"], single["routed"] == 1)


def read_metrics(path: Path, keys: Sequence[str]) -> dict[str, float]:
    """The named numbers of one of the flow's metrics files."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as exc:
        raise MeasurementError(f"{path}: {exc.strerror}") from None
    except json.JSONDecodeError as exc:
        raise MeasurementError(f"{path}: not JSON ({exc.msg}, line {exc.lineno})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a metrics object")
    out = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: {key} missing or not a number ({value!r})")
        out[key] = value
    return out


def _whole(value: float, what: str) -> int:
    if value < 0 or value != int(value):
        raise MeasurementError(f"{what} = {value} is not a count")
    return int(value)


def figures(checks: Checks, route: dict[str, float], final: dict[str, float]) -> Figures:
    drc = _whole(route["detailedroute__route__drc_errors"], "detailedroute__route__drc_errors")
    unrouted = max(checks.unrouted_nets, 0 if checks.routed else 1)
    out: Figures = [
        ("setup_slack_ns", min(s for s, _ in checks.slack.values())),
        ("hold_slack_ns", min(h for _, h in checks.slack.values())),
    ]
    for corner, (setup, hold) in checks.slack.items():
        out += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    out += [
        ("violations", drc + checks.antenna_nets + unrouted),
        ("drc_violations", drc),
        ("antenna_nets", checks.antenna_nets),
        ("unrouted_nets", unrouted),
        ("cells", _whole(final["finish__design__instance__count__stdcell"], "cells")),
        ("area_um2", float(final["finish__design__instance__area__stdcell"])),
        ("die_um2", float(final["finish__design__die__area"])),
    ]
    return out


def read_work(work: Path, platform: str, design: str, variant: str) -> Figures:
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    checks = read_checks(reports / "6_corners.rpt")
    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    final = read_metrics(logs / "6_report.json", [
        "finish__design__instance__count__stdcell",
        "finish__design__instance__area__stdcell",
        "finish__design__die__area",
    ])
    return figures(checks, route, final)


def run_flow(script: str, work: Path, log: Path) -> None:
    if work.exists() and any(work.iterdir()):
        raise MeasurementError(f"{work} is not empty: a flow run starts in an empty folder")
    with open(log, "w") as out:
        done = subprocess.run([script, str(work)], stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        sys.stderr.write("".join(line + "\n" for line in tail))
        raise MeasurementError(f"{script} exited {done.returncode}; its log is {log}")


def measure(argv: Sequence[str] | None = None) -> Figures:
    parser = Parser(prog="python3 -m cushion_bias.flow")
    parser.add_argument("work", type=Path)
    parser.add_argument("--run", metavar="SCRIPT")
    parser.add_argument("--log", type=Path)
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="cb_logic")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)
    if args.run:
        if args.log is None:
            raise MeasurementError("--run needs --log")
        run_flow(args.run, args.work, args.log)
    return read_work(args.work, args.platform, args.design, args.variant)


def main(argv: Sequence[str] | None = None) -> int:
    return run(measure, "cushion_bias.flow", argv)


if __name__ == "__main__":
    sys.exit(main())
