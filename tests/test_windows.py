"""Window means are weighted by time, with interpolated edges; windows must lie in the data."""

import numpy as np
import pytest

from cushion_bias import windows

# Unevenly sampled: a ramp 0 -> 2 over [0, 2] s with two samples, then 2 with more samples.
T = np.array([0.0, 2.0, 2.1, 2.2, 3.0])
Y = np.array([0.0, 2.0, 2.0, 2.0, 2.0])


def test_mean_is_time_weighted():
    assert windows.mean(T, Y, 0.0, 3.0) == pytest.approx(4.0 / 3.0, rel=1e-12)  # samples: 8/5
    assert windows.mean(T, Y, 1.0, 2.5) == pytest.approx(2.5 / 1.5, rel=1e-12)  # samples: 9/5
    assert windows.mean(T, -Y, 0.0, 2.0) == pytest.approx(-1.0, rel=1e-12)


def test_peak_to_peak_uses_interpolated_edges():
    assert windows.peak_to_peak(T, Y, 1.0, 3.0) == pytest.approx(1.0, rel=1e-12)
    assert windows.peak_to_peak(T, Y, 0.0, 3.0) == pytest.approx(2.0, rel=1e-12)
    assert windows.peak_to_peak(T, Y, 2.05, 3.0) == 0.0


def test_samples_counts_both_ends():
    assert windows.samples(T, 2.0, 2.2) == 3
    assert windows.samples(T, 2.05, 2.15) == 1


@pytest.mark.parametrize("t0, t1", [(-0.1, 1.0), (2.0, 3.1), (1.0, 1.0), (2.0, 1.0)])
def test_window_outside_or_empty_fails(t0, t1):
    with pytest.raises(windows.WindowError):
        windows.mean(T, Y, t0, t1)
