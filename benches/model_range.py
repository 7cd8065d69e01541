"""model_range: the model against converged transistor points, its sweep and the immunity
envelope, at typ, slow and fast.

`make model-range`, outside CI, once (each transistor run is kept in build/model_range and redone
only when its deck, header or netlist changed):
  1. each corner's header and netlist: `signoff sim signoff/cushion_bias.toml model --corner C
     --at core_mhz=0` (cb_corr's 32 codes: K_CC(12) and the trim step);
  2. the model's parameters from benches/model.py's block runs at that corner;
  3. the transistor core (benches/emi_converge.py) at 1, 3, 10, 30, 100, 300 MHz and 1 GHz with
     50 uA peak, and at 100 MHz with 20 and 100 uA at typ, under the numerical settings of
     emi_converge: all five at typ, t6 and g6 at slow and fast;
  4. the model at the same points, its sweep at 50 uA from 1 MHz to 3 GHz, and the immunity
     envelope: the largest peak amplitude that keeps |shift| within 1 % of I_OUT, from 1 MHz to
     1 GHz;
  5. the transistors (t6 and g6) at typ's envelope amplitude at 1, 10 and 30 MHz, each
     against 1 % within model_lf's tolerance (0.25 % of I_OUT);
and writes doc/model_range.md and doc/model_range.csv. Exits non-zero when a run fails.
MODEL_RANGE_JOBS sets the transistor runs at a time (default: the machine's cores less one).
"""

import concurrent.futures
import hashlib
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import emi_converge as ec                       # noqa: E402
import model                                    # noqa: E402
from cushion_bias import model_fit               # noqa: E402
from cushion_bias.report import MeasurementError  # noqa: E402

OUT = ROOT / "build" / "model_range"
COMMAND = "make model-range"
CORNERS = {"typ": (27.0, 1.2), "slow": (0.0, 1.08), "fast": (70.0, 1.32)}
FREQS = [1e6, 3e6, 10e6, 30e6, 100e6, 300e6, 1e9]
AMPS_TYP = [20e-6, 100e-6]          # more amplitudes at 100 MHz, typ
SETTINGS = {"typ": ("t6", "g6", "g6h", "r5", "r4"), "slow": ("t6", "g6"), "fast": ("t6", "g6")}
SWEEP = [m * 10 ** e for e in (6, 7, 8) for m in (1, 1.5, 2, 3, 5, 7)] + [1e9, 1.5e9, 2e9, 3e9]
ENVELOPE = [m * 10 ** e for e in (6, 7, 8) for m in (1, 1.5, 2, 3, 5, 7)] + [1e9]
ENVELOPE_CHECKS = [1e6, 10e6, 30e6]
LIMIT_PCT = 1.0                     # the envelope's |shift|
CHECK_SETTINGS = ("t6", "g6")


def corner_run(corner):
    """the corner's header, netlist and .spiceinit, and K_CC, from the model bench at core_mhz = 0"""
    done = subprocess.run(["signoff", "sim", "signoff/cushion_bias.toml", "model", "--corner", corner,
                           "--at", "core_mhz=0"], cwd=ROOT, capture_output=True, text=True)
    sim = ROOT / "build" / "signoff" / "cushion_bias.sim.model"
    runs = sorted((sim / "spec" / "model").glob(f"{corner}_core_mhz_0*"))
    # signoff sim exits 1 here: the rows that need the core run have no figure
    if "exited with" in done.stdout or len(runs) != 1 or not (runs[0] / "corr.log").is_file():
        sys.exit(f"model_range: the model bench at {corner}, core_mhz = 0, failed:\n"
                 + done.stdout + done.stderr)
    folder = OUT / corner / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "corr.log"):
        shutil.copy(runs[0] / name, folder / name)
    shutil.copy(sim / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder


def block_params(corner, folder):
    """the model's parameters at the corner, redone when the decks or models changed"""
    temp, vdd = CORNERS[corner]
    key = hashlib.sha256("".join((folder / n).read_text() for n in ("header.spice", "cells.spice"))
                         .encode() + (ROOT / "benches" / "model.py").read_bytes()).hexdigest()
    path = folder / "params.json"
    if path.is_file():
        old = json.loads(path.read_text())
        if old.get("key") == key:
            return old["params"], old["figures"]
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_TEMP=f"{temp:g}",
                      SIGNOFF_VDD=f"{vdd:g}")
    got = model_fit.read_prints((folder / "corr.log").read_text(), [f"kcc_{c}" for c in model.CORR_CODES])
    tr = model_fit.trim([got[f"kcc_{c}"] for c in model.CORR_CODES])
    figures = {}
    params = model.block_params(folder, vdd, model.thermal_voltage(), figures)
    params.update({"kcc12": got["kcc_12"], "dk": tr.step, "code": 12})
    path.write_text(json.dumps({"key": key, "params": params, "figures": figures}, indent=1) + "\n")
    return params, figures


def model_shift(corner, params, f, amp, name):
    folder = OUT / corner / "model"
    folder.mkdir(parents=True, exist_ok=True)
    blocks = OUT / corner / "blocks"
    if not (folder / ".spiceinit").is_file():
        shutil.copy(blocks / ".spiceinit", folder / ".spiceinit")
    return model.run_model(params, f, folder, amp, name, header=blocks / "header.spice",
                           netlist=blocks / "cells.spice")


def envelope_at(corner, params, f, guess):
    """the amplitude at which the model's |shift| reaches 1 % at f, within 1 % of itself"""
    lo, hi = guess / 3, guess * 3
    for _ in range(20):
        if abs(model_shift(corner, params, f, lo, "env")) < LIMIT_PCT:
            break
        lo /= 3
    for _ in range(20):
        if abs(model_shift(corner, params, f, hi, "env")) >= LIMIT_PCT:
            break
        hi *= 3
    while hi / lo > 1.01:
        mid = math.sqrt(lo * hi)
        if abs(model_shift(corner, params, f, mid, "env")) < LIMIT_PCT:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def model_side(corner):
    """the model's parameters, its shift at the points, its sweep and its envelope"""
    params, figures = block_params(corner, OUT / corner / "blocks")
    amps = [50e-6] + (AMPS_TYP if corner == "typ" else [])
    points = {(f, a): model_shift(corner, params, f, a, f"p_{f:.0f}_{a * 1e6:g}u")
              for f in FREQS for a in amps if a == 50e-6 or f == 100e6}
    sweep = {f: model_shift(corner, params, f, 50e-6, f"s_{f:.0f}") for f in SWEEP}
    env, guess = {}, 20e-6
    for f in ENVELOPE:
        env[f] = envelope_at(corner, params, f, guess)
        guess = env[f] * 1.5
    return {"params": params, "figures": figures, "points": points, "sweep": sweep, "envelope": env}


def model_side_job(corner):
    # one process a corner: block_params sets the environment of its decks
    return corner, model_side(corner)


def transistor_jobs():
    jobs = []
    for corner, settings in SETTINGS.items():
        for f in FREQS:
            jobs += [(corner, f, 50e-6, s) for s in settings]
    jobs += [("typ", 100e6, a, s) for a in AMPS_TYP for s in SETTINGS["typ"]]
    return jobs


def fmt(x, digits=4):
    return f"{x:+.{digits}f}"


def write_docs(models, points, checks):
    head = f"generated by `{COMMAND}` (benches/model_range.py); do not edit"
    csv = ["# " + head,
           "# kind,corner,freq_hz,amp_a,model_shift_pct,transistor_shift_pct,kept,floor_low_pct,"
           "floor_high_pct,lf_ratio,settings"]
    md = ["<!-- " + head + " -->", "", "# Model range", ""]
    md += [
        "The model (`model/cushion_bias.va`, parameters from `benches/model.py`'s block runs at each "
        "corner) against the transistor core (`benches/emi.sp`'s circuit with every block extracted, "
        "run by `benches/emi_converge.py`): the signed DC shift of I_OUT with the wave on both "
        "inputs, in % of I_OUT. Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C), fast (ff, "
        "1.32 V, 70 C).", "",
        "Each transistor point ran under these settings (the window W = max(10 periods, 0.5 us); "
        "a quiet W and 0.5 us before the wave, then the wave; the figure is the last window's "
        "mean against the quiet one):", "",
        "| setting | integration | reltol | step |", "|---|---|---|---|",
        "| r4 | gear | 1e-4 (the sign-off's [spice] options) | T/20 below 300 MHz, T/10 above |",
        "| r5 | gear | 1e-5 | the same |",
        "| t6 | trapezoidal | 1e-6 (benches/emi.sp's own) | the same |",
        "| g6 | gear | 1e-6 | the same |",
        "| g6h | gear | 1e-6 | halved |", "",
        "A point is the circuit's figure (kept) when its fine settings (t6, g6 and, at typ, g6h) "
        "are each settled (their last two windows within the tolerance) and lie within max(20 % "
        "of t6's figure, 0.005 % of I_OUT) of t6; otherwise their spread is the simulator's floor. "
        "The model agrees with a point when |model - t6| is within model_lf's tolerance, "
        "max(0.05 % of I_OUT, 25 % of the transistors' shift): lf_ratio at most 1.", ""]
    for corner in CORNERS:
        md += [f"## {corner}", "",
               "| frequency | amplitude | model | t6 | g6 | g6h | r5 | r4 | transistors | lf_ratio |",
               "|---|---|---|---|---|---|---|---|---|---|"]
        for (c, f, a), p in sorted(points.items()):
            if c != corner:
                continue
            m = models[corner]["points"][(f, a)]
            runs = {s: (fmt(p.runs[s].shift) if s in p.runs else "-") for s in ec.SETTINGS}
            ratio = model_fit.lf_ratio(m, p.figure) if ec.REFERENCE in p.runs else float("nan")
            lo, hi = p.spread
            verdict = (f"{fmt(p.figure)} (kept)" if p.kept
                       else f"floor {fmt(lo)} to {fmt(hi)}")
            md.append(f"| {f / 1e6:g} MHz | {a * 1e6:g} uA | {fmt(m)} | {runs['t6']} | {runs['g6']} | "
                      f"{runs['g6h']} | {runs['r5']} | {runs['r4']} | {verdict} | {ratio:.2f} |")
            csv.append(f"point,{c},{f:g},{a:g},{m:.6g},{p.figure:.6g},{int(p.kept)},{lo:.6g},{hi:.6g},"
                       f"{ratio:.4g},{' '.join(sorted(p.runs))}")
        md.append("")
    md += ["## The immunity envelope (model)", "",
           "The largest peak amplitude on both inputs that keeps |shift| within 1 % of I_OUT, from "
           "the model; transistor runs (t6, g6) at three of its points.", "",
           "| frequency | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for f in ENVELOPE:
        md.append(f"| {f / 1e6:g} MHz | " + " | ".join(f"{models[c]['envelope'][f] * 1e6:.1f} uA"
                                                     for c in CORNERS) + " |")
        for c in CORNERS:
            csv.append(f"envelope,{c},{f:g},{models[c]['envelope'][f]:.6g},{LIMIT_PCT:g},,,,,,")
    md += ["", "| check | amplitude | t6 | g6 | against 1 % | lands |", "|---|---|---|---|---|---|"]
    for (c, f), p in sorted(checks.items()):
        ratio = model_fit.lf_ratio(LIMIT_PCT, abs(p.figure))
        md.append(f"| {c}, {f / 1e6:g} MHz | {p.amp * 1e6:.1f} uA | {fmt(p.runs['t6'].shift, 3)} | "
                  f"{fmt(p.runs['g6'].shift, 3) if 'g6' in p.runs else '-'} | {ratio:.2f} of the "
                  f"tolerance | {'yes' if ratio <= 1 and p.kept else 'no'} |")
        csv.append(f"check,{c},{f:g},{p.amp:g},{LIMIT_PCT:g},{p.figure:.6g},{int(p.kept)},"
                   f"{p.spread[0]:.6g},{p.spread[1]:.6g},{ratio:.4g},{' '.join(sorted(p.runs))}")
    for c in CORNERS:
        for f in SWEEP:
            csv.append(f"sweep,{c},{f:g},{50e-6:g},{models[c]['sweep'][f]:.6g},,,,,,")
    md += ["", "The model's sweep at 50 uA, 1 MHz to 3 GHz, is in `doc/model_range.csv` (kind sweep).",
           "", "## The runs", "",
           "Each transistor run, with the seconds it took (one thread):", ""]
    for (c, f, a), p in sorted(points.items()) + sorted(((k[0], k[1], v.amp), v) for k, v in checks.items()):
        for s, r in sorted(p.runs.items()):
            md.append(f"- {c}: {ec.command_of(s, f, a)}: {r.seconds:.0f} s, windows "
                      + ", ".join(f"{x:+.4f}" for x in r.windows[-3:]))
    (ROOT / "doc" / "model_range.csv").write_text("\n".join(csv) + "\n")
    (ROOT / "doc" / "model_range.md").write_text("\n".join(md) + "\n")


def main():
    workers = int(os.environ.get("MODEL_RANGE_JOBS", max(1, (os.cpu_count() or 2) - 1)))
    corners = {}
    for corner, (temp, _) in CORNERS.items():
        corners[corner] = ec.Corner(corner, corner_run(corner), temp)
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(3, workers)) as pool:
        models = dict(pool.map(model_side_job, CORNERS))
    check_jobs = [("typ", f, models["typ"]["envelope"][f], s) for f in ENVELOPE_CHECKS
                  for s in CHECK_SETTINGS]
    found = ec.run_points(corners, transistor_jobs() + check_jobs, OUT, workers)
    failed = dict(ec.FAILED)
    checked = {(c, f, a) for c, f, a, _ in check_jobs}
    points = {key: p for key, p in found.items() if key not in checked}
    checks = {(c, f): p for (c, f, a), p in found.items() if (c, f, a) in checked}
    if failed:
        sys.exit("model_range: runs failed, no document written:\n" + "\n".join(
            f"  {c} {ec.command_of(s, f, a)}: {why}" for (c, f, a, s), why in sorted(failed.items())))
    write_docs(models, points, checks)
    sys.stdout.write((ROOT / "doc" / "model_range.md").read_text())


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as exc:
        sys.exit(f"model_range: {exc}")
