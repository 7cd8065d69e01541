"""Settling cycles: exponentials and glitches with known answers; bad runs must fail."""

import math

import numpy as np
import pytest

from cushion_bias.report import MeasurementError
from cushion_bias.settle import settle
from wavegen import assert_fails, figures, run_cli, write_wrdata

US = 1e-6
T0 = 10 * US       # rise of EN
TCLK = 1 * US
F = 100e-9


def exponential(a, tau, final=F, length=80 * US, dt=0.01 * US):
    """y = final (1 + a exp(-(t - T0)/tau)) from T0 on, its start value before T0."""
    t = np.arange(0, T0 + length + dt / 2, dt)
    x = np.maximum(t - T0, 0)
    return t, final * (1 + a * np.exp(-x / tau))


def expected_t_last(a, tau, tol=0.01, length=80 * US, window=5 * US):
    """Exit time from the band around the window's analytic mean, after T0."""
    m = tau / window * (math.exp(-(length - window) / tau) - math.exp(-length / tau))
    return -tau * math.log(m + tol * (1 + a * m) / abs(a))


TAU = 45.5 * US / math.log(100)  # leaves the 1 % band 45.5 cycles after T0


@pytest.mark.parametrize("a, final", [
    (-1.0, F),     # rises from 0
    (-1.0, -F),    # a source current, negative, growing in magnitude
    (0.5, F),      # falls from above
    (0.5, -F),
])
def test_exponential_cycles(a, final):
    t, y = exponential(a, TAU, final)
    x = expected_t_last(a, TAU)
    got = settle(t, y, T0, TCLK)
    assert got.t_last - T0 == pytest.approx(x, abs=2e-9)
    assert got.cycles == math.ceil(x / TCLK)
    if a == -1.0:
        assert got.cycles == 46


def test_tolerance_and_period_scale_the_count():
    t, y = exponential(-1.0, TAU)
    assert settle(t, y, T0, TCLK, tol=0.02).cycles == math.ceil(expected_t_last(-1, TAU, 0.02) / US)
    assert settle(t, y, T0, TCLK, tol=0.02).cycles == 39
    assert settle(t, y, T0, TCLK / 2).cycles == 91
    assert settle(t, y, T0 - 3 * US, TCLK).cycles == 49  # counted from the given T0


def test_cli_prints_cycles(tmp_path):
    t, y = exponential(-1.0, TAU)
    path = write_wrdata(tmp_path / "cal.txt", ["time", "i(vload)", "v(xdut.done)"],
                        [t, -y, np.where(t > 51 * US, 1.2, 0.0)])
    got = figures(run_cli("settle", path, "--signal", "i(vload)", "--start", T0,
                          "--period", TCLK))
    assert got == {"cycles": 46}
    got = figures(run_cli("settle", path, "--signal", "i(vload)", "--start", T0,
                          "--period", TCLK, "--tol", "0.02", "--final", "4e-6"))
    assert got == {"cycles": 39}


def piecewise(vertices, length=70 * US, dt=0.1 * US):
    """Piecewise-linear signal (times in us, values relative to F), sampled on its vertices."""
    t = np.arange(0, length + dt / 2, dt)
    vt, vy = zip(*vertices)
    return t, F * np.interp(t, np.array(vt) * US, vy)


RAMP = [(0, 0.0), (10, 0.0), (15, 1.0)]       # T0 = 10 us, 1 % band left at 14.95 us
BIG = [(0, 0.0), (0.2, 0.03), (1.7, 0.0)]     # +3 %, falls back through +1 % at 1.2 us
SMALL = [(0, 0.0), (0.2, 0.02), (0.4, 0.0)]   # +2 %, through +1 % at 0.3 us
INSIDE = [(0, 0.0), (0.2, 0.006), (0.4, 0.0)]  # +0.6 %, stays in the band
DIP = [(0, 0.0), (0.2, -0.03), (1.7, 0.0)]    # -3 %, back through -1 % at 1.2 us


def with_glitches(*glitches):
    """RAMP to 1, then each (start in us, shape) added on top."""
    vertices = dict(RAMP)
    vertices[70] = 1.0
    for start, shape in glitches:
        for dt, dy in shape:
            vertices[round(start + dt, 6)] = 1.0 + dy
    return piecewise(sorted(vertices.items()))


@pytest.mark.parametrize("glitches, cycles", [
    ([], 5),                                   # the ramp alone: 4.95 us
    ([(30, BIG), (40, SMALL)], 31),            # last exit 40.3 us, not the bigger one at 31.2
    ([(30, SMALL), (40, BIG)], 32),            # last exit 41.2 us
    ([(30, BIG), (40, INSIDE)], 22),           # a later excursion inside the band is no exit
    ([(30, INSIDE), (40, BIG)], 32),
    ([(30, SMALL), (40, DIP)], 32),            # below the band: exits on the way back up
    ([(30, DIP), (40, SMALL)], 31),
])
def test_last_exit_counts(glitches, cycles):
    t, y = with_glitches(*glitches)
    assert settle(t, y, T0, TCLK).cycles == cycles
    assert settle(t, -y, T0, TCLK).cycles == cycles


def test_start_between_samples_is_placed_on_the_curve():
    # Samples 1 us apart, a ramp 0 -> F from 10 to 11 us; T0 = 10.5 us sits on it at F/2,
    # outside the band, and the curve enters the band at 10.99 us: one cycle, not zero.
    t, y = piecewise([(0, 0.0), (10, 0.0), (11, 1.0), (30, 1.0)], length=30 * US, dt=1 * US)
    got = settle(t, y, 10.5 * US, TCLK)
    assert got.cycles == 1
    assert got.t_last == pytest.approx(10.99 * US, rel=1e-9)


def test_settled_from_start_is_zero_cycles():
    t = np.arange(0, 30 * US, 0.1 * US)
    assert settle(t, np.full_like(t, F), T0, TCLK).cycles == 0


def test_final_window_must_be_flat_within_half_tol():
    # +0.4 % bump in the last 5 us: within tol/2, still settled; +0.6 %: not settled.
    t, y = with_glitches((67, [(0, 0.0), (0.5, 0.004), (1.0, 0.0)]))
    assert settle(t, y, T0, TCLK).cycles == 5
    t, y = with_glitches((67, [(0, 0.0), (0.5, 0.006), (1.0, 0.0)]))
    with pytest.raises(MeasurementError, match="not settled"):
        settle(t, y, T0, TCLK)


def test_still_moving_at_the_end_fails():
    t, y = exponential(-1.0, TAU, length=30 * US)  # still 5-8 % low in the last 5 us
    with pytest.raises(MeasurementError, match="not settled"):
        settle(t, y, T0, TCLK)


def test_exit_just_before_the_window_is_accepted_but_not_inside_it():
    t, y = with_glitches((63, SMALL))      # exit at 63.3 us, window from 65 us
    assert settle(t, y, T0, TCLK).cycles == 54
    t, y = with_glitches((64.9, SMALL))    # exit at 65.2 us, inside the window
    with pytest.raises(MeasurementError):
        settle(t, y, T0, TCLK)


@pytest.mark.parametrize("start, reason", [
    (-1 * US, "outside the data"),
    (80 * US, "outside the data"),
    (66 * US, "shorter than the final window"),
])
def test_start_must_lie_in_the_data(start, reason):
    t, y = with_glitches()
    with pytest.raises(MeasurementError, match=reason):
        settle(t, y, start, TCLK)


def test_bad_arguments_fail():
    t, y = with_glitches()
    with pytest.raises(MeasurementError):
        settle(t, y, T0, 0.0)
    with pytest.raises(MeasurementError):
        settle(t, y, T0, TCLK, tol=0.0)
    with pytest.raises(MeasurementError):
        settle(t, y, T0, TCLK, final_window=-1e-6)


def test_zero_final_value_fails():
    t = np.arange(0, 30 * US, 0.1 * US)
    with pytest.raises(MeasurementError, match="zero"):
        settle(t, np.zeros_like(t), T0, TCLK)


def test_cli_failures(tmp_path):
    t, y = with_glitches()
    good = write_wrdata(tmp_path / "w.txt", ["time", "i(vload)"], [t, y])
    base = ["--start", T0, "--period", TCLK]
    assert_fails(run_cli("settle", tmp_path / "absent.txt", "--signal", "i(vload)", *base),
                 "no such file")
    assert_fails(run_cli("settle", good, "--signal", "i(vout)", *base), "no column 'i(vout)'")
    assert_fails(run_cli("settle", good, "--signal", "i(vload)", "--start", "-1e-6",
                         "--period", TCLK), "outside the data")
    assert_fails(run_cli("settle", good, "--signal", "i(vload)", "--start", T0), "--period")
    assert_fails(run_cli("settle", good, "--signal", "i(vload)", "--start", "soon",
                         "--period", TCLK), "invalid float")
    text = good.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text[:300] + [text[300].split()[0]] + text[301:]) + "\n")
    assert_fails(run_cli("settle", cut, "--signal", "i(vload)", *base), "1 fields")
    back = tmp_path / "back.txt"
    back.write_text("\n".join(text[:300] + [text[299]] + text[301:]) + "\n")
    assert_fails(run_cli("settle", back, "--signal", "i(vload)", *base), "does not increase")


def test_marks_time_each_settling_from_its_own_mark(tmp_path):
    # RAMP leaves the band at 14.95 us; BIG at 30 us is back in the band at 31.2 us, SMALL at 40
    # us at 40.3 us; DIP at 50 us back at 51.2 us
    t, y = with_glitches((30, BIG), (40, SMALL), (50, DIP))
    path = write_wrdata(tmp_path / "w.txt", ["time", "i(vload)"], [t, y])
    got = figures(run_cli("settle", path, "--signal", "i(vload)", "--start", T0, "--period", TCLK,
                          "--mark", "done=29.5e-6", "--mark", "pull=45e-6"))
    assert got["cycles"] == 42
    assert got["done_us"] == pytest.approx(51.2 - 29.5, abs=1e-6)
    assert got["pull_us"] == pytest.approx(51.2 - 45.0, abs=1e-6)
    # the same marks given in the other order give the same figures
    swapped = figures(run_cli("settle", path, "--signal", "i(vload)", "--start", T0,
                              "--period", TCLK, "--mark", "pull=45e-6", "--mark", "done=29.5e-6"))
    assert swapped == got
    # a mark after the last exit: settled from the mark on
    late = figures(run_cli("settle", path, "--signal", "i(vload)", "--start", T0, "--period", TCLK,
                           "--mark", "late=55e-6"))
    assert late["late_us"] == 0


def test_bad_marks_fail(tmp_path):
    t, y = with_glitches()
    good = write_wrdata(tmp_path / "w.txt", ["time", "i(vload)"], [t, y])
    base = ["--signal", "i(vload)", "--start", T0, "--period", TCLK]
    assert_fails(run_cli("settle", good, *base, "--mark", "done"), "NAME=T")
    assert_fails(run_cli("settle", good, *base, "--mark", "done=soon"), "NAME=T")
    assert_fails(run_cli("settle", good, *base, "--mark", "2x=1e-5"), "NAME=T")
    assert_fails(run_cli("settle", good, *base, "--mark", "a=1e-5", "--mark", "a=2e-5"), "twice")
    assert_fails(run_cli("settle", good, *base, "--mark", "done=1e-3"), "outside the data")
