"""logic: the logic's self-checking benches and reset test (Icarus Verilog).

A command bench of signoff, in $SIGNOFF_DIR: compiles rtl/tb/cb_sar_tb.sv (the search),
rtl/tb/cb_cfg_tb.sv (the taps' serial interface in cb_logic) and rtl/tb/cb_logic_reset_tb.sv,
each with rtl/tb/cb_analog_model.sv and the project's rtl/cb_logic.sv, rtl/cb_sar.sv and
rtl/cb_cfg.sv, runs them with vvp, and prints failures (the sum), failures_bench, failures_cfg,
failures_reset and checks. Exits non-zero when a compile or a run fails, or when an output has
no readable failures line.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cushion_bias.logic_log import parse  # noqa: E402
from cushion_bias.report import MeasurementError  # noqa: E402

RTL = ["rtl/tb/cb_analog_model.sv", "rtl/cb_logic.sv", "rtl/cb_sar.sv", "rtl/cb_cfg.sv"]
# name, file, top module
BENCHES = [
    ("bench", "rtl/tb/cb_sar_tb.sv", "cb_sar_tb"),
    ("cfg", "rtl/tb/cb_cfg_tb.sv", "cb_cfg_tb"),
    ("reset", "rtl/tb/cb_logic_reset_tb.sv", "cb_logic_reset_tb"),
]
TIMEOUT = 600  # s; each runs in about a second


def run(args, log, folder):
    try:
        done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as exc:
        sys.exit(f"logic: {args[0]} failed: {exc}")
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    bad = [line for line in text.split("\n") if re.match(r"(?i)\s*(vvp )?error|.*: error:", line)]
    if done.returncode or bad:
        sys.exit(f"logic: {args[0]} failed ({log}): {(bad or ['exit code %d' % done.returncode])[0]}")
    return done.stdout


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("logic: SIGNOFF_DIR is not set (run through signoff sim)")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    failures, checks = {}, 0
    for name, bench, top in BENCHES:
        vvp = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), bench, *RTL], f"{name}_compile.log",
            folder)
        out = run(["vvp", "-n", str(vvp)], f"{name}.log", folder)
        try:
            failures[name], n = parse(out)
        except MeasurementError as exc:
            sys.exit(f"logic: {name}: {exc}")
        checks += n
    print(f"failures = {sum(failures.values())}")
    for name, count in failures.items():
        print(f"failures_{name} = {count}")
    print(f"checks = {checks}")


if __name__ == "__main__":
    main()
