"""Settled DC shift of a signal under a continuous wave.

With T = K/F (K periods of the wave at F), the baseline is the time-weighted mean of the signal
over [T_ON - T, T_ON], the settled value its mean over the last T of the run, and
``shift_signed_pct`` = 100 (settled - baseline) / baseline, ``shift_pct`` its magnitude. Dividing
by the signed baseline makes the sign that of the change in magnitude, whatever the sign of the
column: positive when the current grows. The run counts as settled when the means of its last two
windows of length T agree within 0.1 % of |baseline|. Optionally ``ripple_mv`` is the peak-to-peak
of a second column over the last window in mV, and ``ripple_ut`` half of it (the amplitude)
divided by kT/q. With ``--other FILE2``, the same circuit run under another numerical setting:
``shift_other_signed_pct`` is its shift and ``floor_pct`` the two runs' difference, the
simulator's floor beside the figure. ``--victim NAME=COL`` and ``--also NAME=COL`` give the shift
of further columns as ``NAME_shift_signed_pct``; ``largest_pct`` is the largest magnitude of the
signal's shift and the victims'.

    python3 -m cushion_bias.emi FILE --signal COL --on T_ON --freq F [--periods K]
                                [--ripple COL2 --temp C] [--other FILE2]
                                [--victim NAME=COL ...] [--also NAME=COL ...]

``window_shifts`` gives the shift of every whole window of a given width after T_ON, counted back
from the end of the run, against the quiet window before it: the tail of a run, to tell a settled
figure from one still moving.
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from . import wavefile, windows
from .report import Figures, MeasurementError, Parser, run

BOLTZMANN = 1.380649e-23         # J/K (exact, SI 2019)
ELEMENTARY_CHARGE = 1.602176634e-19  # C (exact, SI 2019)
ZERO_CELSIUS = 273.15            # K

SETTLED_REL = 1e-3               # last two windows agree within 0.1 % of |baseline|
MIN_SAMPLES_PER_PERIOD = 4       # each window holds at least this many samples per RF period


@dataclass(frozen=True)
class Shift:
    baseline: float
    settled: float
    signed_pct: float

    @property
    def pct(self) -> float:
        return abs(self.signed_pct)


def thermal_voltage(celsius: float) -> float:
    """kT/q in volts at ``celsius``."""
    kelvin = celsius + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasurementError(f"temperature {celsius:g} C is below absolute zero")
    return BOLTZMANN * kelvin / ELEMENTARY_CHARGE


def _check_samples(t: np.ndarray, t0: float, t1: float, periods: int, what: str) -> None:
    need = MIN_SAMPLES_PER_PERIOD * periods
    have = windows.samples(t, t0, t1)
    if have < need:
        raise MeasurementError(
            f"too few samples in the {what} window [{t0:g}, {t1:g}] s: {have}, "
            f"need {need} ({MIN_SAMPLES_PER_PERIOD} a period)")


def end_window(t: np.ndarray, on: float, freq: float, periods: int) -> tuple[float, float]:
    """The last window of ``periods`` RF periods, checked to lie after the wave starts."""
    width = periods / freq
    t_end = float(t[-1])
    if t_end - 2 * width < on:
        raise MeasurementError(
            f"the run lasts {t_end - on:g} s after T_ON, less than two windows of "
            f"{periods} periods ({2 * width:g} s)")
    return t_end - width, t_end


def shift(t: np.ndarray, y: np.ndarray, on: float, freq: float, periods: int = 100) -> Shift:
    """Settled DC shift of ``y`` under a wave of ``freq`` that starts at ``on``."""
    if not freq > 0:
        raise MeasurementError(f"frequency must be positive, not {freq:g}")
    if periods < 1:
        raise MeasurementError(f"periods must be at least 1, not {periods}")
    width = periods / freq
    if not t[0] <= on - width:
        raise MeasurementError(
            f"the quiet window [{on - width:g}, {on:g}] s starts before the data ({t[0]:g} s)")
    if on > t[-1]:
        raise MeasurementError(f"T_ON {on:g} s is after the end of the data ({t[-1]:g} s)")
    last0, last1 = end_window(t, on, freq, periods)
    prev0 = last0 - width

    _check_samples(t, on - width, on, periods, "quiet")
    _check_samples(t, prev0, last0, periods, "second-to-last")
    _check_samples(t, last0, last1, periods, "last")

    baseline = windows.mean(t, y, on - width, on)
    if baseline == 0:
        raise MeasurementError("baseline is zero: no relative shift")
    previous = windows.mean(t, y, prev0, last0)
    settled = windows.mean(t, y, last0, last1)
    if abs(settled - previous) > SETTLED_REL * abs(baseline):
        raise MeasurementError(
            f"not settled: the last two windows differ by "
            f"{100 * abs(settled - previous) / abs(baseline):.3g} % of the baseline, "
            f"more than {100 * SETTLED_REL:g} %")
    return Shift(baseline, settled, 100 * (settled - baseline) / baseline)


def window_shifts(t: np.ndarray, y: np.ndarray, on: float, width: float,
                  least: int = 2) -> list[float]:
    """Signed shift (%) of each whole window of ``width`` between ``on`` and the end, in time order
    (the last one ends at the run's end), against the window of ``width`` before ``on``."""
    if not width > 0:
        raise MeasurementError(f"window width must be positive, not {width:g}")
    if not t[0] <= on - width:
        raise MeasurementError(
            f"the quiet window [{on - width:g}, {on:g}] s starts before the data ({t[0]:g} s)")
    count = int((t[-1] - on) / width * (1 + 1e-9))
    if count < least:
        raise MeasurementError(
            f"{count} whole windows of {width:g} s after T_ON, need {least}")
    for a, b, what in ((on - width, on, "quiet"),):
        if windows.samples(t, a, b) < 2 * MIN_SAMPLES_PER_PERIOD:
            raise MeasurementError(f"too few samples in the {what} window [{a:g}, {b:g}] s")
    baseline = windows.mean(t, y, on - width, on)
    if baseline == 0:
        raise MeasurementError("baseline is zero: no relative shift")
    ends = [float(t[-1]) - k * width for k in range(count, -1, -1)]
    return [100 * (windows.mean(t, y, a, b) - baseline) / baseline for a, b in zip(ends, ends[1:])]


def ripple(t: np.ndarray, v: np.ndarray, on: float, freq: float, periods: int,
           celsius: float) -> tuple[float, float]:
    """(peak-to-peak in mV, amplitude in U_T) of ``v`` over the last window."""
    t0, t1 = end_window(t, on, freq, periods)
    _check_samples(t, t0, t1, periods, "last")
    swing = windows.peak_to_peak(t, v, t0, t1)
    return 1e3 * swing, (swing / 2) / thermal_voltage(celsius)


def measure(argv: Sequence[str] | None = None) -> Figures:
    parser = Parser(prog="python3 -m cushion_bias.emi",
                    description="Settled DC shift of a signal under a continuous wave.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="column, e.g. i(vload)")
    parser.add_argument("--on", type=float, required=True, help="start of the wave in s")
    parser.add_argument("--freq", type=float, required=True, help="wave frequency in Hz")
    parser.add_argument("--periods", type=int, default=100, help="window in periods (100)")
    parser.add_argument("--ripple", help="column whose ripple is printed, e.g. v(xdut.in)")
    parser.add_argument("--temp", type=float, help="temperature in C, for ripple_ut")
    parser.add_argument("--other", help="the same run under another numerical setting")
    parser.add_argument("--victim", action="append", default=[], metavar="NAME=COL",
                        help="a further column whose shift counts into largest_pct")
    parser.add_argument("--also", action="append", default=[], metavar="NAME=COL",
                        help="a further column whose shift is printed")
    args = parser.parse_args(argv)
    if (args.ripple is None) != (args.temp is None):
        raise MeasurementError("--ripple and --temp go together")
    victims, also = _named(args.victim, "--victim"), _named(args.also, "--also")
    if len(set(victims) | set(also)) != len(victims) + len(also):
        raise MeasurementError("a name is given twice")

    columns = [args.signal] + ([args.ripple] if args.ripple else [])
    columns += [c for c in list(victims.values()) + list(also.values()) if c not in columns]
    waves = wavefile.read(args.file, columns)
    t = waves.scale
    result = shift(t, waves[args.signal], args.on, args.freq, args.periods)
    figures: Figures = [("shift_signed_pct", result.signed_pct), ("shift_pct", result.pct)]
    if args.ripple:
        mv, ut = ripple(t, waves[args.ripple], args.on, args.freq, args.periods, args.temp)
        figures += [("ripple_mv", mv), ("ripple_ut", ut)]
    if args.other:
        other = wavefile.read(args.other, [args.signal])
        second = shift(other.scale, other[args.signal], args.on, args.freq, args.periods)
        figures += [("shift_other_signed_pct", second.signed_pct),
                    ("floor_pct", abs(result.signed_pct - second.signed_pct))]
    largest = result.pct
    for group in (victims, also):
        for name, column in group.items():
            other = shift(t, waves[column], args.on, args.freq, args.periods)
            figures.append((f"{name}_shift_signed_pct", other.signed_pct))
            if group is victims:
                largest = max(largest, other.pct)
    if victims:
        figures.append(("largest_pct", largest))
    return figures


def _named(items: Sequence[str], flag: str) -> dict[str, str]:
    """NAME=COL pairs, in order; a name is a lower-case identifier, given once"""
    out: dict[str, str] = {}
    for item in items:
        name, eq, column = item.partition("=")
        if not eq or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not column:
            raise MeasurementError(f"{flag} '{item}' is not NAME=COLUMN")
        if name in out:
            raise MeasurementError(f"{flag}: '{name}' given twice")
        out[name] = column
    return out


def main(argv: Sequence[str] | None = None) -> int:
    return run(measure, "cushion_bias.emi", argv)


if __name__ == "__main__":
    sys.exit(main())
