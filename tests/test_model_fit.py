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


@pytest.mark.parametrize("shift, ripple, want", [(0.04, 0.8, 6.25e-4), (-0.04, 0.8, -6.25e-4),
                                                 (0.01, 0.5, 4e-4)])
def test_alpha_keeps_the_sign(shift, ripple, want):
    assert model_fit.alpha(shift, ripple) == pytest.approx(want)


def test_alpha_without_ripple_fails():
    with pytest.raises(MeasurementError):
        model_fit.alpha(0.01, 0.0)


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
