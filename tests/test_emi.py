"""EMI shift: DC steps under a sine with known shift, both ways and both signs; bad runs fail."""

import numpy as np
import pytest

from cushion_bias.emi import shift, ripple, thermal_voltage, window_shifts
from cushion_bias.report import MeasurementError
from wavegen import assert_fails, figures, run_cli, write_wrdata

NS = 1e-9
US = 1e-6
FREQ = 100e6             # 10 ns period
ON = 2 * US              # the wave starts here
END = 5 * US             # two windows of 100 periods (1 us) fit after a 1 us transient
DT = 0.25 * NS           # 40 samples a period

U_T_0C = 0.0235382458    # kT/q at 0 C, V
U_T_70C = 0.0295703791   # kT/q at 70 C, V


def run(base, settled, ripple_amp=0.2, drift=0.0, dt_quiet=DT, end=END, tau=0.1 * US):
    """base before ON; after ON settles to `settled` with time constant tau, plus a sine of
    ripple_amp * |base| at FREQ and a linear drift (relative to |base|, a second)."""
    t = np.concatenate((np.arange(0, ON, dt_quiet), np.arange(ON, end + DT / 2, DT)))
    x = np.maximum(t - ON, 0)
    on = t >= ON
    y = np.where(on, settled + (base - settled) * np.exp(-x / tau), base)
    y = y + on * abs(base) * (ripple_amp * np.sin(2 * np.pi * FREQ * x) + drift * x)
    return t, y


@pytest.mark.parametrize("base, settled, signed", [
    (100 * NS, 107 * NS, 7.0),      # a sinking current that grows
    (100 * NS, 93 * NS, -7.0),      # ... that falls
    (-100 * NS, -107 * NS, 7.0),    # a source current (negative) that grows in magnitude
    (-100 * NS, -93 * NS, -7.0),
    (100 * NS, 100.5 * NS, 0.5),
])
def test_known_shift(base, settled, signed):
    t, y = run(base, settled)
    got = shift(t, y, ON, FREQ)
    assert got.baseline == pytest.approx(base, rel=1e-9)
    assert got.signed_pct == pytest.approx(signed, abs=1e-4)
    assert got.pct == pytest.approx(abs(signed), abs=1e-4)


def test_cli_prints_both_shifts(tmp_path):
    t, y = run(-100 * NS, -93 * NS)
    path = write_wrdata(tmp_path / "emi.txt", ["time", "i(vload)"], [t, y])
    got = figures(run_cli("emi", path, "--signal", "i(vload)", "--on", ON, "--freq", FREQ))
    assert list(got) == ["shift_signed_pct", "shift_pct"]
    assert got["shift_signed_pct"] == pytest.approx(-7.0, abs=1e-4)
    assert got["shift_pct"] == pytest.approx(7.0, abs=1e-4)


def test_window_length_follows_periods():
    # A step 0.3 us before ON: the 100-period quiet window (1 us) sees part of it, 20 periods not.
    t, y = run(100 * NS, 110 * NS)
    y = np.where((t >= ON - 0.3 * US) & (t <= ON), 102 * NS, y)
    assert shift(t, y, ON, FREQ, 100).baseline == pytest.approx(100.6 * NS, rel=1e-6)
    assert shift(t, y, ON, FREQ, 20).baseline == pytest.approx(102 * NS, rel=1e-6)


def test_settledness_threshold():
    # Drift of d a second moves the mean of the last window by d * 1 us against the one before.
    t, y = run(100 * NS, 107 * NS, drift=0.0008 / US)   # 0.08 % of the baseline: settled
    assert shift(t, y, ON, FREQ).signed_pct == pytest.approx(7.0 + 100 * 0.0008 * 2.5, abs=1e-3)
    t, y = run(100 * NS, 107 * NS, drift=0.0012 / US)   # 0.12 %: not settled
    with pytest.raises(MeasurementError, match="not settled"):
        shift(t, y, ON, FREQ)
    t, y = run(100 * NS, 107 * NS, tau=0.6 * US)        # slow transient, still moving
    with pytest.raises(MeasurementError, match="not settled"):
        shift(t, y, ON, FREQ)


def test_too_few_quiet_samples_fail():
    t, y = run(100 * NS, 107 * NS, dt_quiet=5 * NS)  # 2 samples a period before ON
    with pytest.raises(MeasurementError, match="too few samples in the quiet window"):
        shift(t, y, ON, FREQ)


@pytest.mark.parametrize("on, end, reason", [
    (0.5 * US, END, "starts before the data"),
    (6 * US, END, "after the end"),
    (ON, 3.9 * US, "less than two windows"),
])
def test_windows_must_fit(on, end, reason):
    t, y = run(100 * NS, 107 * NS, end=end)
    with pytest.raises(MeasurementError, match=reason):
        shift(t, y, on, FREQ)


def test_zero_baseline_fails():
    t, y = run(0.0, 7 * NS)
    with pytest.raises(MeasurementError, match="baseline is zero"):
        shift(t, y, ON, FREQ)


def ripple_wave(t, last_amp, earlier_amp, up=1.0, down=1.0):
    """0.6 V plus a sine at FREQ: `earlier_amp` V before the last window, `last_amp` in it;
    positive half waves scaled by `up`, negative ones by `down`."""
    s = np.sin(2 * np.pi * FREQ * (t - ON))
    s = np.where(s > 0, up * s, down * s)
    amp = np.where(t >= END - 1 * US, last_amp, earlier_amp)
    return 0.6 + (t >= ON) * amp * s


@pytest.mark.parametrize("last, earlier, up, down, pp", [
    (0.010, 0.030, 1.0, 1.0, 0.020),    # the larger ripple before the last window is not seen
    (0.030, 0.010, 1.0, 1.0, 0.060),
    (0.010, 0.010, 1.2, 0.4, 0.016),    # peak-to-peak, whichever half is the larger
    (0.010, 0.010, 0.4, 1.2, 0.016),
])
def test_ripple_of_last_window(last, earlier, up, down, pp):
    t, _ = run(100 * NS, 107 * NS)
    v = ripple_wave(t, last, earlier, up, down)
    mv, ut = ripple(t, v, ON, FREQ, 100, 0.0)
    assert mv == pytest.approx(1e3 * pp, rel=1e-6)
    assert ut == pytest.approx(pp / 2 / U_T_0C, rel=1e-6)


def test_thermal_voltage():
    assert thermal_voltage(0.0) == pytest.approx(U_T_0C, rel=1e-8)
    assert thermal_voltage(70.0) == pytest.approx(U_T_70C, rel=1e-8)
    with pytest.raises(MeasurementError):
        thermal_voltage(-300.0)


def test_cli_with_ripple(tmp_path):
    t, y = run(100 * NS, 93 * NS)
    v = ripple_wave(t, 0.0235382458, 0.05)  # amplitude of one U_T at 0 C in the last window
    path = write_wrdata(tmp_path / "emi.txt", ["time", "i(vload)", "v(xdut.in_n)"], [t, y, v])
    args = ["--signal", "i(vload)", "--on", ON, "--freq", FREQ, "--ripple", "v(xdut.in_n)"]
    got = figures(run_cli("emi", path, *args, "--temp", "0"))
    assert list(got) == ["shift_signed_pct", "shift_pct", "ripple_mv", "ripple_ut"]
    assert got["shift_signed_pct"] == pytest.approx(-7.0, abs=1e-4)
    assert got["ripple_mv"] == pytest.approx(2 * 23.5382458, rel=1e-6)
    assert got["ripple_ut"] == pytest.approx(1.0, rel=1e-6)
    got = figures(run_cli("emi", path, *args, "--temp", "70"))
    assert got["ripple_ut"] == pytest.approx(U_T_0C / U_T_70C, rel=1e-6)


def test_cli_prints_the_floor_of_another_setting(tmp_path):
    t, y = run(100 * NS, 107 * NS)
    path = write_wrdata(tmp_path / "emi.txt", ["time", "i(vload)"], [t, y])
    t2, y2 = run(100 * NS, 106.5 * NS)
    other = write_wrdata(tmp_path / "emi_gear.txt", ["time", "i(vload)"], [t2, y2])
    got = figures(run_cli("emi", path, "--signal", "i(vload)", "--on", ON, "--freq", FREQ,
                          "--other", other))
    assert list(got) == ["shift_signed_pct", "shift_pct", "shift_other_signed_pct", "floor_pct"]
    assert got["shift_other_signed_pct"] == pytest.approx(6.5, abs=1e-4)
    assert got["floor_pct"] == pytest.approx(0.5, abs=1e-4)


def test_cli_victims_and_aggressor(tmp_path):
    t, y = run(100 * NS, 100.4 * NS)        # the signal: +0.4 %
    _, v1 = run(100 * NS, 99.2 * NS)        # a victim: -0.8 %
    _, v2 = run(-100 * NS, -100.1 * NS)     # a source victim: +0.1 %
    _, a = run(100 * NS, 130 * NS)          # the aggressor: +30 %, printed only
    path = write_wrdata(tmp_path / "emi.txt", ["time", "i(vload)", "i(vtap1)", "i(vtap4)",
                                               "i(vtap0)"], [t, y, v1, v2, a])
    got = figures(run_cli("emi", path, "--signal", "i(vload)", "--on", ON, "--freq", FREQ,
                          "--victim", "tap1=i(vtap1)", "--victim", "tap4=i(vtap4)",
                          "--also", "tap0=i(vtap0)"))
    assert list(got) == ["shift_signed_pct", "shift_pct", "tap1_shift_signed_pct",
                         "tap4_shift_signed_pct", "tap0_shift_signed_pct", "largest_pct"]
    assert got["tap1_shift_signed_pct"] == pytest.approx(-0.8, abs=1e-4)
    assert got["tap4_shift_signed_pct"] == pytest.approx(0.1, abs=1e-4)
    assert got["tap0_shift_signed_pct"] == pytest.approx(30.0, abs=1e-3)
    assert got["largest_pct"] == pytest.approx(0.8, abs=1e-4)
    base = [path, "--signal", "i(vload)", "--on", ON, "--freq", FREQ]
    assert_fails(run_cli("emi", *base, "--victim", "tap1"), "is not NAME=COLUMN")
    assert_fails(run_cli("emi", *base, "--victim", "Tap1=i(vtap1)"), "is not NAME=COLUMN")
    assert_fails(run_cli("emi", *base, "--victim", "t=i(vtap1)", "--also", "t=i(vtap0)"),
                 "given twice")
    assert_fails(run_cli("emi", *base, "--victim", "t=i(vtap9)"), "no column 'i(vtap9)'")


def test_cli_failures(tmp_path):
    t, y = run(100 * NS, 107 * NS)
    path = write_wrdata(tmp_path / "emi.txt", ["time", "i(vload)"], [t, y])
    base = ["--on", ON, "--freq", FREQ]
    assert_fails(run_cli("emi", tmp_path / "absent.txt", "--signal", "i(vload)", *base),
                 "no such file")
    assert_fails(run_cli("emi", path, "--signal", "i(vdd)", *base), "no column 'i(vdd)'")
    assert_fails(run_cli("emi", path, "--signal", "i(vload)", *base, "--ripple", "i(vload)"),
                 "--ripple and --temp go together")
    assert_fails(run_cli("emi", path, "--signal", "i(vload)", *base, "--ripple", "v(in)",
                         "--temp", "0"), "no column 'v(in)'")
    assert_fails(run_cli("emi", path, "--signal", "i(vload)", "--on", ON, "--freq", "fast"),
                 "invalid float")
    assert_fails(run_cli("emi", path, "--signal", "i(vload)", *base, "--periods", "0"),
                 "periods must be at least 1")
    text = path.read_text().splitlines()
    word = tmp_path / "word.txt"
    word.write_text("\n".join(text[:5000] + [text[5000].replace("e-", "x-", 1)] + text[5001:])
                    + "\n")
    assert_fails(run_cli("emi", word, "--signal", "i(vload)", *base), "is not a number")
    back = tmp_path / "back.txt"
    back.write_text("\n".join(text[:5000] + [text[4990]] + text[5001:]) + "\n")
    assert_fails(run_cli("emi", back, "--signal", "i(vload)", *base), "does not increase")
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text[:-1] + [text[-1].split()[0]]) + "\n")
    assert_fails(run_cli("emi", cut, "--signal", "i(vload)", *base), "1 fields")
    cut.write_text("\n".join(text[:-1] + [text[-1][:20]]))  # cut inside a number
    assert_fails(run_cli("emi", cut, "--signal", "i(vload)", *base), "no end of line")


def test_window_shifts_follow_the_tail():
    # settles to +7 % with tau 0.1 us: the 0.5 us windows from ON hold that decay, the last ~7 %
    t, y = run(100 * NS, 107 * NS, end=4 * US)
    got = window_shifts(t, y, ON, 0.5 * US)
    assert len(got) == 4
    assert got[-1] == pytest.approx(7.0, abs=1e-3)
    first = 7.0 * (1 - (0.1 / 0.5) * (1 - np.exp(-5)))   # the mean of the decay's first window
    assert got[0] == pytest.approx(first, abs=2e-3)
    assert got[0] < got[1] < got[-1] + 1e-9


@pytest.mark.parametrize("base, settled", [(100 * NS, 93 * NS), (-100 * NS, -107 * NS)])
def test_window_shifts_sign(base, settled):
    t, y = run(base, settled, end=4 * US)
    want = 100 * (abs(settled) - abs(base)) / abs(base)
    assert window_shifts(t, y, ON, 0.5 * US)[-1] == pytest.approx(want, abs=1e-3)


@pytest.mark.parametrize("on, width, says", [
    (ON, 3 * US, "quiet window"),          # reaches before the data
    (ON, 1.6 * US, "whole windows"),        # one window after ON
    (ON, 0.0, "positive"),
])
def test_window_shifts_bad_windows_fail(on, width, says):
    t, y = run(100 * NS, 107 * NS, end=4 * US)
    with pytest.raises(MeasurementError, match=says):
        window_shifts(t, y, on, width)
