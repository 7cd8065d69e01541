"""crossings: each block's shortest bench at the crossings of the specified ranges, once.

Runs `signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER` for every bench and
corner of that configuration, one at a time, and writes what each printed (its figures and its
rows' verdicts) to doc/crossings.md, with the command. Exits non-zero when a run fails to give
its figures; a missed row is recorded, not hidden.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/crossings.toml"
OUT = ROOT / "doc" / "crossings.md"


def main():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = [c["name"] for c in config["corner"]]
    benches = [b["name"] for b in config["bench"]]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    if head.returncode:
        sys.exit("crossings: not a git work tree, no commit to name")
    lines = ["# cushion-bias: crossings of the specified ranges", "",
             "Written by `benches/crossings.py` (`make crossings`) on commit "
             f"{head.stdout.strip()}; each block's shortest bench, every block extracted. Corners: "
             + "; ".join(f"{c['name']} ({c['process']}, {c['vdd']} V, {c['temp']} C"
                         + (f", res/cap {c['res']}" if "res" in c else "") + ")"
                         for c in config["corner"]) + ".", ""]
    failed = []
    for bench in benches:
        lines += [f"## {bench}", ""]
        for corner in corners:
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            out = done.stdout + done.stderr
            figures = [l for l in out.splitlines() if re.match(rf"{bench} {corner}\b", l)]
            rows = [l for l in out.splitlines() if l.startswith("row ")]
            if done.returncode or not figures or ":" not in figures[0]:
                failed.append(f"{bench} at {corner}")
            lines.append(f"- `{' '.join(command)}`")
            for l in figures + rows:
                lines.append(f"  - {l}")
        lines.append("")
    if failed:
        lines += ["## Runs that gave no figures", ""] + [f"- {f}" for f in failed] + [""]
    OUT.write_text("\n".join(lines))
    print(f"crossings: wrote {OUT.relative_to(ROOT)}")
    if failed:
        sys.exit("crossings: no figures from " + ", ".join(failed))


if __name__ == "__main__":
    main()
