"""mc: one mismatch sample of the trim, from DC runs at every code and the comparator's offset.

A command bench of signoff (run once for each sample, in $SIGNOFF_DIR, with $SIGNOFF_HEADER
holding the corner's models with mismatch and the sample's seed, and $SIGNOFF_NETLIST the cells):
  1. one ngspice run of the core with the reference mirror: at each of the 32 codes, the
     correlator's current into the comparator node (search configuration: cmp_en, the node held
     at the mirror's gate as the comparator's reset holds it) and I_OUT (output configuration:
     out_en, with the out_en half pair, into IOUT's next stage); I_REF is read in the same run;
  2. one ngspice run of the comparator (benches/cmp_offset.sp), whose binary search gives the
     current difference at which its decision flips (ios);
  3. cushion_bias.replay replays the 5-bit search on these figures and prints code, iout_na and
     err_pct (I_OUT after trim against 100 nA), and the same for the fan-out taps 0 (sink) and 4
     (source) at code 1, each into its consumer (tap_sink_err_pct, tap_source_err_pct).
Both runs write their part of the replay's input table themselves (ngspice's echo), and this
script joins the two files. Exits non-zero when a run fails.
The comparator shares no device with the core, so its draw in its own run is independent of the
core's, as it is within one run.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(32)


def core_deck(header, netlist):
    lines = [
        "* mc: DC runs of the core at every code, one mismatch sample",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".csparam vdd_cs={vdd}",
        "vdd vdd 0 {vdd}",
        "* inputs: 10 uA each through 1 GOhm, as in the benches",
        "iinn vdd inn 10u",
        "rinn vdd inn 1g",
        "iinp inp 0 10u",
        "rinp inp 0 1g",
        "* the trim path from its schematics; the reference mirror on (cal high through 1 kOhm)",
        "xt vdd 0 inn inp iout " + " ".join(f"tap{k}" for k in range(8)) + " cmpc ref vg cal oe ce",
        "+ t0 t1 t2 t3 t4 " + " ".join(f"tg{n}" for n in range(24)) + " inok cb_trim",
        "xbi inokb inok vdd 0 sg13g2_buf_1",
        "vcal cal_s 0 {vdd}",
        "rcal cal_s cal 1k",
        "* the comparator node held at vg, as the comparator's reset holds it; 0 V sources read",
        "* the two currents that meet there",
        "enode node 0 vg 0 1",
        "vref ref node 0",
        "vcor cmpc node 0",
        "* IOUT's next stage, a kit PMOS diode from VDD, read by vload",
        "xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u",
        "vload ld iout 0",
        f'.include "{ROOT / "benches" / "tap_loads.inc"}"',
        "* digital levels through 1 kOhm (alter sets them); taps 0 (sink) and 4 (source) at code 1",
    ]
    for n in range(24):
        lines += [f"vtg{n} tg{n}_s 0 {{vdd * {int(n in (0, 12))}}}", f"rtg{n} tg{n}_s tg{n} 1k"]
    for name in ("oe", "ce", "t0", "t1", "t2", "t3", "t4"):
        lines += [f"v{name} {name}_s 0 0", f"r{name} {name}_s {name} 1k"]
    # every operating point of this core needs gmin stepping: go to it at once
    lines += [".option noopiter", ".control", "set num_threads=1", "op",
              "let iref = i(vref)", 'echo "iref = $&iref" > table.txt',
              'echo "code icorr iout tap_sink tap_source" >> table.txt']
    for code in CODES:
        bits = [(code >> k) & 1 for k in range(5)]
        lines.append(f"* code {code}")
        for k, bit in enumerate(bits):
            lines.append(f"alter vt{k} dc = {'$&vdd_cs' if bit else '0'}")
        # search configuration: cmp_en, the out_en half pair off
        lines += ["alter voe dc = 0", "alter vce dc = $&vdd_cs", "op", "let icorr = -i(vcor)",
                  'set icorr = "$&icorr"']
        # output configuration: out_en
        lines += ["alter vce dc = 0", "alter voe dc = $&vdd_cs", "op", "let iout = i(vload)",
                  "let tsink = i(vtap0)", "let tsource = i(vtap4)",
                  f'echo "{code} $icorr $&iout $&tsink $&tsource" >> table.txt']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(header, netlist):
    """benches/cmp_offset.sp with the sample's header and cells in place of its own includes."""
    text = (ROOT / "benches" / "cmp_offset.sp").read_text()
    # its own includes and its default supply give way to the sample's header and cells
    body = [line for line in text.split("\n")[1:]
            if not re.match(r"(?i)\s*(\.include|\.end\b|\.param\s+vdd\s*=)", line)]
    return "\n".join(["* mc: the comparator's offset, one mismatch sample", f'.include "{header}"',
                      f'.include "{netlist}"', *body, ".end"]) + "\n"


def ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # the run's log is searched only for ngspice's own error lines
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if done.returncode or bad:
        sys.exit(f"mc: ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ngspice(core_deck(header, netlist), "core", folder)
    ngspice(offset_deck(header, netlist), "offset", folder)
    # the replay's table: the comparator run's line "ios = X" and the core run's rows
    parts = [folder / "ios.txt", folder / "table.txt"]
    if not all(part.is_file() for part in parts):
        sys.exit("mc: a run wrote no " + " or ".join(p.name for p in parts if not p.is_file()))
    (folder / "replay.txt").write_text("".join(part.read_text() for part in parts))
    done = subprocess.run([sys.executable, "-m", "cushion_bias.replay", str(folder / "replay.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"mc: {done.stderr.strip()}")
    sys.stdout.write(done.stdout)


if __name__ == "__main__":
    main()
