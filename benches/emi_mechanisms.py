"""emi_mechanisms: which node rectifies the wave, at typ.

`make emi-mechanisms`, outside CI, once; every run trapezoidal at reltol 1e-6 (the splitters'
blocks with the tight absolute tolerances of benches/model.py), 50 uA peak:
  - paths: the core of benches/emi.sp with 0 V sources vro_n and vro_p in each splitter's output
    (benches/emi_path.inc's wiring), the wave on both inputs, on IIN_N alone and on IIN_P alone,
    at 3 and 10 MHz: I_OUT's shift, each path's current into cb_corr, the ripple of the nodes;
  - core nodes: the same core with both inputs quiet and a current wave into one node at 10 MHz
    (ibn, ia, vcas), its amplitude near what the inputs' wave leaves there;
  - splitter nodes: each splitter with its next stage (benches/model.py's block) at 10 MHz: the
    pin under the wave at 25 and 50 uA, and, the pin quiet, a current wave into one inner node
    (cb_psplit: m; cb_nsplit: g, cg, m);
and writes doc/emi_mechanisms.csv. Each run is redone only when its deck changed. Exits non-zero
when a run fails.
"""

import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model                                    # noqa: E402
from cushion_bias import emi, wavefile, windows  # noqa: E402
from cushion_bias.report import MeasurementError  # noqa: E402

OUT = ROOT / "build" / "emi_mechanisms"
COMMAND = "make emi-mechanisms"
TEMP, VDD = 27.0, 1.2
CORE = """xn inn ibnx copy ndump 0 cb_nsplit
vro_n ibn ibnx 0
xp inp iax vcas vdd 0 cb_psplit
vro_p iax ia 0
xb vcas ndump inok vdd 0 cb_bias
xc ia ibn iout cmpn tap vcas oe ce cal t0 t1 t2 t3 t4 vdd 0 cb_corr
xtd td td vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap td tap 0
xr copy cmpn vg cal vdd 0 cb_refmirror
xk cmpn vg rst stb dec cal vdd 0 cb_cmp""".split("\n")
CORE_SAVE = ["i(vload)", "i(vro_n)", "i(vro_p)", "v(inn)", "v(inp)", "v(ibn)", "v(ia)", "v(xc.pa)",
             "v(vcas)", "v(xn.g)", "v(xn.cg)"]
# (name, frequency, wave on IIN_N, on IIN_P)
PATHS = [(f"paths_{w}_{f / 1e6:g}m", f, wn, wp) for f in (3e6, 10e6)
         for w, wn, wp in (("both", 1, 1), ("n", 1, 0), ("p", 0, 1))]
# (name, node, peak current): near the ripple that the wave on both inputs leaves at 10 MHz
CORE_NODES = [("node_ibn", "ibn", 49e-9), ("node_ia", "ia", 285e-9), ("node_vcas", "vcas", 1.1e-6)]
# (name, splitter, pin's peak, node, node's peak)
BLOCKS = [("block_n_50u", "n", 50e-6, None, 0), ("block_n_25u", "n", 25e-6, None, 0),
          ("block_p_50u", "p", 50e-6, None, 0), ("block_p_25u", "p", 25e-6, None, 0),
          ("block_p_m", "p", 0, "xdut.m", 5e-6), ("block_n_g", "n", 0, "xdut.g", 58e-6),
          ("block_n_cg", "n", 0, "xdut.cg", 41e-6), ("block_n_m", "n", 0, "xdut.m", 10e-6)]


def corner_files():
    """typ's header, netlist and .spiceinit, from the model bench at core_mhz = 0"""
    done = subprocess.run(["signoff", "sim", "signoff/cushion_bias.toml", "model", "--corner", "typ",
                           "--at", "core_mhz=0"], cwd=ROOT, capture_output=True, text=True)
    sim = ROOT / "build" / "signoff" / "cushion_bias.sim.model"
    runs = sorted((sim / "spec" / "model").glob("typ_core_mhz_0*"))
    # signoff sim exits 1 here: the rows that need the core run have no figure
    if "exited with" in done.stdout or len(runs) != 1 or not (runs[0] / "cells.spice").is_file():
        sys.exit("emi_mechanisms: the model bench at typ failed:\n" + done.stdout + done.stderr)
    folder = OUT / "corner"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(runs[0] / name, folder / name)
    shutil.copy(sim / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder


def core_lines(f, wn, wp, inject=None):
    on, run = model.timing(f)
    lines = model.core_deck(50e-6, f, on, run, header="header.spice", netlist="cells.spice")
    out = []
    for line in lines:
        if line.startswith("xa vdd 0 inn inp iout"):
            out += CORE
        elif line.startswith("iemn") and not wn or line.startswith("iemp") and not wp:
            continue
        elif line.startswith("save ") or line.startswith("wrdata "):
            save = CORE_SAVE + ([f"v({inject[0]})"] if inject and f"v({inject[0]})" not in CORE_SAVE else [])
            out.append(("save " if line.startswith("save ") else "wrdata emi.txt ") + " ".join(save))
        else:
            out.append(line)
    if inject:
        out.insert(out.index(".control"), f"iinj 0 {inject[0]} sin(0 {inject[1]:g} {{freq}} {{t_on}})")
    return out, on


def block_lines(kind, amp, node, peak):
    lines = model.split_tran_deck(kind, header="header.spice", netlist="cells.spice")
    lines = [line.replace(f"amp={model.AMP:g}", f"amp={amp:g}") if line.startswith(".param cpin") else line
             for line in lines]
    save = ["i(vout)", "v(in)"] + ([f"v({node})"] if node else [])
    lines = [("save " + " ".join(save)) if line.startswith("save ") else
             (("wrdata tran.txt " + " ".join(save)) if line.startswith("wrdata ") else line) for line in lines]
    if node:
        lines.insert(lines.index(".control"), f"iinj 0 {node} sin(0 {peak:g} {{freq}} {{t_on}})")
    return lines


def run(name, lines, corner):
    folder = OUT / name
    text = "\n".join(lines)
    if (folder / "deck.txt").is_file() and (folder / "deck.txt").read_text() == text:
        return
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        shutil.copy(corner / item, folder / item)
    model.ngspice(lines, "run", folder)
    (folder / "deck.txt").write_text(text)


def tail(folder, name, column, on, width):
    waves = wavefile.read(str(folder / name), [column])
    t, y = waves.scale, waves[column]
    if column.startswith("i("):
        return emi.window_shifts(t, y, on, width, least=4)[-1], None
    base = windows.mean(t, y, on - width, on)
    end = windows.mean(t, y, t[-1] - width, t[-1])
    return 1e3 * (end - base), 1e3 * windows.peak_to_peak(t, y, t[-1] - width, t[-1])


def main():
    corner = corner_files()
    os.environ.update(SIGNOFF_HEADER=str(corner / "header.spice"), SIGNOFF_NETLIST=str(corner / "cells.spice"))
    jobs = [(n, core_lines(f, wn, wp)[0]) for n, f, wn, wp in PATHS]
    jobs += [(n, core_lines(10e6, 0, 0, (node, peak))[0]) for n, node, peak in CORE_NODES]
    jobs += [(n, block_lines(k, a, node, peak)) for n, k, a, node, peak in BLOCKS]
    workers = int(os.environ.get("MODEL_RANGE_JOBS", max(1, (os.cpu_count() or 2) - 1)))
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, n, lines, corner): n for n, lines in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except SystemExit as exc:
                failed.append(f"{futures[future]}: {exc}")
    if failed:
        sys.exit("emi_mechanisms: runs failed:\n" + "\n".join(failed))
    head = f"generated by `{COMMAND}` (benches/emi_mechanisms.py), typ; do not edit"
    rows = ["# " + head, "# run,freq_hz,signal,shift_pct_or_mean_mv,ripple_pp_mv"]
    for n, f, _, _ in PATHS:
        on, _ = model.timing(f)
        for col in CORE_SAVE:
            shift, pp = tail(OUT / n, "emi.txt", col, on, model.window(f))
            rows.append(f"{n},{f:g},{col},{shift:.6g},{'' if pp is None else f'{pp:.4g}'}")
    for n, node, _ in CORE_NODES:
        on, _ = model.timing(10e6)
        for col in dict.fromkeys(("i(vload)", "i(vro_n)", "i(vro_p)", f"v({node})", "v(ibn)", "v(ia)", "v(xc.pa)")):
            shift, pp = tail(OUT / n, "emi.txt", col, on, model.window(10e6))
            rows.append(f"{n},{10e6:g},{col},{shift:.6g},{'' if pp is None else f'{pp:.4g}'}")
    for n, _, _, node, _ in BLOCKS:
        for col in ["i(vout)", "v(in)"] + ([f"v({node})"] if node else []):
            shift, pp = tail(OUT / n, "tran.txt", col, model.BLOCK_ON, 1e-6)
            rows.append(f"{n},{10e6:g},{col},{shift:.6g},{'' if pp is None else f'{pp:.4g}'}")
    (ROOT / "doc" / "emi_mechanisms.csv").write_text("\n".join(rows) + "\n")
    sys.stdout.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as exc:
        sys.exit(f"emi_mechanisms: {exc}")
