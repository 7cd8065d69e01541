"""The model's parameters from block runs, and its agreement with the transistors.

- ``read_prints``: the ``name = number`` lines that an ngspice run printed (print, echo), each
  name once; a missing, repeated or garbled one fails.
- ``node``: an input node's R_X and C_X from its admittance, R_X = 1/Re Y at a low frequency,
  C_X = Im Y / (2 pi f) at the wave's frequency, and its pole f_X = 1 / (2 pi R_X C_X).
- ``trim``: K_CC at each code: K_CC(12), the trim step (least-squares slope over the codes) and
  the worst code step against the nominal one, 1/64 of K_CC(12) (K_CC = (52 + code)/32), in
  nominal steps: max |(K(c+1) - K(c)) / (K(12)/64) - 1|, and the largest and least code step in
  nominal steps.
- ``agree``: |model's shift - transistors' shift| in % of I_OUT.
- ``ekv`` and ``fit_ekv``: the EKV law of a device or a stack, I = I_S ln^2(1 + e^((V - V_T) / (2 n U_T))),
  and its three parameters from a DC sweep (least squares of ln I).
- ``beyond_rail``: a pin's conduction beyond its rail, I = I_SJ (e^(V / (n_J U_T)) - 1) with V the
  excess over the rail, through its two farthest points.
- ``ladder``: the capacitances of a three-node ladder (pin - g1 - node 2 - g2 - node 3 - g3 -
  rail, each node to the rail, and across g1 and g2) from the pin's admittance and the
  transfer into g3 at several frequencies.
- ``hp_rms``: the RMS of a first-order high-pass of a waveform (in U_T) over a window.
- ``power_law``: the coefficient a of eps = a r^e from a block run's signed shift and its r.
- ``lf_ratio``: |model - transistors| over max(0.05 % of I_OUT, 25 % of the transistors' shift).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Iterable, Sequence

import numpy as np

from .report import MeasurementError

CODES = 32
NOMINAL_STEPS_AT_12 = 64          # K_CC = (52 + code)/32: a step is K_CC(12)/64
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUMBER})\s*$")
_NAMED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=")


def read_prints(text: str, names: Iterable[str]) -> dict[str, float]:
    """The values printed under ``names``; each must stand once, as a finite number."""
    wanted = list(names)
    found: dict[str, float] = {}
    for line in text.splitlines():
        head = _NAMED.match(line)
        if not head or head.group(1) not in wanted:
            continue
        name = head.group(1)
        full = _LINE.match(line)
        if not full:
            raise MeasurementError(f"garbled print of {name}: {line.strip()!r}")
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        value = float(full.group(2))
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
        found[name] = value
    missing = [n for n in wanted if n not in found]
    if missing:
        raise MeasurementError("not printed: " + ", ".join(missing))
    return found


@dataclass(frozen=True)
class Node:
    r: float        # ohm
    c: float        # F
    fp: float       # Hz


def node(g_low: float, b_wave: float, f_wave: float) -> Node:
    """R_X, C_X and the pole from Re Y at a low frequency and Im Y at ``f_wave``."""
    if not g_low > 0:
        raise MeasurementError(f"Re Y at the low frequency is {g_low:g} S, not positive")
    if not b_wave > 0:
        raise MeasurementError(f"Im Y at {f_wave:g} Hz is {b_wave:g} S: the node is not capacitive")
    if not f_wave > 0:
        raise MeasurementError(f"frequency must be positive, not {f_wave:g}")
    r = 1 / g_low
    c = b_wave / (2 * math.pi * f_wave)
    return Node(r, c, 1 / (2 * math.pi * r * c))


@dataclass(frozen=True)
class Trim:
    kcc12: float
    step: float          # least-squares slope of K_CC against the code
    dnl_lsb: float       # worst |code step / nominal step - 1|
    worst_code: int      # the step from worst_code to worst_code + 1
    max_step_lsb: float  # largest code step / nominal step
    min_step_lsb: float  # least code step / nominal step


def trim(kcc: Sequence[float]) -> Trim:
    """K_CC(12), the trim step and the worst code step, from K_CC at codes 0..31."""
    if len(kcc) != CODES:
        raise MeasurementError(f"K_CC at {len(kcc)} codes, need {CODES}")
    if not all(math.isfinite(k) and k > 0 for k in kcc):
        raise MeasurementError("K_CC must be positive and finite at every code")
    n = len(kcc)
    mean_c = (n - 1) / 2
    mean_k = sum(kcc) / n
    slope = (sum((c - mean_c) * (k - mean_k) for c, k in enumerate(kcc))
             / sum((c - mean_c) ** 2 for c in range(n)))
    nominal = kcc[12] / NOMINAL_STEPS_AT_12
    steps = [(kcc[c + 1] - kcc[c]) / nominal for c in range(n - 1)]
    dnl = [abs(step - 1) for step in steps]
    worst = max(range(n - 1), key=lambda c: dnl[c])
    return Trim(kcc[12], slope, dnl[worst], worst, max(steps), min(steps))


def agree(model_signed_pct: float, transistor_signed_pct: float) -> float:
    """|model's shift - transistors' shift| in % of I_OUT."""
    return abs(model_signed_pct - transistor_signed_pct)


LF_ABS = 0.05                     # % of I_OUT
LF_REL = 0.25                     # of the transistors' shift


def lf_ratio(model_signed_pct: float, transistor_signed_pct: float) -> float:
    """|model - transistors| over its tolerance, max(0.05 % of I_OUT, 25 % of |transistors|)."""
    tol = max(LF_ABS, LF_REL * abs(transistor_signed_pct))
    return abs(model_signed_pct - transistor_signed_pct) / tol


def ekv(v, i_s: float, v_t: float, n: float, ut: float):
    """I = I_S ln^2(1 + exp((V - V_T) / (2 n U_T)))."""
    x = (np.asarray(v, dtype=float) - v_t) / (2 * n * ut)
    soft = np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))
    return i_s * soft * soft


@dataclass(frozen=True)
class Ekv:
    i_s: float
    v_t: float
    n: float
    rms_ln: float       # rms error of ln I over the fitted points

    def current(self, v, ut):
        return ekv(v, self.i_s, self.v_t, self.n, ut)


def _levenberg(residual, p0: np.ndarray, positive: Sequence[int], what: str) -> np.ndarray:
    p = np.array(p0, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    lam = 1e-3
    for _ in range(2000):
        jac = np.empty((len(r), len(p)))
        for k in range(len(p)):
            dp = np.zeros(len(p))
            dp[k] = 1e-7 * max(abs(p[k]), 1e-6)
            jac[:, k] = (residual(p + dp) - r) / dp[k]
        a = jac.T @ jac
        step = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-300), -(jac.T @ r))
        trial = p + step
        if any(trial[k] <= 0 for k in positive):
            lam *= 10
            continue
        rt = residual(trial)
        if not np.all(np.isfinite(rt)):
            lam *= 10
            continue
        ct = float(rt @ rt)
        if ct < cost:
            small = np.max(np.abs(step) / np.maximum(np.abs(p), 1e-12)) < 1e-10
            p, r, cost, lam = trial, rt, ct, max(lam / 3, 1e-12)
            if small:
                return p
        else:
            lam *= 10
        if lam > 1e15:
            return p
    raise MeasurementError(f"{what}: the fit did not settle")


def fit_ekv(v: Sequence[float], i: Sequence[float], ut: float, what: str = "EKV fit") -> Ekv:
    """I_S, V_T and n of the EKV law through (V, I) points, I > 0 and rising with V."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if len(v) < 4 or len(v) != len(i):
        raise MeasurementError(f"{what}: need at least four (V, I) points")
    if not (np.all(np.isfinite(v)) and np.all(i > 0)):
        raise MeasurementError(f"{what}: a point is not finite or its current not positive")
    order = np.argsort(i)
    v, i = v[order], i[order]
    if not np.all(np.diff(v) > 0):
        raise MeasurementError(f"{what}: V does not rise with I")
    # start: the weak-inversion slope of the lowest points, V_T near the top
    n0 = (v[1] - v[0]) / (ut * math.log(i[1] / i[0]))
    p0 = np.array([4 * i[-1], v[-1], max(n0, 0.5)])

    def residual(p):
        return np.log(ekv(v, p[0], p[1], p[2], ut)) - np.log(i)

    p = _levenberg(residual, p0, (0, 2), what)
    rms = float(np.sqrt(np.mean(residual(p) ** 2)))
    if rms > 0.05:
        raise MeasurementError(f"{what}: ln I misses the points by {rms:.3g} rms")
    return Ekv(float(p[0]), float(p[1]), float(p[2]), rms)


def beyond_rail(excess: Sequence[float], i: Sequence[float], ut: float) -> tuple[float, float]:
    """(I_SJ, n_J) of I = I_SJ (exp(V / (n_J U_T)) - 1) through the two points of largest V."""
    pts = sorted(zip(excess, i))
    if len(pts) < 2:
        raise MeasurementError("beyond the rail: need two points")
    (v1, i1), (v2, i2) = pts[-2], pts[-1]
    if not (v2 > v1 > 0 and i2 > i1 > 0):
        raise MeasurementError("beyond the rail: the current must be positive and grow with V")
    # n_J from the ratio of the two currents, the -1 included (the ratio falls as n_J grows)
    lo, hi = 1e-3, 1e3
    if not i2 / i1 > v2 / v1:
        raise MeasurementError("beyond the rail: the current grows no faster than the voltage")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        ratio = math.expm1(min(v2 / (mid * ut), 700)) / math.expm1(min(v1 / (mid * ut), 700))
        if ratio > i2 / i1:
            lo = mid
        else:
            hi = mid
    n_j = math.sqrt(lo * hi)
    return i2 / math.expm1(v2 / (n_j * ut)), n_j


def ladder_solve(c: Sequence[float], g: Sequence[float], f: float) -> tuple[complex, complex]:
    """(Y at the pin, the current into the last conductance per pin current) of the ladder pin
    - g1 - node 2 - g2 - node 3 - g3 - rail, C1, C2, C3 from each node to the rail and C12, C23
    across g1 and g2"""
    c1, c2, c3, c12, c23 = c
    w = 2j * math.pi * f
    a = np.array([[g[0] + w * (c1 + c12), -g[0] - w * c12, 0],
                  [-g[0] - w * c12, g[0] + g[1] + w * (c2 + c12 + c23), -g[1] - w * c23],
                  [0, -g[1] - w * c23, g[1] + g[2] + w * (c3 + c23)]])
    v = np.linalg.solve(a, np.array([1, 0, 0], dtype=complex))
    return 1 / v[0], g[2] * v[2]


def ladder(g: Sequence[float], admittance: dict[float, complex], transfer: dict[float, float],
           c0: Sequence[float]) -> tuple[float, ...]:
    """C1, C2, C3, C12, C23 whose ladder meets the pin's admittance and the magnitude of the
    transfer into the last conductance best (relative least squares)."""
    if len(g) != 3 or any(not x > 0 for x in g):
        raise MeasurementError("ladder: need three positive conductances")
    if len(admittance) + len(transfer) < 5 or len(admittance) < 2:
        raise MeasurementError("ladder: need the admittance at two frequencies and five figures in all")
    if any(not t > 0 for t in transfer.values()):
        raise MeasurementError("ladder: a transfer is not positive")

    def residual(c):
        out = []
        for f, y in sorted(admittance.items()):
            d = (ladder_solve(c, g, f)[0] - y) / abs(y)
            out += [d.real, d.imag]
        for f, h in sorted(transfer.items()):
            out.append((abs(ladder_solve(c, g, f)[1]) - h) / h)
        return np.array(out)

    best = None
    for c12 in (0.5e-12, 5e-12):
        for c23 in (0.5e-12, 5e-12):
            start = np.array([c0[0], c0[1], c0[2], c12, c23])
            try:
                c = _levenberg(lambda x: residual(np.exp(np.clip(x, -40.0, -20.0))), np.log(start), (),
                               "ladder")
            except MeasurementError:
                continue
            c = np.exp(np.clip(c, -40.0, -20.0))
            cost = float(residual(c) @ residual(c))
            if best is None or cost < best[0]:
                best = (cost, c)
    if best is None:
        raise MeasurementError("ladder: no fit settled")
    return tuple(float(x) for x in best[1])


def hp_rms(t: Sequence[float], v: Sequence[float], f_m: float, t0: float, t1: float, ut: float) -> float:
    """RMS over [t0, t1] of v/U_T through a first-order high-pass at f_m, started at rest on v's
    first sample (the filter integrated by the trapezoidal rule on the samples)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(v, dtype=float) / ut
    if not (f_m > 0 and t1 > t0 and t[0] <= t0 and t1 <= t[-1]):
        raise MeasurementError("hp_rms: the window lies outside the data, or f_m is not positive")
    w = 2 * math.pi * f_m
    y = np.empty_like(x)
    y[0] = x[0]
    for k in range(1, len(x)):
        h = t[k] - t[k - 1]
        # low-pass y' = w (x - y), trapezoidal
        y[k] = (y[k - 1] * (1 - w * h / 2) + w * h / 2 * (x[k] + x[k - 1])) / (1 + w * h / 2)
    hp = x - y
    inside = (t >= t0) & (t <= t1)
    tw, hw = t[inside], hp[inside]
    if len(tw) < 8:
        raise MeasurementError("hp_rms: fewer than 8 samples in the window")
    sq = hw * hw
    return float(math.sqrt(np.sum(0.5 * (sq[1:] + sq[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])))


def power_law(shift_signed_pct: float, r: float, e: float) -> float:
    """a of eps = a r^e, from a signed shift (%) and its r."""
    if not r > 0:
        raise MeasurementError(f"r = {r:g}: no ripple")
    if not e > 0:
        raise MeasurementError(f"exponent {e:g} is not positive")
    return (shift_signed_pct / 100) / r ** e
