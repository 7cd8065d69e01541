"""model: the Verilog-A model of cushion-bias against the transistor core, at one corner.

A command bench of signoff, run once a corner in $SIGNOFF_DIR with $SIGNOFF_HEADER (the corner's
models) and $SIGNOFF_NETLIST (the blocks, the drawn ones extracted):
  1. cb_corr's DC runs at all 32 codes (benches/corr_kcc.sp's circuit): K_CC(12), the trim step
     and the worst code step (the trim rows);
  2. block runs give the model's other parameters, never the whole-core run that it is compared
     with; each splitter with its next stage as its load, 10 uA through 1 GOhm:
     - DC: the ratio K_X and the pin's voltage; the pin current swept 0.5-150 uA, the EKV law of
       each step of the input (cb_nsplit: pin to cg, cg to g, g to VSS; cb_psplit: VDD to pin);
       the pin forced 0.5-0.8 V beyond its rail, its conduction there (the junctions' law
       through 0.7 and 0.8 V);
     - AC (1 A into the pin, the bench's 1 pF left out): the pin's admittance and the output's
       transfer, to which the N input's capacitances are fitted (the pin, cg and g to VSS, and
       across the two input cascodes), the P pin's capacitance at 10 MHz, the P output's own
       pole from its transfer at 10 MHz;
     - a transient with 50 uA peak at 10 MHz on the pin (1 pF): the output's signed shift and
       r, the RMS of the pin's ripple in U_T through a first-order high-pass at twice the pin's
       pole; each splitter's own rectification eps = a r;
     - cb_corr: the capacitance and slope n of the turnaround diode ia and the outer diodes pa
       and ibn (AC and DC runs of benches/corr_kcc.sp's circuit);
  3. the model (build/model/cushion_bias.osdi, `make model`) in the circuit of benches/emi.sp,
     50 uA peak on both inputs at 10 MHz, 100 MHz and 1 GHz;
  4. the transistor core: benches/emi.sp with the corner's header and netlist, trapezoidal
     integration at reltol 1e-6 (the setting that resolves these shifts, doc/model_range.md),
     at 100 MHz (bench parameter core_mhz = 100, the default) or 10 MHz (core_mhz = 10), with
     the windows of doc/model_range.md's points (a quiet window of max(10 periods, 0.5 us)
     before the wave, the figure the last such window of the wave).
Prints agree_pct (|model - transistors| at 100 MHz, % of I_OUT) or lf_ratio (at 10 MHz, the
difference over max(0.05 % of I_OUT, 25 % of the transistors' shift)), shift_1g_pct (model,
magnitude), the signed shifts and the model's parameters. core_mhz = 0 runs step 1 alone, for
the trim rows. Exits non-zero when a run fails or a figure is missing.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys


ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cushion_bias import emi, model_fit, wavefile             # noqa: E402
from cushion_bias.report import MeasurementError, format_figure  # noqa: E402

OSDI = ROOT / "build" / "model" / "cushion_bias.osdi"
# cell files whose subcircuits come from $SIGNOFF_NETLIST; other includes are inlined
LEAVES = {"cb_nsplit", "cb_psplit", "cb_corr", "cb_bias", "cb_refmirror", "cb_cmp", "cb_taps"}
AMP = 50e-6
F_WAVE = 100e6
F_LF = 10e6
F_HIGH = 1e9
IIN = 10e-6
# the settings: the splitters' transients need tight absolute tolerances (their 100 nA outputs
# ripple by 100 % and more); the core's I_OUT hardly ripples
BLOCK_OPTIONS = ".option method=trap reltol=1e-6 abstol=1e-15 chgtol=1e-17 vntol=1e-8"
CORE_OPTIONS = ".option method=trap reltol=1e-6"
# the model's own runs: its currents ripple by 100 % and more as the splitters' do
MODEL_OPTIONS = ".option method=trap reltol=1e-7 abstol=1e-16"
# each splitter's own rectification, eps = a r^e, r the RMS of the pin's ripple through a
# high-pass at HIGH_PASS times the pin's pole; e and HIGH_PASS set against the splitters'
# transients at typ (doc/emi_mechanisms.md)
EXPONENT = {"n": 1.0, "p": 1.0}
HIGH_PASS = 2.0
# the pin current of the DC sweep, and the voltages beyond the rail, V
SWEEP = (0.5e-6, 150e-6, 0.5e-6)
BEYOND = (0.5, 0.6, 0.7, 0.8)
# the splitters' transients at 10 MHz: a quiet window of 1 us, four windows of wave
BLOCK_ON, BLOCK_RUN, BLOCK_WINDOW = 1.5e-6, 5e-6, 1e-6
AC_FREQS = (1e3, 1e6, 3e6, 10e6, 30e6, 100e6)
MODEL_STEPS = 40                  # time points a period of the model's runs
CORE_STEPS = 20                   # of the transistor core's, as benches/emi.sp
MIN_WINDOW, MIN_PERIODS = 0.5e-6, 10
# the core's wave after its quiet window, s; it settles with time constants near 1 us
WAVE = {1e6: 40e-6, 3e6: 20e-6, 10e6: 12e-6, 30e6: 8e-6, 100e6: 6e-6, 300e6: 4e-6, 1e9: 3e-6}
CORR_CODES = range(model_fit.CODES)


def window(f):
    """the averaging window at f: ten periods, at least 0.5 us"""
    return max(MIN_PERIODS / f, MIN_WINDOW)


def timing(f):
    """(t_on, t_run) of a run at f: a quiet window and 0.5 us before the wave, then the wave"""
    return window(f) + 0.5e-6, WAVE.get(f, max(4 * window(f), 3e-6 + 4 * window(f)))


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
        if re.match(r"(?i)\s*(\.end\s*$|\.param\s+vdd\s*=|\.option)", line):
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


def head(title, header=None, netlist=None):
    return [f"* {title}", f'.include "{header or os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{netlist or os.environ["SIGNOFF_NETLIST"]}"']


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


def control(*lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"]


def split_circuit(kind):
    """a splitter with its next stage: 10 uA through 1 GOhm into or out of the pin, cpin the
    bench's pin (1 pF; 0 for the AC), a wave of amp peak at freq from t_on, 1 A of AC"""
    if kind == "n":
        body = [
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
            "iin ins 0 10u", "rin ins 0 1g", "vin in ins 0", "cin in 0 {cpin}",
            "xdut in outx dump vdd 0 cb_psplit",
            "* out into cb_corr's turnaround diode (NMOS W 4u L 40u)",
            "vout outx outl 0",
            "xlo outl outl 0 0 sg13_lv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
            "* dump into cb_bias's vcas diode with its 0.5 pF MIM",
            "xld dump dump 0 0 sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u",
            "xcd dump 0 cap_cmim w=18.3u l=18.3u",
        ]
    return [f".param cpin=1p amp={AMP:g} freq={F_LF:g} t_on=1u", ".csparam vdd_cs={vdd}",
            "vdd vdd 0 {vdd}", *body,
            "iem 0 in sin(0 {amp} {freq} {t_on})", "iac 0 in dc 0 ac 0"]


def split_dc_deck(kind):
    """the ratio and pin voltage at 10 uA, and the DC sweep of the pin current"""
    steps = ["op", "let ratio = i(vin) / i(vout)", "let pin_v = v(in)",
             'echo "ratio = $&ratio"', 'echo "pin_v = $&pin_v"',
             f"dc iin {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}",
             "wrdata sweep.txt v(in)" + (" v(xdut.cg) v(xdut.g)" if kind == "n" else "")]
    return head(f"model: cb_{kind}split, DC") + split_circuit(kind) + control(*steps)


def split_beyond_deck(kind):
    """the pin held beyond its rail by a source, the input current off"""
    rail = "0" if kind == "n" else "$&vdd_cs"
    sign = "-" if kind == "n" else "+"
    lines = head(f"model: cb_{kind}split, its pin beyond the rail") + split_circuit(kind)
    lines = [line.replace("10u", "0") if line.startswith("iin ") else line for line in lines]
    steps = []
    for k, v in enumerate(BEYOND):
        steps += [f"let vjv = {rail} {sign} {v:g}", "alter vj dc = $&vjv", "op",
                  f"let ij{k} = abs(i(vj))", f'echo "ij{k} = $&ij{k}"']
    return lines + ["vj in 0 dc 0"] + control(*steps)


def split_ac_deck(kind):
    lines = head(f"model: cb_{kind}split, AC") + split_circuit(kind)
    steps = ["alterparam cpin = 0", "reset", "alter iac ac = 1"]
    for f in AC_FREQS:
        steps += [f"ac lin 1 {f:g} {f:g}", "let y = 1 / v(in)", "let yr = real(y)",
                  "let yi = imag(y)", "let hm = abs(i(vout))",
                  f'echo "yr_{f:.0f} = $&yr"', f'echo "yi_{f:.0f} = $&yi"', f'echo "hm_{f:.0f} = $&hm"']
    return lines + control(*steps)


def split_tran_deck(kind, header=None, netlist=None):
    lines = (head(f"model: cb_{kind}split, {AMP:g} A peak at {F_LF:g} Hz", header, netlist)
             + [BLOCK_OPTIONS] + split_circuit(kind))
    lines = [line.replace("t_on=1u", f"t_on={BLOCK_ON:g}") for line in lines]
    step = 1 / (CORE_STEPS * F_LF)
    return lines + control("save i(vout) v(in)", f"tran {step:g} {BLOCK_ON + BLOCK_RUN:g} 0 {step:g}",
                           "wrdata tran.txt i(vout) v(in)")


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


CORR_NODES = (("ia", "ia"), ("pa", "xc.pa"), ("ibn", "ibn"))


def corr_ac_deck():
    """benches/corr_kcc.sp's circuit at code 12: each node's voltage at I and 1.1 I, and its
    admittance at 100 kHz (above the nodes' poles near 0.2-0.3 MHz)"""
    lines = head("model: cb_corr, its input nodes") + circuit_of(ROOT / "benches" / "corr_kcc.sp")
    lines += [f"iac_{name} 0 {node} dc 0 ac 0" for name, node in CORR_NODES]
    steps = ["op"] + [x for name, node in CORR_NODES
                      for x in (f"let v_{name} = v({node})", f'echo "v_{name} = $&v_{name}"')]
    steps += ["alter iia dc = 110n", "op", "let v_ia_up = v(ia)", "let v_pa_up = v(xc.pa)",
              'echo "v_ia_up = $&v_ia_up"', 'echo "v_pa_up = $&v_pa_up"', "alter iia dc = 100n",
              "alter iib dc = 110n", "op", "let v_ibn_up = v(ibn)", 'echo "v_ibn_up = $&v_ibn_up"',
              "alter iib dc = 100n"]
    for name, node in CORR_NODES:
        steps += [f"alter iac_{name} ac = 1", "ac lin 1 100k 100k", f"let yi = imag(1 / v({node}))",
                  f'echo "yi_{name} = $&yi"', f"alter iac_{name} ac = 0"]
    return lines + [".control", "set num_threads=1", *steps, ".endc"]


def model_card(params):
    return " ".join(f"{k}={v:.10g}" for k, v in params.items())


def model_deck(params, f, amp=AMP, name=None, header=None, netlist=None, osdi=OSDI):
    """the model in the circuit of benches/emi.sp, both inputs under the wave"""
    on, run = timing(f)
    step = 1 / (MODEL_STEPS * f)
    return head(f"model: cushion_bias.va, {amp:g} A peak at {f:g} Hz", header, netlist) + [
        MODEL_OPTIONS, ".control", f"pre_osdi {osdi}", ".endc",
        f".param amp={amp:g} freq={f:g} t_on={on:g}",
        "vdd vdd 0 {vdd}",
        "iinn vdd inn 10u", "rinn vdd inn 1g", "cinn inn 0 1p",
        "iinp inp 0 10u", "rinp inp 0 1g", "cinp inp 0 1p",
        "* the wave as in the core's run, its first half period at half amplitude",
        "iemn 0 inn sin(0 {amp/2} {freq} {t_on})", "iemnh 0 inn sin(0 {-amp/2} {freq} {t_on + 0.5/freq})",
        "iemp 0 inp sin(0 {amp/2} {freq} {t_on})", "iemph 0 inp sin(0 {-amp/2} {freq} {t_on + 0.5/freq})",
        f".model cbm cushion_bias {model_card(params)}",
        "ncb vdd 0 inn inp iout cbm",
        "xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u",
        "cld ld 0 1p", "vload ld iout 0",
    ] + control("save i(vload) v(inn) v(inp)", f"tran {step:.6g} {on + run:.6g} 0 {step:.6g}",
                f"wrdata {name or 'model'}.txt i(vload) v(inn) v(inp)")


def tail_shift(path, f, signal="i(vload)"):
    """the last window's shift and the one before, % (windows of window(f) after t_on)"""
    on, _ = timing(f)
    waves = wavefile.read(str(path), [signal])
    shifts = emi.window_shifts(waves.scale, waves[signal], on, window(f), least=4)
    return shifts[-1], shifts[-2]


def run_model(params, f, folder, amp=AMP, name="model", **paths):
    """the model's signed shift at f"""
    ngspice(model_deck(params, f, amp, name, **paths), name, folder)
    return tail_shift(folder / f"{name}.txt", f)[0]


def core_deck(amp=AMP, freq=F_WAVE, t_on=None, t_run=None, header=None, netlist=None, options=CORE_OPTIONS):
    """benches/emi.sp with the corner's header and netlist in place of its includes, its
    options, and its wave's amplitude, frequency, start and length set here (its wave starts with
    half its amplitude for half a period: the two half waves leave no net charge on the pins)"""
    on, run = timing(freq)
    t_on = on if t_on is None else t_on
    t_run = run if t_run is None else t_run
    lines = expand(ROOT / "benches" / "emi.sp")[1:]
    par = [i for i, line in enumerate(lines) if re.match(r"\.param\s+amp=.*t_run=", line)]
    wave = [line for line in lines if "sin(0 {amp/2} {freq} {t_on})" in line
            or "sin(0 {-amp/2} {freq} {t_on + 0.5/freq})" in line]
    if len(par) != 1 or len(wave) != 4:
        sys.exit("model: benches/emi.sp has not one wave .param line and two half-started waves")
    lines[par[0]] = f".param amp={amp:g} freq={freq:g} t_on={t_on:g} t_run={t_run:g}"
    return head("model: the transistor core, benches/emi.sp", header, netlist) + ([options] if options else []) + lines


def thermal_voltage():
    return emi.thermal_voltage(float(os.environ["SIGNOFF_TEMP"]))


def block_params(folder, vdd, ut, figures):
    """the model's parameters from the block runs; figures gets what is printed"""
    params = {"iin": IIN}
    for kind in ("n", "p"):
        log = ngspice(split_dc_deck(kind), f"{kind}split_dc", folder)
        log += ngspice(split_beyond_deck(kind), f"{kind}split_beyond", folder)
        got = model_fit.read_prints(log, ["ratio", "pin_v"] + [f"ij{k}" for k in range(len(BEYOND))])
        cols = ["v(in)"] + (["v(xdut.cg)", "v(xdut.g)"] if kind == "n" else [])
        sweep = wavefile.read(str(folder / "sweep.txt"), cols)
        (folder / "sweep.txt").rename(folder / f"{kind}split_sweep.txt")
        current = sweep.scale
        isj, nj = model_fit.beyond_rail(BEYOND, [got[f"ij{k}"] for k in range(len(BEYOND))], ut)
        params.update({f"k_{kind}": got["ratio"], f"isj_{kind}": isj, f"nj_{kind}": nj})
        figures.update({f"k_{kind}": got["ratio"], f"pin_{kind}_v": got["pin_v"],
                        f"beyond_{kind}_na": 1e9 * got[f"ij{len(BEYOND) - 1}"], f"nj_{kind}": nj})
        if kind == "n":
            v1, v2, v3 = sweep["v(in)"], sweep["v(xdut.cg)"], sweep["v(xdut.g)"]
            steps = [model_fit.fit_ekv(v, current, ut, f"cb_nsplit step {k + 1}")
                     for k, v in enumerate((v1 - v2, v2 - v3, v3))]
            for k, e in enumerate(steps, 1):
                params.update({f"is{k}": e.i_s, f"vt{k}": e.v_t, f"n{k}": e.n})
            g = []
            for e in steps:
                v0 = _voltage_at(e, IIN, ut)
                g.append(float((e.current(v0 + 1e-7, ut) - e.current(v0 - 1e-7, ut)) / 2e-7))
        else:
            e = model_fit.fit_ekv(vdd - sweep["v(in)"], current, ut, "cb_psplit diode")
            params.update({"isp": e.i_s, "vtp": e.v_t, "np": e.n})
        log = ngspice(split_ac_deck(kind), f"{kind}split_ac", folder)
        got = model_fit.read_prints(log, [f"{p}_{f:.0f}" for f in AC_FREQS for p in ("yr", "yi", "hm")])
        y = {f: complex(got[f"yr_{f:.0f}"], got[f"yi_{f:.0f}"]) for f in AC_FREQS}
        nd = model_fit.node(y[1e3].real, y[100e6].imag, 100e6)
        figures.update({f"r_{kind}_kohm": nd.r / 1e3, f"pole_{kind}_mhz": nd.fp / 1e6})
        params[f"fm_{kind}"] = HIGH_PASS * nd.fp
        if kind == "n":
            transfer = {f: got[f"hm_{f:.0f}"] * params["k_n"] for f in AC_FREQS if 1e6 <= f <= F_LF}
            c = model_fit.ladder(g, {f: y[f] for f in AC_FREQS if f >= 1e6}, transfer,
                                 (2e-12, 5e-12, 20e-12))
            names = ("c1", "c2", "c3", "c12", "c23")
            params.update(dict(zip(names, c)))
            figures.update({f"{n}_pf": x * 1e12 for n, x in zip(names, c)})
        else:
            w = 2 * math.pi * F_LF
            cp = y[F_LF].imag / w
            # the output's transfer against the pin's own: one more pole
            pin_part = abs(1 / (1 + 1j * w * cp / y[1e3].real))
            own = got[f"hm_{F_LF:.0f}"] * params["k_p"] / pin_part
            if not 0 < own < 1:
                raise MeasurementError(f"cb_psplit's output transfer at 10 MHz is {own:.3g} of its pin's")
            params.update({"cp": cp, "fo_p": F_LF / math.sqrt(1 / own ** 2 - 1)})
            figures.update({"cp_pf": cp * 1e12, "fo_p_mhz": params["fo_p"] / 1e6})
        # the transient: the splitter's own rectification
        ngspice(split_tran_deck(kind), f"{kind}split_tran", folder)
        tran = wavefile.read(str(folder / "tran.txt"), ["i(vout)", "v(in)"])
        (folder / "tran.txt").rename(folder / f"{kind}split_tran.txt")
        t = tran.scale
        shifts = emi.window_shifts(t, tran["i(vout)"], BLOCK_ON, BLOCK_WINDOW, least=4)
        pin = tran["v(in)"] if kind == "n" else vdd - tran["v(in)"]
        r = model_fit.hp_rms(t, pin, params[f"fm_{kind}"], t[-1] - BLOCK_WINDOW, t[-1], ut)
        a = model_fit.power_law(shifts[-1], r, EXPONENT[kind])
        params.update({f"a_{kind}": a, f"e_{kind}": EXPONENT[kind]})
        figures.update({f"shift_{kind}_pct": shifts[-1], f"shift_{kind}_before_pct": shifts[-2],
                        f"r_{kind}_ut": r, f"a_{kind}": a})
    log = ngspice(corr_ac_deck(), "corr_nodes", folder)
    names = ["v_ia", "v_pa", "v_ibn", "v_ia_up", "v_pa_up", "v_ibn_up"] + [f"yi_{n}" for n, _ in CORR_NODES]
    got = model_fit.read_prints(log, names)
    step = ut * math.log(1.1)
    n_t = (got["v_ia_up"] - got["v_ia"]) / step
    n_a = (got["v_pa"] - got["v_pa_up"]) / step
    n_b = (got["v_ibn"] - got["v_ibn_up"]) / step
    caps = {n: got[f"yi_{n}"] / (2 * math.pi * 1e5) for n, _ in CORR_NODES}
    if min(n_t, n_a, n_b) <= 0 or min(caps.values()) <= 0:
        raise MeasurementError("cb_corr: a node's slope or capacitance is not positive")
    params.update({"c_ia": caps["ia"], "n_t": n_t, "c_a": caps["pa"], "n_a": n_a,
                   "c_b": caps["ibn"], "n_b": n_b})
    figures.update({"c_ia_pf": caps["ia"] * 1e12, "c_pa_pf": caps["pa"] * 1e12,
                    "c_ibn_pf": caps["ibn"] * 1e12, "n_t": n_t, "n_a": n_a, "n_b": n_b})
    return params


def _voltage_at(law, current, ut):
    lo, hi = -2.0, 3.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if law.current(mid, ut) < current:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    raw = os.environ.get("SIGNOFF_CORE_MHZ", "100")
    try:
        core_mhz = float(raw)
    except ValueError:
        core_mhz = None
    if core_mhz not in (0, 10, 100):
        sys.exit(f"model: bench parameter core_mhz is {raw!r}, not 0, 10 or 100")
    figures = {}
    log = ngspice(corr_deck(), "corr", folder)
    got = model_fit.read_prints(log, [f"kcc_{c}" for c in CORR_CODES])
    tr = model_fit.trim([got[f"kcc_{c}"] for c in CORR_CODES])
    figures.update({"kcc_0": got["kcc_0"], "kcc_12": got["kcc_12"], "kcc_31": got["kcc_31"],
                    "trim_step": tr.step, "trim_step_pct": 100 * tr.step / got["kcc_12"],
                    "trim_dnl_lsb": tr.dnl_lsb, "trim_dnl_code": tr.worst_code,
                    "trim_step_max_lsb": tr.max_step_lsb, "trim_step_min_lsb": tr.min_step_lsb})
    if core_mhz == 0:
        sys.stdout.write("".join(format_figure(k, v) + "\n" for k, v in figures.items()))
        return
    if not OSDI.is_file():
        sys.exit(f"model: {OSDI.relative_to(ROOT)} is missing (make model)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    ut = thermal_voltage()
    params = block_params(folder, vdd, ut, figures)
    params.update({"kcc12": got["kcc_12"], "dk": tr.step, "code": 12})
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    shifts = {f: run_model(params, f, folder, name=f"model_{f:.0f}") for f in (F_LF, F_WAVE, F_HIGH)}
    figures.update({"shift_lf_model_pct": shifts[F_LF], "shift_model_pct": shifts[F_WAVE],
                    "shift_1g_pct": abs(shifts[F_HIGH]), "shift_1g_signed_pct": shifts[F_HIGH]})

    f_core = core_mhz * 1e6
    ngspice(core_deck(freq=f_core), "core", folder)
    freq = float((folder / "emi_freq.txt").read_text().split()[0])
    if freq != f_core:
        sys.exit(f"model: the core ran at {freq:g} Hz, not {f_core:g}")
    last, before = tail_shift(folder / "emi.txt", f_core)
    if f_core == F_WAVE:
        figures.update({"shift_tr_pct": last, "shift_tr_before_pct": before,
                        "agree_pct": model_fit.agree(shifts[F_WAVE], last)})
    else:
        figures.update({"shift_lf_tr_pct": last, "shift_lf_tr_before_pct": before,
                        "lf_ratio": model_fit.lf_ratio(shifts[F_LF], last)})
    sys.stdout.write("".join(format_figure(k, v) + "\n" for k, v in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as exc:
        sys.exit(f"model: {exc}")
