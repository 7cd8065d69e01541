"""Command-line frame shared by the measurements.

A measurement prints its figures as ``name = number`` lines on stdout and exits 0, or prints one
line with the reason on stderr, no figure, and exits 1.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from typing import Callable, Sequence

Figures = list[tuple[str, float]]


class MeasurementError(ValueError):
    """A measurement that cannot give a trustworthy figure."""


class Parser(argparse.ArgumentParser):
    """argparse that reports a bad command line as a MeasurementError (one line, no usage)."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # Take '-1e-6' as a (negative) value, not as an option; argparse knows only '-1' and '-.5'.
        self._negative_number_matcher = re.compile(r"^-(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")

    def error(self, message: str):
        raise MeasurementError(message)


def format_figure(name: str, value: float | int) -> str:
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not a finite number ({value})")
    return f"{name} = {value:.8g}"


def run(measure: Callable[[Sequence[str] | None], Figures], prog: str,
        argv: Sequence[str] | None = None) -> int:
    """Run ``measure``; print all its figures, or a one-line reason and no figure."""
    try:
        lines = [format_figure(name, value) for name, value in measure(argv)]
    except ValueError as exc:  # MeasurementError, WaveFileError, WindowError, bad numbers
        return _fail(prog, str(exc))
    except Exception as exc:  # anything else still fails with one line and no figure
        return _fail(prog, f"internal error: {type(exc).__name__}: {exc}")
    sys.stdout.write("".join(line + "\n" for line in lines))
    return 0


def _fail(prog: str, reason: str) -> int:
    print(f"{prog}: " + " ".join(reason.split()), file=sys.stderr)
    return 1
