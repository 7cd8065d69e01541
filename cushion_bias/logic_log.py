"""Failures and checks of a self-checking logic bench, read from its output.

The output must hold exactly one line ``failures = N`` and one line ``checks = N`` (N a whole
number, checks above zero), and as many lines starting ``FAIL `` as the failures it counts. A
missing, repeated or garbled line is an error, never a zero.

    python3 -m cushion_bias.logic_log FILE
"""

from __future__ import annotations

import re
import sys
from typing import Sequence

from .report import Figures, MeasurementError, Parser, run

_COUNT = re.compile(r"^(failures|checks) = (\d+)$")


def _count(lines: list[str], name: str) -> int:
    found = []
    for line in lines:
        if line.split("=")[0].strip() == name or line.startswith(name + " "):
            match = _COUNT.match(line)
            if not match or match.group(1) != name:
                raise MeasurementError(f"garbled line {line!r}")
            found.append(int(match.group(2)))
    if not found:
        raise MeasurementError(f"no '{name} = N' line")
    if len(found) > 1:
        raise MeasurementError(f"{len(found)} '{name} = N' lines")
    return found[0]


def parse(text: str) -> tuple[int, int]:
    """(failures, checks) of one bench's output."""
    lines = [line.strip() for line in text.splitlines()]
    failures = _count(lines, "failures")
    checks = _count(lines, "checks")
    if checks == 0:
        raise MeasurementError("the bench made no check")
    listed = sum(1 for line in lines if line.startswith("FAIL "))
    if listed != failures:
        raise MeasurementError(f"failures = {failures}, but {listed} FAIL lines")
    return failures, checks


def measure(argv: Sequence[str] | None) -> Figures:
    parser = Parser(prog="logic_log", description=__doc__.split("\n")[0])
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        with open(args.file, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as exc:
        raise MeasurementError(f"{args.file}: {exc.strerror.lower()}") from exc
    failures, checks = parse(text)
    return [("failures", failures), ("checks", checks)]


if __name__ == "__main__":
    sys.exit(run(measure, "logic_log"))
