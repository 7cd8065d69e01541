"""model: the Verilog-A model of cushion-bias against the transistor core, at one corner.

A command bench of signoff, run once a corner in $SIGNOFF_DIR with $SIGNOFF_HEADER (the corner's
models) and $SIGNOFF_NETLIST (the blocks, the drawn ones extracted):
  1. block runs give the model's parameters, never the whole-core run that it is compared with:
     - nsplit, psplit: each splitter with its next stage as its load, 10 uA through 1 GOhm; DC:
       its ratio K_X and pin voltage; AC (1 A into the pin, the bench's 1 pF left out): R_X, C_X
       and the pole of the input node; a transient with 50 uA peak at 100 MHz on the pin (1 pF):
       the output's signed shift and the node's ripple, alpha_X = shift / (ripple/U_T)^2;
     - corr: cb_corr as in benches/corr_kcc.sp, K_CC at each of the 32 codes with out_en:
       K_CC(12), the trim step and the worst code step;
  2. the model (build/model/cushion_bias.osdi, `make model`) in the circuit of benches/emi.sp,
     50 uA peak at 100 MHz and at 1 GHz on both inputs;
  3. the transistor core at 100 MHz, 50 uA peak: benches/emi.sp with the corner's header and
     netlist, measured by cushion_bias.emi.
Prints agree_pct (|model - transistors| at 100 MHz, % of I_OUT), shift_1g_pct (model, magnitude),
shift_model_pct and shift_tr_pct (signed) and the model's parameters.
Bench parameter core (SIGNOFF_CORE, a number since the header sets it as a .param): 1 (default)
or 0; 0 runs the block runs and the model only, for rows on the model's parameters (trim_dnl),
and prints no agree_pct or shift_tr_pct. Exits non-zero when a run fails or a figure is missing.
"""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cushion_bias import emi, model_fit                       # noqa: E402
from cushion_bias.report import MeasurementError, format_figure  # noqa: E402

OSDI = ROOT / "build" / "model" / "cushion_bias.osdi"
# cell files whose subcircuits come from $SIGNOFF_NETLIST; other includes are inlined
LEAVES = {"cb_nsplit", "cb_psplit", "cb_corr", "cb_bias", "cb_refmirror", "cb_cmp"}
AMP = 50e-6
F_WAVE = 100e6
F_HIGH = 1e9
F_LOW = 1e3                       # Re Y of the input node
BLOCK_ON, BLOCK_RUN = 1e-6, 3e-6  # block transients: settled within 1e-5 2 us after t_on
MODEL_ON, MODEL_RUN = 0.2e-6, 2.5e-6  # the model's means settle in 1.5 us (f_avg 1 MHz)
MODEL_STEPS = 100                 # time points a period: the squared ripple within 0.4 %
# the core: 1 us quiet (its baseline moves by 1e-6 of I_OUT over 2 us) and 5.5 us of wave,
# started with half its amplitude for half a period, as benches/emi.sp runs it. At typ this read
# 0.00546 % (the first 5.5 us of a 6 us run), a 12 us wave started at full amplitude 0.00485 %
# (signoff sim emi, typ): the same within 0.001 % of I_OUT; the tail settles with a time
# constant near 1 us.
CORE_ON, CORE_RUN = 1e-6, 5.5e-6
# K_CC at every code: from code 0 and each bit alone, the sum read 3 % high at code 31 (fast)
CORR_CODES = range(model_fit.CODES)


def expand(path, leaves=LEAVES):
    """a deck's lines with its includes inlined, leaf cells and model files left out"""
    lines = []
    for line in pathlib.Path(path).read_text().split("\n"):
        m = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if m:
            inc = (pathlib.Path(path).parent / m.group(1)).resolve()
            if inc.stem not in leaves:
                lines += expand(inc, leaves)
            continue
        if re.match(r"(?i)\s*(\.end\s*$|\.param\s+vdd\s*=)", line):
            continue
        lines.append(line)
    return lines


def circuit_of(path):
    """a deck's circuit: its lines after the title, without its control block"""
    out, control = [], False
    for line in expand(path)[1:]:
        if re.match(r"(?i)\s*\.control", line):
            control = True
        elif re.match(r"(?i)\s*\.endc", line):
            control = False
        elif not control:
            out.append(line)
    return out


def head(title):
    return [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def ngspice(lines, name, folder):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.search(r"(?i)^\s*error|timestep too small|aborted|singular matrix", line)]
    if done.returncode or bad:
        sys.exit(f"model: ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def tran_lines(f, on, run, steps, save, out):
    return [f"save {' '.join(save)}",
            f"tran {1 / (steps * f):.6g} {on + run:.6g} 0 {1 / (steps * f):.6g}",
            f"wrdata {out} {' '.join(save)}"]


def split_deck(kind):
    """a splitter with its next stage: DC, the transient at 100 MHz, the AC of its input node"""
    if kind == "n":
        body = [
            "* 10 uA into the pin through 1 GOhm; cpin the bench's pin, 0 for the AC",
            "iin vdd ins 10u", "rin vdd ins 1g", "vin ins in 0", "cin in 0 {cpin}",
            "xdut in outx copy dump 0 cb_nsplit",
            "* out into cb_corr's outer PMOS diode B (32 units of W 0.3u L 10u)",
            "vout outd outx 0",
            "xlo outd outd vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u",
            "* dump into cb_bias's vpn diode; copy into the reference mirror, off (cal low)",
            "xld dump dump vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u",
            "xr copy ref vg cal vdd 0 cb_refmirror", "vcal cal_s 0 0", "rcal cal_s cal 1k",
            "xcm ref ref vdd vdd sg13_lv_pmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u",
        ]
    else:
        body = [
            "* 10 uA out of the pin through 1 GOhm; cpin the bench's pin, 0 for the AC",
            "iin ins 0 10u", "rin ins 0 1g", "vin in ins 0", "cin in 0 {cpin}",
            "xdut in outx dump vdd 0 cb_psplit",
            "* out into cb_corr's turnaround diode (NMOS W 4u L 40u)",
            "vout outx outl 0",
            "xlo outl outl 0 0 sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
            "* dump into cb_bias's vcas diode with its 0.5 pF MIM",
            "xld dump dump 0 0 sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u",
            "xcd dump 0 cap_cmim w=18.3u l=18.3u",
        ]
    lines = head(f"model: cb_{kind}split with its next stage") + [
        f".param cpin=1p amp={AMP:g} freq={F_WAVE:g} t_on={BLOCK_ON:g}",
        "vdd vdd 0 {vdd}",
        *body,
        "* the wave from t_on; 1 A of AC into the pin",
        "iem 0 in sin(0 {amp} {freq} {t_on})",
        "iac 0 in dc 0 ac 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        "let ratio = i(vin) / i(vout)",
        "let pin_v = v(in)",
        'echo "ratio = $&ratio"', 'echo "pin_v = $&pin_v"',
        *tran_lines(F_WAVE, BLOCK_ON, BLOCK_RUN, 20, ["i(vout)", "v(in)"], "tran.txt"),
        "alterparam cpin = 0", "reset",
        f"ac lin 1 {F_LOW:g} {F_LOW:g}",
        "let g_low = real(1 / v(in))", 'echo "g_low = $&g_low"',
        f"ac lin 1 {F_WAVE:g} {F_WAVE:g}",
        "let b_wave = imag(1 / v(in))", 'echo "b_wave = $&b_wave"',
        ".endc",
    ]
    return lines


def corr_deck():
    """benches/corr_kcc.sp's circuit, K_CC with out_en at every code"""
    lines = head("model: cb_corr, K_CC at its codes") + [".csparam vdd_cs={vdd}"]
    lines += circuit_of(ROOT / "benches" / "corr_kcc.sp")
    lines += [".control", "set num_threads=1"]
    for code in CORR_CODES:
        for k in range(5):
            lines.append(f"alter vt{k} dc = {'$&vdd_cs' if (code >> k) & 1 else '0'}")
        lines += ["op", "let kcc = i(vout) * (i(via) + i(vib)) / (i(via) * i(vib))",
                  f'echo "kcc_{code} = $&kcc"']
    return lines + [".endc"]


def model_window(f):
    """(t_on, run) of a model run at f: the means settle in 1 us, and emi's windows are 100
    periods: a quiet one before t_on, two at the end"""
    return max(MODEL_ON, 110 / f), max(MODEL_RUN, 200 / f + 1e-6)


def model_deck(params, f, amp=AMP, name=None):
    """the model in the circuit of benches/emi.sp, both inputs under the wave"""
    card = " ".join(f"{k}={v:.10g}" for k, v in params.items())
    on, run = model_window(f)
    return head(f"model: cushion_bias.va, {amp:g} A peak at {f:g} Hz") + [
        ".control", f"pre_osdi {OSDI}", ".endc",
        f".param amp={amp:g} freq={f:g} t_on={on:g}",
        "vdd vdd 0 {vdd}",
        "iinn vdd inn 10u", "rinn vdd inn 1g", "cinn inn 0 1p",
        "iinp inp 0 10u", "rinp inp 0 1g", "cinp inp 0 1p",
        "* the wave as in the core's run, its first half period at half amplitude",
        "iemn 0 inn sin(0 {amp/2} {freq} {t_on})", "iemnh 0 inn sin(0 {-amp/2} {freq} {t_on + 0.5/freq})",
        "iemp 0 inp sin(0 {amp/2} {freq} {t_on})", "iemph 0 inp sin(0 {-amp/2} {freq} {t_on + 0.5/freq})",
        f".model cbm cushion_bias {card}",
        "ncb vdd 0 inn inp iout cbm",
        "xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u",
        "cld ld 0 1p", "vload ld iout 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *tran_lines(f, on, run, MODEL_STEPS, ["i(vload)", "v(inn)", "v(inp)"],
                    f"{name or 'model'}.txt"),
        ".endc",
    ]


def run_model(params, f, folder, amp=AMP, name="model"):
    """the model's signed shift at f, and its pins' ripple in U_T"""
    ngspice(model_deck(params, f, amp, name), name, folder)
    on, _ = model_window(f)
    got = measure_emi(folder / f"{name}.txt", "i(vload)", on, f, "v(inn)")
    rp = measure_emi(folder / f"{name}.txt", "i(vload)", on, f, "v(inp)")["ripple_ut"]
    return got["shift_signed_pct"], got["ripple_ut"], rp


def core_deck(amp=AMP, freq=F_WAVE, t_on=CORE_ON, t_run=CORE_RUN):
    """benches/emi.sp with the corner's header and netlist in place of its includes, and its
    wave's amplitude, frequency, start and length set here (its wave starts with half its
    amplitude for half a period: the two half waves leave no net charge on the pins)"""
    lines = expand(ROOT / "benches" / "emi.sp")[1:]
    par = [i for i, line in enumerate(lines) if re.match(r"\.param\s+amp=.*t_run=", line)]
    wave = [line for line in lines if "sin(0 {amp/2} {freq} {t_on})" in line
            or "sin(0 {-amp/2} {freq} {t_on + 0.5/freq})" in line]
    if len(par) != 1 or len(wave) != 4:
        sys.exit("model: benches/emi.sp has not one wave .param line and two half-started waves")
    lines[par[0]] = f".param amp={amp:g} freq={freq:g} t_on={t_on:g} t_run={t_run:g}"
    return head("model: the transistor core, benches/emi.sp") + lines


def measure_emi(path, signal, on, f, ripple=None):
    argv = [str(path), "--signal", signal, "--on", str(on), "--freq", str(f)]
    if ripple:
        argv += ["--ripple", ripple, "--temp", os.environ["SIGNOFF_TEMP"]]
    return dict(emi.measure(argv))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        core = float(os.environ.get("SIGNOFF_CORE", "1"))
    except ValueError:
        core = None
    if core not in (0, 1):
        sys.exit(f"model: bench parameter core is {os.environ['SIGNOFF_CORE']!r}, not 0 or 1")
    if not OSDI.is_file():
        sys.exit(f"model: {OSDI.relative_to(ROOT)} is missing (make model)")
    figures = {}
    params = {}
    for kind in ("n", "p"):
        log = ngspice(split_deck(kind), f"{kind}split", folder)
        got = model_fit.read_prints(log, ["ratio", "pin_v", "g_low", "b_wave"])
        wave = measure_emi(folder / "tran.txt", "i(vout)", BLOCK_ON, F_WAVE, "v(in)")
        (folder / "tran.txt").rename(folder / f"{kind}split_tran.txt")
        nd = model_fit.node(got["g_low"], got["b_wave"], F_WAVE)
        a = model_fit.alpha(wave["shift_signed_pct"], wave["ripple_ut"])
        params.update({f"k_{kind}": got["ratio"], f"vpin_{kind}": got["pin_v"] if kind == "n"
                       else float(os.environ["SIGNOFF_VDD"]) - got["pin_v"],
                       f"r_{kind}": nd.r, f"fp_{kind}": nd.fp, f"alpha_{kind}": a})
        figures.update({f"k_{kind}": got["ratio"], f"r_{kind}_kohm": nd.r / 1e3,
                        f"c_{kind}_pf": nd.c * 1e12, f"pole_{kind}_mhz": nd.fp / 1e6,
                        f"shift_{kind}_pct": wave["shift_signed_pct"],
                        f"ripple_{kind}_ut": wave["ripple_ut"], f"alpha_{kind}": a})
    log = ngspice(corr_deck(), "corr", folder)
    got = model_fit.read_prints(log, [f"kcc_{c}" for c in CORR_CODES])
    tr = model_fit.trim([got[f"kcc_{c}"] for c in CORR_CODES])
    params.update({"kcc12": got["kcc_12"], "dk": tr.step, "code": 12})
    figures.update({"kcc_0": got["kcc_0"], "kcc_12": got["kcc_12"], "kcc_31": got["kcc_31"],
                    "trim_step": tr.step, "trim_step_pct": 100 * tr.step / got["kcc_12"],
                    "trim_dnl_lsb": tr.dnl_lsb, "trim_dnl_code": tr.worst_code,
                    "trim_step_max_lsb": tr.max_step_lsb, "trim_step_min_lsb": tr.min_step_lsb})

    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    shifts = {}
    for f in (F_WAVE, F_HIGH):
        shifts[f], _, _ = run_model(params, f, folder, name=f"model_{f:.0f}")
    figures["shift_model_pct"] = shifts[F_WAVE]
    figures["shift_1g_pct"] = abs(shifts[F_HIGH])
    figures["shift_1g_signed_pct"] = shifts[F_HIGH]

    if core == 1:
        ngspice(core_deck(), "core", folder)
        freq = float((folder / "emi_freq.txt").read_text().split()[0])
        if freq != F_WAVE:
            sys.exit(f"model: the core ran at {freq:g} Hz, not {F_WAVE:g}")
        figures["shift_tr_pct"] = measure_emi(folder / "emi.txt", "i(vload)", CORE_ON, F_WAVE)["shift_signed_pct"]
        figures["agree_pct"] = model_fit.agree(figures["shift_model_pct"], figures["shift_tr_pct"])
    sys.stdout.write("".join(format_figure(k, v) + "\n" for k, v in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as exc:
        sys.exit(f"model: {exc}")
