"""Model parameters: known answers, signs, the worst code step in both orders; bad prints fail."""

import math
from pathlib import Path

import pytest

from cushion_bias import model_fit
from cushion_bias.report import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
CORR = [f"kcc_{c}" for c in (0, 1, 2, 4, 8, 16, 12, 31)]  # a part of the 32


def ideal(code, scale=1.0):
    return scale * (52 + code) / 32


def test_reads_the_corr_run():
    got = model_fit.read_prints((CASES / "model_corr.log").read_text(), CORR)
    assert got["kcc_8"] == 1.94062 and got["kcc_31"] == 2.64749


@pytest.mark.parametrize("case, says", [
    ("model_corr_garbled.log", "garbled"),
    ("model_corr_missing.log", "not printed: kcc_8"),
    ("model_corr_twice.log", "twice"),
])
def test_bad_prints_fail(case, says):
    with pytest.raises(MeasurementError, match=says):
        model_fit.read_prints((CASES / case).read_text(), CORR)


def test_node_known_answer():
    nd = model_fit.node(1e-4, 2 * math.pi * 1e8 * 3e-12, 1e8)
    assert nd.r == pytest.approx(10e3)
    assert nd.c == pytest.approx(3e-12)
    assert nd.fp == pytest.approx(1 / (2 * math.pi * 10e3 * 3e-12))


@pytest.mark.parametrize("g, b", [(0.0, 1e-3), (-1e-4, 1e-3), (1e-4, -1e-3)])
def test_node_not_an_rc_fails(g, b):
    with pytest.raises(MeasurementError):
        model_fit.node(g, b, 1e8)


def test_trim_of_the_nominal_law():
    tr = model_fit.trim([ideal(c, 1.03) for c in range(32)])
    assert tr.kcc12 == pytest.approx(2.06)
    assert tr.step == pytest.approx(1.03 / 32)
    assert tr.dnl_lsb == pytest.approx(0, abs=1e-12)
    assert tr.max_step_lsb == pytest.approx(1) and tr.min_step_lsb == pytest.approx(1)


def test_trim_bits_2_and_3_swapped():
    weights = [1, 2, 8, 4, 16]
    kcc = [ideal(0) + sum(w for b, w in enumerate(weights) if (c >> b) & 1) / 32 for c in range(32)]
    tr = model_fit.trim(kcc)
    assert tr.kcc12 == pytest.approx(ideal(12))
    assert tr.dnl_lsb == pytest.approx(8)
    assert tr.worst_code == 7
    assert tr.max_step_lsb == pytest.approx(5)
    assert tr.min_step_lsb == pytest.approx(-7)


@pytest.mark.parametrize("first, second", [(14, 25), (25, 14)])
def test_trim_picks_the_worse_step_in_both_orders(first, second):
    # both steps above code 12, so K_CC(12) and the nominal step stay
    kcc = [ideal(c) for c in range(32)]
    for c in range(first + 1, 32):
        kcc[c] += 0.5 / 32          # step first -> first+1 half a step long
    for c in range(second + 1, 32):
        kcc[c] -= 0.2 / 32          # step second -> second+1 a fifth short
    tr = model_fit.trim(kcc)
    assert tr.worst_code == first
    assert tr.dnl_lsb == pytest.approx(0.5, rel=1e-9)
    assert tr.max_step_lsb == pytest.approx(1.5, rel=1e-9)
    assert tr.min_step_lsb == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("kcc", [[2.0] * 31, [2.0] * 31 + [float("nan")], [2.0] * 31 + [-1.0]])
def test_trim_bad_input_fails(kcc):
    with pytest.raises(MeasurementError):
        model_fit.trim(kcc)


@pytest.mark.parametrize("model, tr, want", [(0.0006, 0.0049, 0.0043), (0.0049, 0.0006, 0.0043),
                                             (-0.0049, 0.0049, 0.0098)])
def test_agree(model, tr, want):
    assert model_fit.agree(model, tr) == pytest.approx(want)


# the model's block fits

UT = 0.025693


@pytest.mark.parametrize("i_s, v_t, n", [(5e-6, 0.17, 1.10), (3.5e-5, 0.23, 1.30), (4.5e-6, 0.33, 1.09)])
def test_ekv_fit_known_answer(i_s, v_t, n):
    import numpy as np
    current = np.linspace(0.5e-6, 150e-6, 60)
    v = np.array([_solve(lambda x: model_fit.ekv(x, i_s, v_t, n, UT) - c) for c in current])
    got = model_fit.fit_ekv(v, current, UT)
    assert got.i_s == pytest.approx(i_s, rel=1e-4)
    assert got.v_t == pytest.approx(v_t, abs=1e-5)
    assert got.n == pytest.approx(n, rel=1e-4)
    # a factor of 2 in the current goes into I_S, a shift of the voltage into V_T
    assert model_fit.fit_ekv(v, 2 * current, UT).i_s == pytest.approx(2 * i_s, rel=1e-4)
    assert model_fit.fit_ekv(v + 0.05, current, UT).v_t == pytest.approx(v_t + 0.05, abs=1e-5)


def _solve(fn, lo=-1.0, hi=3.0):
    for _ in range(200):
        mid = (lo + hi) / 2
        if fn(mid) < 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


@pytest.mark.parametrize("v, i, says", [
    ([0.1, 0.2, 0.3], [1e-6, 2e-6, 3e-6], "four"),
    ([0.1, 0.2, 0.3, 0.4], [1e-6, 2e-6, 0.0, 4e-6], "not positive"),
    ([0.1, 0.3, 0.2, 0.4], [1e-6, 2e-6, 3e-6, 4e-6], "does not rise"),
    ([0.1, 0.2, 0.3, float("nan")], [1e-6, 2e-6, 3e-6, 4e-6], "not finite"),
])
def test_ekv_fit_bad_points_fail(v, i, says):
    with pytest.raises(MeasurementError, match=says):
        model_fit.fit_ekv(v, i, UT)


def test_ekv_fit_of_no_ekv_law_fails():
    # steeply exponential, then nearly flat: no EKV law; the fit misses it and says so
    import numpy as np
    v = np.linspace(0.1, 0.6, 30)
    i = 1e-9 * np.exp(np.minimum(v, 0.35) / 0.02) * (1 + 0.1 * (v - 0.1))
    with pytest.raises(MeasurementError, match="misses"):
        model_fit.fit_ekv(v, i, UT)


@pytest.mark.parametrize("order", [1, -1])
def test_beyond_rail_known_answer_in_both_orders(order):
    import math
    isj, nj = 2e-12, 3.0
    v = [0.3, 0.4, 0.5, 0.6]
    i = [isj * (math.exp(x / (nj * UT)) - 1) for x in v]
    got = model_fit.beyond_rail(v[::order], i[::order], UT)
    assert got[0] == pytest.approx(isj, rel=1e-9)
    assert got[1] == pytest.approx(nj, rel=1e-9)


@pytest.mark.parametrize("v, i", [([0.3, 0.4], [2e-9, 1e-9]), ([0.3, 0.4], [0.0, 1e-9]), ([0.4], [1e-9])])
def test_beyond_rail_bad_points_fail(v, i):
    with pytest.raises(MeasurementError):
        model_fit.beyond_rail(v, i, UT)


def test_ladder_known_answer():
    g = [1 / 4269, 1 / 3946, 1 / 5243]
    c = (1e-12, 7.3e-12, 20.5e-12, 2.9e-12, 15e-12)
    freqs = (1e6, 3e6, 10e6, 30e6, 100e6)
    y = {f: model_fit.ladder_solve(c, g, f)[0] for f in freqs}
    h = {f: abs(model_fit.ladder_solve(c, g, f)[1]) for f in freqs if f <= 10e6}
    assert model_fit.ladder(g, y, h, (2e-12, 5e-12, 20e-12)) == pytest.approx(c, rel=1e-5)
    # with C3 halved the fit gives C3 halved
    half = (c[0], c[1], c[2] / 2, c[3], c[4])
    y2 = {f: model_fit.ladder_solve(half, g, f)[0] for f in freqs}
    h2 = {f: abs(model_fit.ladder_solve(half, g, f)[1]) for f in h}
    assert model_fit.ladder(g, y2, h2, (2e-12, 5e-12, 20e-12))[2] == pytest.approx(c[2] / 2, rel=1e-5)


def test_ladder_of_one_pole_at_dc():
    # at a low frequency the ladder is its three conductances in series
    g = [1e-4, 2e-4, 4e-4]
    y, h = model_fit.ladder_solve((1e-12,) * 5, g, 1.0)
    assert y.real == pytest.approx(1 / (1e4 + 5e3 + 2.5e3), rel=1e-6)
    assert abs(h) == pytest.approx(1, rel=1e-6)


def test_ladder_bad_input_fails():
    y = {1e6: 1e-4 + 1e-4j, 3e6: 1e-4 + 2e-4j, 1e7: 1e-4 + 5e-4j}
    with pytest.raises(MeasurementError):
        model_fit.ladder([1e-4, 0.0, 1e-4], y, {1e6: 0.5}, (1e-12,) * 3)
    with pytest.raises(MeasurementError):
        model_fit.ladder([1e-4] * 3, {1e6: 1e-4 + 1e-4j}, {1e6: 0.5}, (1e-12,) * 3)
    with pytest.raises(MeasurementError):
        model_fit.ladder([1e-4] * 3, y, {1e6: 0.5, 3e6: -0.1}, (1e-12,) * 3)


@pytest.mark.parametrize("f, f_m", [(10e6, 1e6), (10e6, 10e6), (1e6, 10e6)])
def test_hp_rms_of_a_sine(f, f_m):
    import math
    import numpy as np
    t = np.linspace(0, 20 / f + 5 / f_m, 200001)
    amp = 0.01
    v = 0.6 + amp * np.sin(2 * math.pi * f * t)
    gain = (f / f_m) / math.sqrt(1 + (f / f_m) ** 2)
    want = amp / UT / math.sqrt(2) * gain
    got = model_fit.hp_rms(t, v, f_m, t[-1] - 10 / f, t[-1], UT)
    assert got == pytest.approx(want, rel=2e-3)


def test_hp_rms_window_outside_fails():
    import numpy as np
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        model_fit.hp_rms(t, np.zeros_like(t), 1e6, 0.5e-6, 2e-6, UT)


@pytest.mark.parametrize("shift, r, e, want", [(0.24, 4.64, 2, 0.0024 / 4.64 ** 2),
                                               (-0.39, 3.31, 1, -0.0039 / 3.31)])
def test_power_law(shift, r, e, want):
    assert model_fit.power_law(shift, r, e) == pytest.approx(want)


def test_power_law_without_ripple_fails():
    with pytest.raises(MeasurementError):
        model_fit.power_law(0.1, 0.0, 2)


@pytest.mark.parametrize("model, tr, want", [
    (-0.043, -0.0495, 0.0065 / 0.05),     # below 0.2 %: 0.05 % of I_OUT is the tolerance
    (-0.0495, -0.043, 0.0065 / 0.05),
    (0.30, 0.40, 0.10 / 0.10),            # 25 % of the transistors' 0.4 %
    (0.40, 0.30, 0.10 / 0.075),           # the tolerance is the transistors', not the model's
    (0.75, 1.0, 1.0),
])
def test_lf_ratio(model, tr, want):
    assert model_fit.lf_ratio(model, tr) == pytest.approx(want)
