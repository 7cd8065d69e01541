"""The model's parameters from block runs, and its agreement with the transistors.

- ``read_prints``: the ``name = number`` lines that an ngspice run printed (print, echo), each
  name once; a missing, repeated or garbled one fails.
- ``node``: an input node's R_X and C_X from its admittance, R_X = 1/Re Y at a low frequency,
  C_X = Im Y / (2 pi f) at the wave's frequency, and its pole f_X = 1 / (2 pi R_X C_X).
- ``alpha``: a path's rectification coefficient from one block transient, eps = alpha (v / U_T)^2
  with eps its output's signed shift and v/U_T its input node's ripple amplitude.
- ``trim``: K_CC at each code: K_CC(12), the trim step (least-squares slope over the codes) and
  the worst code step against the nominal one, 1/64 of K_CC(12) (K_CC = (52 + code)/32), in
  nominal steps: max |(K(c+1) - K(c)) / (K(12)/64) - 1|, and the largest and least code step in
  nominal steps.
- ``agree``: |model's shift - transistors' shift| in % of I_OUT.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Iterable, Sequence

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


def alpha(shift_signed_pct: float, ripple_ut: float) -> float:
    """eps = alpha (v/U_T)^2, from the output's signed shift (%) and the node's ripple (U_T)."""
    if not ripple_ut > 0:
        raise MeasurementError(f"ripple {ripple_ut:g} U_T: no wave on the node")
    return (shift_signed_pct / 100) / ripple_ut ** 2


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
