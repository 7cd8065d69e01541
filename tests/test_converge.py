"""benches/emi_converge.py: a point is the circuit's figure only where its fine settings agree."""

import sys

import pytest

from wavegen import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import emi_converge as ec  # noqa: E402


def point(**shifts):
    """a point whose runs end on the given shifts, each settled unless given as (shift, change)"""
    runs = {}
    for setting, value in shifts.items():
        last, change = value if isinstance(value, tuple) else (value, 0.0)
        runs[setting] = ec.Run(setting, (last - change, last), 0.0, 0.0, 1.0)
    return ec.Point("typ", 10e6, 50e-6, runs)


@pytest.mark.parametrize("shifts, kept", [
    (dict(t6=-0.0495, g6=-0.0510, g6h=-0.0515), True),     # within 0.005 % of I_OUT
    (dict(t6=-0.0495, g6=-0.0610), False),                  # 0.0115 apart: over 20 % of t6
    (dict(t6=0.40, g6=0.47), True),                         # 20 % of 0.40 is 0.08
    (dict(t6=0.40, g6=0.49), False),
    (dict(t6=0.49, g6=0.40), True),                         # the tolerance is t6's: 20 % of 0.49
    (dict(t6=0.0001, g6=-0.0032, g6h=0.0007), True),
    (dict(t6=0.0001, g6=-0.0060), False),
    (dict(t6=0.0001), False),                               # one fine setting is no check
    (dict(g6=0.1, g6h=0.1), False),                         # no reference
    (dict(t6=0.10, g6=0.10, r4=0.5), True),                 # r4 and r5 show the floor, no vote
    (dict(t6=(0.10, 0.03), g6=0.10), False),                # t6 still moving by more than 0.02
])
def test_kept(shifts, kept):
    assert point(**shifts).kept is kept


def test_spread_and_figure():
    p = point(t6=-0.0495, g6=-0.0510, g6h=-0.0515, r5=-0.0446)
    assert p.figure == -0.0495
    assert p.spread == (-0.0515, -0.0495)


def test_what_sets_a_run():
    deck = "* title\n.param vdd=1.2\n.param amp=5e-05 freq=1e+06\nvdd vdd 0 {vdd}\n.option method=trap\n"
    same = ("* another title\n\n.param vdd=1.2\n.param core_mhz=0.0\n.param amp=5e-05 freq=1e+06\n"
            "vdd vdd 0 {vdd}\n\n.option method=trap")
    assert ec.conditions(deck) == ec.conditions(same)
    for other in (deck.replace("vdd=1.2", "vdd=1.08"), deck.replace("trap", "gear"),
                  deck.replace("freq=1e+06", "freq=3e+06"), deck + "cx vdd 0 1p\n"):
        assert ec.conditions(other) != ec.conditions(deck)
