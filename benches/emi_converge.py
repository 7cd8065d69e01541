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
from cushion_bias import wavefile, windows          # noqa: E402
from cushion_bias.emi import thermal_voltage        # noqa: E402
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
MIN_WINDOW = 0.5e-6    # s
MIN_PERIODS = 10
# wave after the quiet window, s: the core settles with time constants near 1 us
WAVE = {1e6: 40e-6, 3e6: 20e-6, 10e6: 12e-6, 30e6: 8e-6, 100e6: 6e-6, 300e6: 4e-6, 1e9: 3e-6}


def window(f: float) -> float:
    return max(MIN_PERIODS / f, MIN_WINDOW)


def steps_per_period(f: float) -> int:
    return 20 if f < 300e6 else 10


def wave_length(f: float) -> float:
    if f in WAVE:
        return WAVE[f]
    return max(4 * window(f), 3e-6 + 4 * window(f))


def timing(f: float) -> tuple[float, float]:
    """(t_on, t_run): a quiet window and a margin before the wave, then the wave"""
    return window(f) + 0.5e-6, wave_length(f)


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
    t, y = waves.scale, waves["i(vload)"]
    base = windows.mean(t, y, on - width, on)
    if base == 0:
        raise MeasurementError(f"{path}: I_OUT is zero before the wave")
    count = int((t[-1] - on) / width + 1e-9)
    if count < 4:
        raise MeasurementError(f"{path}: {count} windows after the wave's start, need 4")
    ends = [t[-1] - k * width for k in range(count, -1, -1)]
    shifts = tuple(100 * (windows.mean(t, y, a, b) - base) / base for a, b in zip(ends, ends[1:]))
    ut = thermal_voltage(temp)
    rip = [windows.peak_to_peak(t, waves[c], ends[-2], ends[-1]) / 2 / ut for c in ("v(inn)", "v(inp)")]
    return shifts, rip[0], rip[1]


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    run_dir: pathlib.Path        # holds header.spice, cells.spice and .spiceinit of the corner
    temp: float


def conditions(text: str) -> str:
    """a deck's text without comment lines and bench parameters other than vdd: what sets a run"""
    keep = [line for line in text.split("\n") if not line.startswith("*")
            and not (line.startswith(".param ") and not line.startswith(".param vdd="))]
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
    """every (corner, f, amp, setting) of jobs, shortest first; {(corner, f, amp): Point}; a run
    that fails goes into FAILED and the others go on"""
    def cost(job):
        _, f, _, setting = job
        return (timing(f)[0] + timing(f)[1]) * f * steps_per_period(f) * SETTINGS[setting][2]
    order = sorted(jobs, key=cost)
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
