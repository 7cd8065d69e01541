"""Time windows of a sampled waveform.

A waveform is the piecewise-linear curve through its samples. The time-weighted mean over
[t0, t1] is the integral of that curve over the window divided by t1 - t0; window edges that fall
between samples are placed on the curve by linear interpolation.
"""

from __future__ import annotations

import numpy as np


class WindowError(ValueError):
    """A window that does not lie inside the data."""


def clip(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The curve's points on [t0, t1]: the samples inside, plus interpolated edges."""
    if not t1 > t0:
        raise WindowError(f"empty window [{t0:g}, {t1:g}] s")
    if t0 < t[0] or t1 > t[-1]:
        raise WindowError(
            f"window [{t0:g}, {t1:g}] s is outside the data [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.interp(tw, t, y)
    return tw, yw


def samples(t: np.ndarray, t0: float, t1: float) -> int:
    """Number of samples with t0 <= t <= t1."""
    return int(np.count_nonzero((t >= t0) & (t <= t1)))


def mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time-weighted mean of the curve over [t0, t1] (trapezoidal integral / width)."""
    tw, yw = clip(t, y, t0, t1)
    area = float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)))
    return area / (t1 - t0)


def peak_to_peak(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Largest minus smallest value of the curve on [t0, t1]."""
    _, yw = clip(t, y, t0, t1)
    return float(np.max(yw) - np.min(yw))
