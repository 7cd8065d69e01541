"""Writes doc/datasheet.md and its plots from the last sign-off run.

    python3 doc/make_datasheet.py [--runs build/signoff] [--gds build/gds] [--out doc]

It reads, for every configuration in signoff/ (the limits file aside), what `signoff run` left in
build/signoff/NAME: report.json (verdict, the rows' status, the hashes of the sources it read)
and spec/values.csv (every figure, its corner and netlist), and the prints and tables that the
benches wrote in their run folders (spec/BENCH/CORNER). Every [[spec]] row must have a figure at
each of its corners, every printed figure it quotes must be there, and the run must be of the
sources in this tree (each hash in report.json equal to the file's); otherwise it writes nothing
and exits 1, naming what is missing.
"""

from __future__ import annotations

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINT = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
T_EN_US = 5.0      # EN's edge in the cal bench (benches/cal_rig.inc)
PERIOD_US = 1.0    # CLK


class Missing(Exception):
    """A figure, file or section that the datasheet needs is not in the run."""


# reading the run

@dataclass
class Config:
    name: str
    path: Path
    kind: str
    specs: list[dict]
    benches: dict[str, dict]
    layouts: set[str]
    kit_cells: set[str] = field(default_factory=set)
    all_drawn: bool = False
    undrawn: set[str] = field(default_factory=set)
    report: dict = field(default_factory=dict)
    values: list[dict] = field(default_factory=list)
    table: dict[str, str] = field(default_factory=dict)

    @property
    def out(self) -> Path:
        return ROOT / "build" / "signoff" / self.name


def load_toml(path: Path) -> dict:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    inc = data.pop("include", None)
    if inc:
        for extra in [inc] if isinstance(inc, str) else inc:
            more = load_toml(ROOT / extra)
            for key, value in more.items():
                if isinstance(value, list):
                    data[key] = value + data.get(key, [])
                else:
                    data.setdefault(key, value)
    return data


def load_config(path: Path, runs: Path) -> Config:
    data = load_toml(path)
    layouts = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    if "layout" in data.get("library", {}):
        layouts |= set(data["library"].get("cells", []))
    kit = {cell["name"] for cell in data.get("cell", [])
           if cell["name"].startswith("sg13g2_") and cell.get("parasitics")}
    library = set(data.get("library", {}).get("cells", []))
    config = Config(name=data.get("name", path.stem), path=path, kind=data.get("kind", ""),
                    specs=data.get("spec", []),
                    benches={b["name"]: b for b in data.get("bench", [])}, layouts=layouts,
                    kit_cells=kit, all_drawn=bool(library) and library <= layouts,
                    undrawn=library - layouts)
    out = runs / config.name
    report = out / "report.json"
    values = out / "spec" / "values.csv"
    table = out / "spec" / "table.md"
    for need in (report, values, table):
        if not need.is_file():
            raise Missing(f"{config.name}: no {need.relative_to(runs.parent.parent)}")
    config.report = json.loads(report.read_text())
    with open(values, newline="") as handle:
        config.values = list(csv.DictReader(handle))
    for line in table.read_text().splitlines()[2:]:
        cells = [c.strip().replace(r"\|", "|")
                 for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise Missing(f"{config.name}: spec/table.md has a line of {len(cells)} columns: {line}")
        if cells[0] in config.table:
            raise Missing(f"{config.name}: spec/table.md has two rows called {cells[0]!r}")
        config.table[cells[0]] = cells[7]
    return config


def check_sources(config: Config) -> None:
    """Every source that the run read must be the file in this tree."""
    stale = []
    for name, digest in config.report.get("inputs", {}).items():
        path = (ROOT / name).resolve()
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else name)
    if stale:
        raise Missing(f"{config.name}: the run read other versions of {', '.join(sorted(stale))}")
    if not config.report.get("inputs"):
        raise Missing(f"{config.name}: report.json lists no inputs")


BENCH_LOGS = ("run.log", "post.log", "command.log")  # a deck's, its post script's, a command's


def prints(folder: Path) -> dict[str, float]:
    """Every 'name = number' line that a bench printed in one run folder."""
    found: dict[str, float] = {}
    for log in (folder / name for name in BENCH_LOGS):
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = PRINT.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def run_folder(config: Config, bench: str, where: str) -> Path:
    folder = config.out / "spec" / bench / where
    if not folder.is_dir():
        raise Missing(f"{config.name}: no run folder spec/{bench}/{where}")
    return folder


def printed(config: Config, bench: str, where: str, name: str) -> float:
    values = prints(run_folder(config, bench, where))
    if name not in values:
        raise Missing(f"{config.name}: {bench} at {where} printed no {name}")
    return values[name]


# the rows

def row_corners(config: Config, spec: dict) -> list[str]:
    listed = load_toml(config.path).get("corner", [])
    corners = [c["name"] for c in listed]
    if "corners" in spec:
        return spec["corners"]
    if "samples" in spec and corners:
        # mismatch rows: the typical corner alone
        typical = [c["name"] for c in listed if c.get("process") == "tt"]
        return typical[:1] or corners[:1]
    return corners


def source(config: Config, bench: str) -> str:
    """The project's finer mark of a bench's figure: which netlists it simulates."""
    if config.kind == "analog":
        return "extracted block"
    entry = config.benches.get(bench, {})
    if bench == "model":
        return "model; transistors " + extracted(config)
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed layout (OpenROAD)"
    cells = entry.get("cell")
    cells = [cells] if isinstance(cells, str) else cells
    if cells is not None and not set(cells) - config.layouts - config.kit_cells:
        return "extracted"
    if cells is not None:
        return "schematic"
    return extracted(config) if config.layouts else "extracted core"


def extracted(config: Config) -> str:
    """the drawn blocks extracted, and the library's blocks not drawn yet named"""
    if config.all_drawn:
        return "extracted"
    return f"extracted, {', '.join(sorted(config.undrawn))} schematic"


def fmt(value: float) -> str:
    if value == 0:
        return "0"
    mag = abs(value)
    if mag >= 100:
        return f"{value:.5g}"
    if mag >= 1:
        return f"{value:#.3g}" if mag < 10 else f"{value:.4g}"
    if mag >= 1e-3:
        return f"{value:.3g}"
    return f"{value:.2g}"


def span(values: list[float]) -> str:
    low, high = f"{min(values):.1f}", f"{max(values):.1f}"
    return low if low == high else f"{low} to {high}"


def limit_text(spec: dict) -> str:
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f"≥ {lo:g}"
    if hi is not None:
        return f"≤ {hi:g}"
    return "printed"


def status(config: Config, spec: dict) -> str:
    """signoff's own words for the row, as its spec/table.md prints them"""
    key = spec.get("about", spec["name"])
    words = config.table.get(key)
    if not words:
        raise Missing(f"{config.name}: spec/table.md has no status for row {spec['name']}")
    return words


def results(config: Config) -> list[str]:
    by_row: dict[str, list[dict]] = {}
    for value in config.values:
        by_row.setdefault(value["row"], []).append(value)
    lines = ["| row | what | limit | unit | typ | slow | fast | from | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    missing = []
    for spec in config.specs:
        got = by_row.get(spec["name"], [])
        bench = spec["figure"].split(".")[0]
        per = {}
        for corner in row_corners(config, spec):
            here = [float(v["value"]) for v in got
                    if v["where"] == corner or v["where"].startswith(corner + " ")
                    or v["where"].startswith(corner + ",")]
            if not here:
                missing.append(f"{spec['name']} at {corner}")
                continue
            per[corner] = f"{fmt(min(here))} to {fmt(max(here))}" if len(here) > 1 \
                else fmt(here[0])
        unit = spec.get("unit", "")
        cols = [per.get(c, "-") for c in CORNERS]
        where = " (" + ", ".join(f"{k}={v}" for k, v in spec["at"].items()) + ")" \
            if "at" in spec else ""
        if "samples" in spec:
            where += f" ({spec.get('statistic', 'each')} of {spec['samples']} samples)"
        about = spec.get("about", "").replace("|", r"\|")
        lines.append(f"| {spec['name']} | {about}{where} | {limit_text(spec)} | "
                     f"{unit} | {' | '.join(cols)} | {source(config, bench)} | "
                     f"{status(config, spec)} |")
    if missing:
        raise Missing(f"{config.name}: no figure for " + ", ".join(missing))
    return lines


# plots

def table_file(path: Path) -> tuple[list[str], list[list[float]]]:
    if not path.is_file():
        raise Missing(f"no {path.relative_to(ROOT)}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    head, body = rows[0], rows[1:]
    try:
        data = [[float(x) for x in row] for row in body]
    except ValueError as err:
        raise Missing(f"{path.relative_to(ROOT)}: unreadable row ({err})") from err
    if not data or any(len(row) != len(head) for row in data):
        raise Missing(f"{path.relative_to(ROOT)}: empty or ragged table")
    return head, data


def plots(models: Config, out: Path) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "figure.dpi": 100})
    made = []

    # I_OUT against code, three corners (window bench)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        _, data = table_file(run_folder(models, "window", corner) / "iout_code.txt")
        ax.plot([r[0] for r in data], [r[1] for r in data], marker=".", label=corner)
    ax.axvline(12, color="grey", lw=0.6, ls=":")
    ax.set_xlabel("trim code")
    ax.set_ylabel("I_OUT (nA)")
    ax.set_title("I_OUT against code, as after DONE (window)")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "iout_code.png")
    plt.close(fig)
    made.append("iout_code.png")

    # the taps' currents against code, three corners (tap_dc bench)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner, color in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        head, data = table_file(run_folder(models, "tap_dc", corner) / "tap_code.txt")
        col = {name: k for k, name in enumerate(head)}
        for need in ("code", "tap0", "tap4"):
            if need not in col:
                raise Missing(f"tap_code.txt at {corner} has no column {need}")
        codes = [r[col["code"]] for r in data]
        ax.plot(codes, [r[col["tap0"]] for r in data], marker=".", color=color,
                label=f"{corner}, sink tap 0")
        ax.plot(codes, [r[col["tap4"]] for r in data], marker="x", ls="--", color=color,
                label=f"{corner}, source tap 4")
    ax.set_xlabel("tap code")
    ax.set_ylabel("tap current (nA)")
    ax.set_title("tap current against code, trim code 12 (tap_dc)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out / "tap_code.png")
    plt.close(fig)
    made.append("tap_code.png")

    # the calibration transient at typ
    head, data = table_file(run_folder(models, "cal", "typ") / "cal.txt")
    col = {name: k for k, name in enumerate(head)}
    for need in ("time", "i(vload)", "v(done)"):
        if need not in col:
            raise Missing(f"cal.txt at typ has no column {need}")
    t = [r[col["time"]] * 1e6 for r in data]
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True,
                                 gridspec_kw={"height_ratios": [3, 1]})
    ax.plot(t, [r[col["i(vload)"]] * 1e9 for r in data], lw=0.7)
    ax.set_ylim(0, 160)
    ax.set_ylabel("I_OUT (nA)")
    ax.set_title("calibration at typ (cal): EN at 5 us")
    ax.grid(alpha=0.3)
    bits = [f"v(xdut.t{k})" for k in range(5)]
    if all(b in col for b in bits):
        vdd = max(r[col["v(done)"]] for r in data)
        code = [sum((r[col[b]] > vdd / 2) << k for k, b in enumerate(bits)) for r in data]
        bx.step(t, code, where="post", lw=0.7, label="code")
    bx.plot(t, [r[col["v(done)"]] / max(1e-9, max(x[col["v(done)"]] for x in data)) * 31
                for r in data], lw=0.7, label="DONE")
    bx.set_ylabel("code")
    bx.set_xlabel("time (us)")
    bx.legend(loc="upper left", fontsize=6)
    bx.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "cal_transient.png")
    plt.close(fig)
    made.append("cal_transient.png")

    # the mismatch histogram
    errs = []
    for folder in sorted((models.out / "spec" / "mc").glob("*_sample_*")):
        values = prints(folder)
        if "err_pct" not in values:
            raise Missing(f"mc sample {folder.name} printed no err_pct")
        errs.append(values["err_pct"])
    if not errs:
        raise Missing("no mc sample folders")
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.hist(errs, bins=16, color="tab:blue", edgecolor="white")
    ax.set_xlabel("I_OUT error after trim (%)")
    ax.set_ylabel("samples")
    ax.set_title(f"mismatch, {len(errs)} fixed seeds at typ, schematic (mc)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "mc_hist.png")
    plt.close(fig)
    made.append("mc_hist.png")

    # the DC shift against frequency (make model-range)
    rows = read_model_range(ROOT / "doc" / "model_range.csv")
    made += emi_plots(rows, models, out, plt)
    return made


# the model's range (doc/model_range.csv, written by `make model-range`)

RANGE_COLUMNS = ["kind", "corner", "freq_hz", "amp_a", "model_shift_pct", "transistor_shift_pct",
                 "kept", "floor_low_pct", "floor_high_pct", "lf_ratio", "settings"]
RANGE_KINDS = {"point", "sweep", "envelope", "check"}
SPEC_LIMIT_PCT = 15.0             # the specification's DC shift at 100 MHz
ENVELOPE_PCT = 1.0


def read_model_range(path: Path) -> list[dict]:
    """the rows of doc/model_range.csv; every kind at every corner, each number readable"""
    if not path.is_file():
        raise Missing(f"no {path.name} (make model-range)")
    lines = path.read_text().splitlines()
    head = next((line.lstrip("# ").split(",") for line in lines if line.startswith("# kind,")), [])
    if head != RANGE_COLUMNS:
        raise Missing(f"{path.name}: its header names not the columns {','.join(RANGE_COLUMNS)}")
    rows = []
    for line in lines:
        if not line or line.startswith("#"):
            continue
        cells = line.split(",")
        if len(cells) != len(RANGE_COLUMNS) or cells[0] not in RANGE_KINDS or cells[1] not in CORNERS:
            raise Missing(f"{path.name}: unreadable row {line!r}")
        row = dict(zip(RANGE_COLUMNS, cells))
        try:
            for key in ("freq_hz", "amp_a", "model_shift_pct"):
                row[key] = float(row[key])
            for key in ("transistor_shift_pct", "floor_low_pct", "floor_high_pct", "lf_ratio"):
                row[key] = float(row[key]) if row[key] else None
            row["kept"] = row["kept"] == "1"
        except ValueError as err:
            raise Missing(f"{path.name}: unreadable row {line!r} ({err})") from err
        rows.append(row)
    for kind in ("point", "sweep", "envelope"):
        for corner in CORNERS:
            if not any(r["kind"] == kind and r["corner"] == corner for r in rows):
                raise Missing(f"{path.name} has no {kind} row at {corner}")
    if not any(r["kind"] == "check" for r in rows):
        raise Missing(f"{path.name} has no check row (transistors on the envelope)")
    return rows


def emi_plots(rows: list[dict], models: Config, out: Path, plt) -> list[str]:
    colour = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    fig, ax = plt.subplots(figsize=(5.4, 3.6))
    for corner in CORNERS:
        sweep = sorted((r["freq_hz"], r["model_shift_pct"]) for r in rows
                       if r["kind"] == "sweep" and r["corner"] == corner)
        ax.plot([f for f, _ in sweep], [v for _, v in sweep], color=colour[corner],
                label=f"model, {corner}")
        pts = sorted((r["freq_hz"], r["transistor_shift_pct"], r["kept"], r["floor_low_pct"],
                      r["floor_high_pct"]) for r in rows
                     if r["kind"] == "point" and r["corner"] == corner and abs(r["amp_a"] - 50e-6) < 1e-9)
        kept = [(f, v) for f, v, k, _, _ in pts if k]
        floor = [(f, lo, hi) for f, _, k, lo, hi in pts if not k]
        ax.plot([f for f, _ in kept], [v for _, v in kept], "o", color=colour[corner], ms=4,
                label=f"extracted, {corner}")
        for f, lo, hi in floor:
            ax.plot([f, f], [lo, hi], color=colour[corner], lw=2, alpha=0.5)
        tran = printed(models, "emi", corner, "shift_signed_pct")
        ax.plot([1e8], [tran], "x", color=colour[corner], ms=6)
    for sign in (1, -1):
        ax.axhline(sign * SPEC_LIMIT_PCT, color="black", lw=0.8, ls="--")
    ax.text(1.2e6, SPEC_LIMIT_PCT * 1.3, "limit 15 % (at 100 MHz)", fontsize=6)
    ax.axhline(0, color="grey", lw=0.5)
    ax.set_xscale("log")
    ax.set_yscale("symlog", linthresh=1e-3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("DC shift of I_OUT (%)")
    ax.set_title("50 uA peak on both inputs: model lines, extracted points")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=5.5, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "emi_frequency.png")
    plt.close(fig)

    return ["emi_frequency.png"]


def immunity(models: Config, rows: list[dict]) -> list[str]:
    """the EMI figures with their resolution, and the model beside the transistors"""
    def point(corner, f, amp=50e-6):
        found = [r for r in rows if r["kind"] == "point" and r["corner"] == corner
                 and r["freq_hz"] == f and abs(r["amp_a"] - amp) < 1e-12]
        if len(found) != 1:
            raise Missing(f"doc/model_range.csv has no single point at {corner}, {f:g} Hz")
        return found[0]

    def transistors(r):
        if r["kept"]:
            return f"{r['transistor_shift_pct']:+.4f} % (resolved)"
        return f"floor {r['floor_low_pct']:+.4f} to {r['floor_high_pct']:+.4f} %"

    out = ["## Immunity", "",
           "DC shift of I_OUT under 50 uA peak on both inputs. *extracted*: the transistor core, "
           "every block extracted; its resolution is the spread of the numerical settings of "
           "`make model-range` at the same point (trapezoidal and gear at reltol 1e-6, and the step "
           "halved at typ): a figure is resolved when they agree within 20 % of it or 0.005 % of "
           "I_OUT, else only the floor is known. *model*: `model/cushion_bias.va`, parameters from "
           "block runs at the corner.", "",
           "| figure | from | typ | slow | fast |", "|---|---|---|---|---|"]
    emi_row = [f"{printed(models, 'emi', c, 'shift_signed_pct'):+.4f} %" for c in CORNERS]
    out.append("| `emi` at 100 MHz (sign-off run) | extracted | " + " | ".join(emi_row) + " |")
    for f, label in ((100e6, "100 MHz"), (10e6, "10 MHz"), (1e9, "1 GHz")):
        pts = [point(c, f) for c in CORNERS]
        out.append(f"| {label}, converged (`make model-range`) | extracted | "
                   + " | ".join(transistors(r) for r in pts) + " |")
        out.append(f"| {label} | model | " + " | ".join(f"{r['model_shift_pct']:+.4f} %" for r in pts)
                   + " |")
    out += ["", "The model at 1 GHz is the row emi_1g_model's figure; the converged transistors' "
            "figure stands beside it above. The model's range is in `doc/model_range.md`, with the "
            "amplitudes at which the model reaches 1 % and the transistors' shift there: the "
            "model is fitted at 50 uA and falls far short of the transistors above it, so no "
            "immunity envelope is stated here.", ""]
    return out


# the sheet

def commit() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        raise Missing("not a git work tree: no commit to name")
    return done.stdout.strip()


def cell_sizes(gds: Path) -> list[str]:
    import klayout.db as kdb
    lines = []
    for path in sorted(gds.glob("*.gds")):
        layout = kdb.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        box = top.dbbox()
        lines.append(f"| {top.name} | {box.width():.1f} × {box.height():.1f} |")
    if not lines:
        raise Missing(f"no GDS in {gds}")
    return lines


def sheet(configs: list[Config], gds: Path, made: list[str]) -> str:
    models = next(c for c in configs if c.kind == "models")
    valid = [printed(models, "cal", c, "valid_us") for c in CORNERS]
    done_us = [printed(models, "cal", c, "t_done_us") for c in CORNERS]
    cycles = [(t - T_EN_US) / PERIOD_US for t in done_us]
    by_name = {c.name: c for c in configs}
    pins = {}
    for cell, bench in (("cb_nsplit", "nsplit_ratio"), ("cb_psplit", "psplit_ratio")):
        if cell not in by_name:
            raise Missing(f"no sign-off run of {cell}: the pins' voltages come from it")
        pins[cell] = " / ".join(f"{printed(by_name[cell], bench, c, 'pin_v'):.2f}"
                                for c in CORNERS)
    flow = {}
    for name in ("cells", "area_um2", "die_um2"):
        folders = sorted((models.out / "spec" / "flow").glob("*"))
        if not folders:
            raise Missing("no run folder of the flow bench")
        flow[name] = printed(models, "flow", folders[0].name, name)
    head = commit()
    runs = ", ".join(f"`{c.name}` {c.report.get('verdict', '?')}" for c in configs)
    out = [
        "<!-- Generated by doc/make_datasheet.py (make datasheet) from the last sign-off run;",
        "     do not edit: change the design or the generator and run it again. -->",
        "",
        "# cushion-bias datasheet",
        "",
        f"Figures from `signoff run` on each configuration in `signoff/`, of the sources of commit "
        f"{head} (each source that the run read has the hash that report.json records): {runs}. "
        "The status column is signoff's own, as its table of each configuration prints it; the "
        "column *from* is the project's finer mark: *extracted* means every analog block of the "
        "bench simulated from its extracted layout (capacitance) and the kit's buffers from the "
        "kit's layouts, extracted (*extracted, cb_taps schematic*: so, but for the blocks "
        "named, not drawn yet, simulated from their schematics with estimated wire loads); "
        "*extracted block* a drawn block alone in its own "
        "configuration; *schematic* the blocks from their schematics (the mismatch row, as the "
        "specification states it); *model* the Verilog-A model with parameters from block runs "
        "at the same corner; *RTL in Icarus* and *routed layout* the logic's bench and flow.",
        "",
        "## What it is",
        "",
        "A 100 nA sinking bias current for an always-on domain on IHP SG13G2 (sg13_lv devices, "
        "one supply of 1.08 to 1.32 V, 0 to 70 C). It takes a 10 uA source input and a 10 uA sink "
        "input that may carry RF pickup, divides each by 100 in a sub-threshold current splitter "
        "(one N-type, one P-type) and combines the two in a current correlator, "
        "I_OUT = K_CC·I_A·I_B/(I_A+I_B), so that DC offsets that pickup leaves on the two paths "
        "with opposite signs cancel to first order. At power-up a 5-bit successive-approximation "
        "search trims K_CC (1.56 % steps) against a 100:1 reference mirror of the N input, then "
        "powers the comparator and the mirror down. No feedback amplifier, no self-biased loop. "
        "Eight fan-out taps, four sinking and four sourcing, each carry 0 to 7 times the trimmed "
        "100 nA to a consumer's diode on a 3-bit code loaded serially; every tap is a copy of "
        "the trimmed current, off until DONE.",
        "",
        "## Pins",
        "",
        "| pin | direction | what it is |",
        "|---|---|---|",
        "| VDD, VSS | supply | 1.08 to 1.32 V |",
        "| IIN_N | current in | 10 uA from the user's reference; the pin sits at "
        f"{pins['cb_nsplit']} V at typ / slow / fast (`nsplit_ratio` pin_v, cb_nsplit extracted) |",
        "| IIN_P | current out | 10 uA to the user's sink; the pin sits at "
        f"{pins['cb_psplit']} V at typ / slow / fast (`psplit_ratio` pin_v, cb_psplit extracted) |",
        "| IOUT | current in | sinks 100 nA from a load at 0.3 to 0.8 V |",
        "| CLK | digital in | 1 MHz |",
        "| EN | digital in | high starts the calibration; low resets the logic and turns IOUT off |",
        "| DONE | digital out | high once the trim is set |",
        "| TAP0..TAP3 | current in | sink taps: code x 100 nA from a consumer's PMOS diode, "
        "the line at 0.3 to 0.8 V |",
        "| TAP4..TAP7 | current out | source taps: code x 100 nA into a consumer's NMOS diode, "
        "the line at 0.3 V to VDD - 0.4 V |",
        "| CFG_CLK, CFG_DATA, CFG_LOAD | digital in | the taps' serial interface: 24 bits MSB "
        "first (tap 7 bit 2 first) on CFG_CLK's rising edge, up to 10 MHz; a rising edge with "
        "CFG_LOAD high loads the codes, which act while DONE is high |",
        "",
        "## Conditions of use",
        "",
        "- Both input currents present, within 1 % of their final values, before EN rises: the "
        "trim is found once, against the currents present then.",
        f"- DONE rises {span(cycles)} clock cycles after EN (`cal`, "
        "t_done_us at typ, slow, fast). IOUT is valid "
        f"{max(valid):.2f} us after DONE ({' / '.join(f'{v:.2f}' for v in valid)} us at typ / "
        "slow / fast, `cal` valid_us: the time until I_OUT stays within 1 % of its final value, "
        "1 pF and a kit PMOS diode on IOUT).",
        "- A missing input: before DONE, four consecutive low samples of `inok` (both input "
        "currents present) hold the logic at the preset code with DONE low and IOUT off; the "
        "search starts again when inok returns. After DONE only EN clears the code. The rows "
        "late_p_* and no_n_* below are these cases.",
        "- IOUT's load: 0.3 to 0.8 V (row swing).",
        "",
        "## Results",
        "",
    ]
    for config in configs:
        out += [f"### `{config.path.relative_to(ROOT)}` ({config.kind}), verdict "
                f"{config.report.get('verdict', '?')}", ""]
        out += results(config)
        out.append("")
    out += immunity(models, read_model_range(ROOT / "doc" / "model_range.csv"))
    out += [
        "## Blocks",
        "",
        "| drawn cell | size (um) |",
        "|---|---|",
        *cell_sizes(gds),
        "",
        f"The logic cb_logic (cb_sar and cb_cfg) through the kit's stock OpenROAD flow (`flow`): "
        f"{flow['cells']:.0f} cells, {flow['area_um2']:.0f} um² of cells on a "
        f"{flow['die_um2']:.0f} um² die.",
        "",
        "## Plots",
        "",
    ]
    captions = {
        "iout_code.png": "I_OUT at every code, as after DONE, typ / slow / fast (`window`).",
        "cal_transient.png": "The calibration at typ: I_OUT, the code and DONE (`cal`).",
        "tap_code.png": "Sink tap 0 and source tap 4 against their code, each into its consumer, "
                        "as after DONE at trim code 12, typ / slow / fast (`tap_dc`).",
        "emi_frequency.png": "DC shift of I_OUT against frequency, 50 uA peak on both inputs, "
                             "typ / slow / fast: lines the model, dots the converged transistor "
                             "points (extracted, `make model-range`), bars the simulator's floor "
                             "where the settings disagree, crosses the sign-off's `emi` at "
                             "100 MHz (extracted); dashed the specification's 15 % (a row at "
                             "100 MHz). Symmetric log scale, linear within 0.001 %.",
        "mc_hist.png": "I_OUT error after trim over the mismatch seeds (`mc`).",
        "layout_core.png": "The six drawn cells at one scale (`make layout-png`).",
    }
    for name in made + ["layout_core.png"]:
        out += [f"![{captions[name]}]({name})", "", captions[name], ""]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        paths = sorted(p for p in (ROOT / "signoff").glob("*.toml")
                       if not p.name.endswith(".limits.toml"))
        configs = []
        for path in paths:
            data = load_toml(path)
            if data.get("kind") not in ("models", "analog"):
                continue
            configs.append(load_config(path, args.runs))
        if not any(c.kind == "models" for c in configs):
            raise Missing("no configuration of kind models")
        configs.sort(key=lambda c: (c.kind != "models", c.name))
        for config in configs:
            check_sources(config)
        made = plots(next(c for c in configs if c.kind == "models"), args.out)
        text = sheet(configs, args.gds, made)
    except Missing as err:
        print(f"make datasheet: {err}", file=sys.stderr)
        return 1
    (args.out / "datasheet.md").write_text(text + "\n")
    print(f"wrote {args.out / 'datasheet.md'} and {', '.join(made)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
