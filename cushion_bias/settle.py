"""Settling time in clock cycles.

The final value is the time-weighted mean of the signal over the last W seconds of the run;
``cycles`` = ceil((t_last - T0) / T_CLK), where t_last is the last time at or after T0 at which the
signal leaves the band |y - final| <= tol * |final| (interpolated linearly between samples), and
T0 itself when it never leaves. The run must be flat within tol/2 over the final window and last
at least W beyond t_last. Each ``--mark NAME=T`` adds ``NAME_us``, the time in us from T to the
last exit from the same band after T (0 when the signal never leaves it after T).

    python3 -m cushion_bias.settle FILE --signal COL --start T0 --period TCLK
                                   [--tol 0.01] [--final W] [--mark NAME=T ...]
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from . import wavefile, windows
from .report import Figures, MeasurementError, Parser, run

# Slack on the cycle count so that a settling time of exactly N periods, computed in floating
# point, is N cycles and not N + 1.
_CYCLE_SLACK = 1e-9


@dataclass(frozen=True)
class Settling:
    cycles: int
    t_last: float  # s, last exit from the band (T0 if none)
    final: float   # time-weighted mean over the final window


def settle(t: np.ndarray, y: np.ndarray, start: float, period: float,
           tol: float = 0.01, final_window: float = 5e-6) -> Settling:
    """Cycles from ``start`` until ``y`` stays within ``tol`` of its final value."""
    if not period > 0:
        raise MeasurementError(f"clock period must be positive, not {period:g}")
    if not 0 < tol < 1:
        raise MeasurementError(f"tolerance must lie between 0 and 1, not {tol:g}")
    if not final_window > 0:
        raise MeasurementError(f"final window must be positive, not {final_window:g}")
    if not t[0] <= start <= t[-1]:
        raise MeasurementError(
            f"start {start:g} s is outside the data [{t[0]:g}, {t[-1]:g}] s")
    t_end = t[-1]
    if t_end - final_window < start:
        raise MeasurementError(
            f"the run ends {t_end - start:g} s after the start, shorter than the final "
            f"window {final_window:g} s")

    final = windows.mean(t, y, t_end - final_window, t_end)
    if final == 0:
        raise MeasurementError("final value is zero: no relative band")
    band = tol * abs(final)

    _, y_final = windows.clip(t, y, t_end - final_window, t_end)
    wander = float(np.max(np.abs(y_final - final)))
    if wander > band / 2:
        raise MeasurementError(
            f"not settled: the final window strays {100 * wander / abs(final):.3g} % from its "
            f"mean, more than tol/2 = {100 * tol / 2:.3g} %")

    # The curve from the start on, the start placed on it by interpolation.
    after = t > start
    ts = np.concatenate(([start], t[after]))
    ys = np.concatenate(([np.interp(start, t, y)], y[after]))
    outside = np.abs(ys - final) > band
    if not np.any(outside):
        t_last = start
    else:
        i = int(np.flatnonzero(outside)[-1])
        if i == len(ts) - 1:  # cannot happen after the flatness check, kept as a guard
            raise MeasurementError("not settled: the signal ends outside the band")
        edge = final + band if ys[i] > final else final - band
        t_last = float(ts[i] + (edge - ys[i]) / (ys[i + 1] - ys[i]) * (ts[i + 1] - ts[i]))
    if t_end < t_last + final_window:
        raise MeasurementError(
            f"the run ends {t_end - t_last:g} s after the signal last leaves the band, "
            f"less than the final window {final_window:g} s")

    cycles = math.ceil((t_last - start) / period - _CYCLE_SLACK)
    return Settling(max(cycles, 0), t_last, final)


def measure(argv: Sequence[str] | None = None) -> Figures:
    parser = Parser(prog="python3 -m cushion_bias.settle",
                    description="Clock cycles from T0 until a signal settles.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="column, e.g. i(vload)")
    parser.add_argument("--start", type=float, required=True, help="T0 in s (rise of EN)")
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--tol", type=float, default=0.01, help="relative band (0.01)")
    parser.add_argument("--final", type=float, default=5e-6, help="final window in s (5e-6)")
    parser.add_argument("--mark", action="append", default=[], type=mark,
                        help="NAME=T: also the time from T to settled, as NAME_us")
    args = parser.parse_args(argv)
    names = [name for name, _ in args.mark]
    if len(set(names)) != len(names):
        raise MeasurementError(f"a mark is named twice: {', '.join(names)}")

    waves = wavefile.read(args.file, [args.signal])
    t, y = waves.scale, waves[args.signal]
    result = settle(t, y, args.start, args.period, args.tol, args.final)
    figures: Figures = [("cycles", result.cycles)]
    for name, at in args.mark:
        after = settle(t, y, at, args.period, args.tol, args.final)
        figures.append((f"{name}_us", 1e6 * (after.t_last - at)))
    return figures


def mark(text: str) -> tuple[str, float]:
    """NAME=T, NAME a plain identifier, T a number in s"""
    name, eq, value = text.partition("=")
    if not eq or not name.isidentifier() or not wavefile.is_number(value.strip()):
        raise argparse.ArgumentTypeError(f"a mark is NAME=T with T in s, not '{text}'")
    return name, float(value)


def main(argv: Sequence[str] | None = None) -> int:
    return run(measure, "cushion_bias.settle", argv)


if __name__ == "__main__":
    sys.exit(main())
