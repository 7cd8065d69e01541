"""emi_converge: the transistor core's DC shift under a wave, each point under several numerical
settings, so that what moves with the numerics is told apart from the circuit.

A point is benches/emi.sp's circuit (as benches/model.py builds it) at one corner, frequency f and
peak amplitude A, run once for each setting:

    r4    gear, reltol 1e-4, the step of the point (the sign-off's own [spice] options)
    r5    gear, reltol 1e-5
    t6    trapezoidal, reltol 1e-6             the reference (benches/emi.sp's own setting)
    g6    gear, reltol 1e-6
    g6h   gear, reltol 1e-6, the step halved

The step is a twentieth of a period below 300 MHz and a tenth from 300 MHz on (the halved step
of g6h is then emi's own twentieth). A run holds a quiet window of W = max(10 periods, 0.5 us)
before the wave and at least four after it; its figure is the mean of I_OUT over its last window
against the quiet one, and it counts as settled when the last two windows agree within the
point's tolerance, max(20 % of the figure, 0.005 % of I_OUT). The point is the circuit's (kept)
when g6, g6h and t6 are each settled and g6h and t6 lie within that tolerance of g6; otherwise
the three give the simulator's floor, as their spread. Each run is redone only when its deck, with
the header and netlist that it includes, differs from the one left in its folder.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import pathlib
import re
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model                                        # noqa: E402
from cushion_bias import emi, wavefile, windows     # noqa: E402
from cushion_bias.report import MeasurementError    # noqa: E402

GEAR, TRAP = "gear", "trap"
SETTINGS = {
    "r4": (GEAR, 1e-4, 1),
    "r5": (GEAR, 1e-5, 1),
    "g6": (GEAR, 1e-6, 1),
    "g6h": (GEAR, 1e-6, 2),
    "t6": (TRAP, 1e-6, 1),
}
FINE = ("t6", "g6", "g6h")
REFERENCE = "t6"
REL_TOL = 0.2          # of the figure
ABS_TOL = 0.005        # % of I_OUT


def steps_per_period(f: float) -> int:
    return 20 if f < 300e6 else 10


# the windows and the wave's length are the model bench's (benches/model.py)
window = model.window
timing = model.timing


def options(setting: str) -> str:
    method, reltol, _ = SETTINGS[setting]
    return f".option method={method} reltol={reltol:g}"


def deck(setting: str, f: float, amp: float) -> list[str]:
    """benches/emi.sp as benches/model.py runs it, with the setting's options and step; it
    includes header.spice and cells.spice from its own folder"""
    on, run = timing(f)
    lines = model.core_deck(amp, f, on, run, header="header.spice", netlist="cells.spice", options=None)
    step = 1 / (steps_per_period(f) * SETTINGS[setting][2])
    ts = [k for k, line in enumerate(lines) if line.startswith("let ts = ")]
    if len(ts) != 1:
        raise MeasurementError("benches/emi.sp has not one 'let ts' line")
    lines[ts[0]] = f"let ts = {step:g} / freq_hz"
    # after the header, whose .option line it overrides
    return lines[:3] + [options(setting)] + lines[3:]


@dataclasses.dataclass(frozen=True)
class Run:
    setting: str
    windows: tuple[float, ...]      # shift of each window after the wave's start, %, in time order
    ripple_n_ut: float
    ripple_p_ut: float
    seconds: float

    @property
    def shift(self) -> float:
        return self.windows[-1]

    @property
    def change(self) -> float:
        return self.windows[-1] - self.windows[-2]


def tolerance(value: float) -> float:
    return max(REL_TOL * abs(value), ABS_TOL)


def measure(path: pathlib.Path, f: float, temp: float) -> tuple[tuple[float, ...], float, float]:
    """each whole window's shift of I_OUT after t_on, and the pins' ripple in U_T"""
    on, _ = timing(f)
    width = window(f)
    waves = wavefile.read(str(path), ["i(vload)", "v(inn)", "v(inp)"])
    t = waves.scale
    shifts = tuple(emi.window_shifts(t, waves["i(vload)"], on, width, least=4))
    ut = emi.thermal_voltage(temp)
    rip = [windows.peak_to_peak(t, waves[c], t[-1] - width, t[-1]) / 2 / ut for c in ("v(inn)", "v(inp)")]
    return shifts, rip[0], rip[1]


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    run_dir: pathlib.Path        # holds header.spice, cells.spice and .spiceinit of the corner
    temp: float


# the model bench's own parameters, which its header carries and no core deck reads
BENCH_PARAMS = re.compile(r"\.param (core|core_mhz)=\S+$")


def conditions(text: str) -> str:
    """a deck's text without blank and comment lines and the model bench's parameters: what
    sets a run"""
    keep = [line for line in text.split("\n")
            if line.strip() and not line.startswith("*") and not BENCH_PARAMS.match(line)]
    return "\n".join(keep)


def run_one(corner: Corner, out: pathlib.Path, setting: str, f: float, amp: float) -> Run:
    folder = out / corner.name / f"core_{f:.0f}_{amp * 1e6:g}u_{setting}"
    lines = deck(setting, f, amp)
    text = "\n".join(lines + [(corner.run_dir / n).read_text() for n in ("header.spice", "cells.spice")])
    done = [folder / n for n in ("inputs.txt", "core.log", "emi.txt", "seconds.txt")]
    if not (all(p.is_file() for p in done) and conditions(done[0].read_text()) == conditions(text)):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        for name in (".spiceinit", "header.spice", "cells.spice"):
            shutil.copy(corner.run_dir / name, folder / name)
        start = time.monotonic()
        model.ngspice(lines, "core", folder)
        (folder / "seconds.txt").write_text(f"{time.monotonic() - start:.0f}\n")
        (folder / "inputs.txt").write_text(text)
    shifts, rn, rp = measure(folder / "emi.txt", f, corner.temp)
    return Run(setting, shifts, rn, rp, float((folder / "seconds.txt").read_text()))


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    freq: float
    amp: float
    runs: dict

    @property
    def fine(self) -> list:
        return [s for s in FINE if s in self.runs]

    @property
    def settled(self) -> bool:
        return all(abs(self.runs[s].change) <= tolerance(self.runs[s].shift) for s in self.fine)

    @property
    def kept(self) -> bool:
        if REFERENCE not in self.runs or len(self.fine) < 2:
            return False
        tol = tolerance(self.figure)
        return self.settled and all(abs(self.runs[s].shift - self.figure) <= tol for s in self.fine)

    @property
    def figure(self) -> float:
        return self.runs[REFERENCE].shift

    @property
    def spread(self) -> tuple[float, float]:
        values = [self.runs[s].shift for s in self.fine]
        return min(values), max(values)


def command_of(setting: str, f: float, amp: float) -> str:
    method, reltol, halve = SETTINGS[setting]
    on, run = timing(f)
    return (f"benches/emi.sp (model.core_deck) amp={amp:g} freq={f:g} t_on={on:g} t_run={run:g}, "
            f".option method={method} reltol={reltol:g}, ts = 1/({steps_per_period(f) * halve} f)")


# the runs of the last run_points that failed, with the reason
FAILED: dict = {}


def run_points(corners: dict, jobs: list[tuple[str, float, float, str]], out: pathlib.Path,
               workers: int) -> dict:
    """every (corner, f, amp, setting) of jobs, longest first; {(corner, f, amp): Point}; a run
    that fails goes into FAILED and the others go on"""
    def cost(job):
        _, f, _, setting = job
        return (timing(f)[0] + timing(f)[1]) * f * steps_per_period(f) * SETTINGS[setting][2]
    order = sorted(jobs, key=cost, reverse=True)
    results: dict = {}
    FAILED.clear()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, corners[c], out, s, f, a): (c, f, a, s) for c, f, a, s in order}
        for future in concurrent.futures.as_completed(futures):
            c, f, a, s = futures[future]
            try:
                results[(c, f, a, s)] = future.result()
            except (SystemExit, MeasurementError, wavefile.WaveFileError) as exc:
                FAILED[(c, f, a, s)] = str(exc)
    points = {}
    for (c, f, a, s), r in results.items():
        points.setdefault((c, f, a), {})[s] = r
    return {key: Point(key[0], key[1], key[2], runs) for key, runs in points.items()}
