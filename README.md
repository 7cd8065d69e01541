# cushion-bias

A 100 nA sinking bias-current generator for an always-on domain on IHP SG13G2 (sg13_lv devices,
1.2 V; specified from 1.08 to 1.32 V and 0 to 70 C). It takes a 10 uA source input and a 10 uA
sink input that may carry RF pickup, divides each by 100 in its own sub-threshold current
splitter (one N-type, one P-type), and combines the two in a current correlator,
I_OUT = K_CC * I_A * I_B / (I_A + I_B) with K_CC = 2, so that DC offsets that pickup leaves on the
two paths with opposite signs cancel to first order. At power-up a successive-approximation
search trims K_CC (5 bits, 1.56 % steps) against a quiet 100:1 reference mirror of the N input,
then powers the comparator and the mirror down.

Technique: "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Sections 3 and 4
(current splitter, Figure 2; current correlator, Figure 4; the generator, Figure 6); the cascoded
output after "A Very-High Impedance Current Mirror with High Output Accuracy" (Section II).

## Block diagram

```
 IIN_N (10u in) ─► cb_nsplit ──out 100n (sink)─────────────► cb_corr: outer PMOS diode B ┐
                    │ dump 0.9u → VDD                                                   │ PMOS translinear core,
                    │ copy 10u, cascoded (cal only)                                     │ K_CC·I_A·I_B/(I_A+I_B),
                    ▼                                                                   │ 5-bit trim on the middle
                 cb_refmirror 100:1 ──ref 100n (source)──┐                              │ pairs, NMOS output mirror,
                    │ vg (its gate)                       │                             │ cascodes steered
 IIN_P (10u out) ◄─ cb_psplit ──out 100n (source)─► NMOS turnaround ─► outer diode A ───┘
                    │ dump 0.9u                           ▼                      ├──► IOUT (sinks 100 nA, 0.3-0.8 V)
                    ▼                               CMP node ◄── cmp cascode ────┘
                 cb_bias ── vcas                     │ I_REF − I_CORR integrated, reset to vg
                                                     ▼
                                           cb_cmp: StrongARM + SR latch ── dec ──► cb_logic (cb_sar in d_cosim)
 CLK (1 MHz), EN ─ kit buffers ──────────────────────────────────────────────────► ── trim[4:0], out_en, cmp_en,
                                                                                     cal_en, rst, strobe, DONE
```

Pins of `cushion_bias` (`cells/cushion_bias.spice`): `VDD VSS IIN_N IIN_P IOUT CLK EN DONE`.
IIN_N takes 10 uA in; IIN_P gives 10 uA out; IOUT sinks 100 nA from a load at 0.3 to 0.8 V; CLK is
1 MHz; EN high starts the calibration, EN low resets the logic and turns IOUT off; DONE is high
once the trim is set. Condition of use: EN may rise only when both input currents are present,
within 1 % of their final values and free of start-up transients; the trim is found once, against
the currents present then.

| block | file | what it is |
|---|---|---|
| cb_nsplit | `cells/cb_nsplit.spice` | N splitter, N = 10, all gates common; stacked input cascode biasing cascodes on every drain, so each drain sits at the diode's; cascoded 1:1 copy for the reference |
| cb_psplit | `cells/cb_psplit.spice` | P splitter, N = 10; stage-2 cascodes on VSS; its dump makes vcas |
| cb_corr | `cells/cb_corr.spice` | PMOS translinear correlator (236 units W 0.3u L 10u), trim pairs and half pairs, NMOS output mirror, two cascodes steered to IOUT or to the comparator |
| cb_bias | `cells/cb_bias.spice` | vcas from the P dump current |
| cb_refmirror | `cells/cb_refmirror.spice` | 100:1 PMOS mirror, L 10 um, on only while calibrating |
| cb_cmp | `cells/cb_cmp.spice` | integrating node reset to the mirror's gate, StrongARM, SR latch; dec held low after calibration |
| cb_logic | `cells/cb_logic.spice`, `rtl/cb_sar.sv` | the search and its sequence in SystemVerilog, simulated in ngspice through d_cosim (Icarus) with bridges and kit buffers |

## Results

All figures below are from the **schematic** (kit transistors with junction areas and estimated
wire loads; no layout is drawn yet), each from one `signoff sim signoff/cushion_bias.toml BENCH
--corner CORNER` run of the bench named (the mismatch row: `--samples 40`). CI's `signoff run`
makes the row figures again on every landing. Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
0 C), fast (ff, 1.32 V, 70 C).

| row (lock) | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| iout_cal_typ: I_OUT after trim | 98-102 nA | 99.94 nA | - | - | `cal` |
| iout_cal: I_OUT after trim | 94-106 nA | 99.94 nA | 100.55 nA | 101.72 nA | `cal` |
| iout_pretrim: I_OUT at the preset code 12 | printed | 103.05 nA | 97.63 nA | 111.31 nA | `cal` |
| code kept by the search | printed | 10 | 14 | 6 | `cal` |
| cal_cycles: EN to I_OUT within 1 % | ≤ 64 | 45 | 45 | 45 | `cal` (cushion_bias.settle) |
| idd: VDD incl. the input branch, 20-25 us after DONE | ≤ 25 uA | 22.33 uA | (22.29) | (22.48) | `cal` |
| emi_100m: DC shift, 50 uA peak at 100 MHz on both inputs | ≤ 15 % (stretch ≤ 5 %) | +0.0069 % | +0.0088 % | +0.0183 % | `emi` (cushion_bias.emi) |
| swing: I_OUT change, IOUT 0.3 to 0.8 V | < 2 % | - | 0.80 % | - | `swing` |
| mc_trim: error after trim, 3σ over 40 seeds | ±8 % | 3.38 % (mean +0.44 %, σ 0.98 %, codes 6-16) | - | - | `mc` |
| emi_1g_model, model_agree | ≤ 15 %, ≤ 3 % | not built (model) | | | pending |
| logic_bench, flow_setup, flow_hold, flow_violations | 0, ≥ 0 ns, ≥ 0 ns, 0 | not built | | | pending |

Each splitter alone under 50 uA peak at 100 MHz (R9; `emi_n`, `emi_p`), signed shift of its
100 nA output and the input node's ripple (peak-to-peak, and its amplitude in U_T):

| path | typ | slow | fast |
|---|---|---|---|
| N (cb_nsplit) | −0.047 %, 61.4 mV (1.19 U_T) | −0.042 %, 62.4 mV (1.33 U_T) | −0.159 %, 59.7 mV (1.01 U_T) |
| P (cb_psplit) | −0.0044 %, 27.7 mV (0.54 U_T) | −0.0017 %, 28.0 mV (0.59 U_T) | −0.0061 %, 27.5 mV (0.46 U_T) |
| whole core (`emi`) | +0.0069 % | +0.0088 % | +0.0183 % |

Both paths shift the same way (down), as the review expected of a convex I-V, so the correlator
cancels little here. At 100 MHz the pins present 2.5 pF (IIN_N) and 5.5 pF (IIN_P), the bench's
1 pF of pin included, at every corner (`input_z`), which sets the ripples above; in cb_nsplit the
units' common gate sits behind the input cascode and sees 11-12 times less ripple than the pin.
Why each path's shift is as small as it is has not been taken apart further. The whole
core's shift is of the other sign and under 0.02 %, smaller than either path's own; what sets it
(the correlator's own nodes, or the output) has not been taken apart.

The design review's findings and their runs are in `docs/review.md`; what is open is in
`signoff/pending`.

## Set-up

Tools on the machine: ngspice (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Python 3
with NumPy, pytest and the klayout module, KLayout, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the
project's sign-off tool, which the project needs and does not contain. `signoff run` prints a last
line; only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`).

    make sim CORNER=typ      # the whole circuit at transistor level, calibrating itself
    make test                # the project's tests (pytest)

Other targets: `make cal CORNER=slow` (code and I_OUT before and after trim), `make emi AMP=50u
FREQ=100meg`, `make emi-paths`, `make swing`, `make mc SEEDS=40`, `make review` (the design
review's block runs), `make signoff` (every configuration), `make layout` (the core's blocks into
`build/gds`, one GDS a cell; `CELLS=cb_nsplit,cb_psplit` for some), `make margins` (LU.b tie
distance and wide-metal spaces of the drawn cells) and `make layout-png` (`doc/layout_core.png`).
`make model`, `make pex` and `make datasheet` are not built yet and fail with that message. CI is
`.ci/run`.

## Repository

`cells/` subcircuits · `rtl/` SystemVerilog · `benches/` decks and the mismatch command ·
`cushion_bias/` Python measurements · `tests/` pytest (`tests/cases/`) · `signoff/` configuration,
the lock's copy, `pending` · `docs/review.md` the design review's table · `doc/design_review.rst`
the second review's cases · `notes/failures.md`.
