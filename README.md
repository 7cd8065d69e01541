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
                    │ dump 0.9u ─► cb_bias: vpn diode          │ PMOS translinear core,
                    │ copy 10u, twice cascoded (cal only)      │ K_CC·I_A·I_B/(I_A+I_B),
                    ▼                                          │ 5-bit trim on steered middle
                 cb_refmirror 100:1 ──ref 100n (source)──┐     │ pairs, cascoded NMOS mirror,
                    │ vg (its gate)                       │     │ output cascodes steered
 IIN_P (10u out) ◄─ cb_psplit ──out 100n (source)─► NMOS turnaround ─► outer diode A ──┘
                    │ dump 0.9u                           ▼                      ├──► IOUT (sinks 100 nA, 0.3-0.8 V)
                    ▼                               CMP node ◄── cmp cascode ────┘
                 cb_bias ── vcas, inok               │ I_REF − I_CORR integrated, reset to vg
                                                     ▼
                                           cb_cmp: StrongARM + SR latch ── dec ──► cb_logic (cb_sar and cb_cfg in d_cosim)
 CLK (1 MHz), EN ─ kit buffers ──────────────────────────────────────────────────► ── trim[4:0], out_en, cmp_en,
 CFG_CLK, CFG_DATA, CFG_LOAD ─ kit buffers ──────────────────────────────────────►    cal_en, rst, strobe, DONE,
                                                                                     tg[23:0] (zero until DONE)
 cb_corr: tap copy on the output mirror's diode (IOUT's output device's twin, cascoded, on from EN)
    │ I_CORR, trimmed as IOUT
    ▼
 cb_taps: P master (wide-swing cascoded diode) ─► source taps 4-7: groups of 1, 2, 4 units ─► TAP4..TAP7
    │ four P units, 400 nA                        (each group's cascode gate from tg, or at VDD)
    ▼
          N master (four wide-swing stacks) ────► sink taps 0-3: groups of 1, 2, 4 units ───► TAP0..TAP3
```

## Pins and conditions of use

| pin | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply |
| IIN_N | current in | 10 uA from the user's reference; the pin sits at 0.63 V (typ), 0.81 V (slow), 0.41 V (fast), so the reference keeps 0.27 V at slow (`nsplit_ratio` pin_v) |
| IIN_P | current out | 10 uA to the user's sink; the pin sits at VDD − V_SG: 0.81 V (typ), 0.63 V (slow), 1.00 V (fast) (`psplit_ratio` pin_v) |
| IOUT | current in | sinks 100 nA from a load at 0.3 to 0.8 V |
| CLK | digital in | 1 MHz, through a kit buffer |
| EN | digital in | high starts the calibration; low resets the logic and turns IOUT off |
| DONE | digital out | high once the trim is set (kit buffer sg13g2_buf_2) |
| TAP0..TAP3 | current in | sink taps: each sinks its code × 100 nA (code 0-7) from its consumer's PMOS diode, the line at 0.3 to 0.8 V |
| TAP4..TAP7 | current out | source taps: each sources its code × 100 nA into its consumer's NMOS diode, the line at 0.3 V to VDD − 0.4 V |
| CFG_CLK | digital in | the taps' serial clock, up to 10 MHz, asynchronous to CLK, through a kit buffer |
| CFG_DATA | digital in | serial data, taken at CFG_CLK's rising edge, through a kit buffer |
| CFG_LOAD | digital in | high at a rising CFG_CLK edge: the taps take the shifted code, through a kit buffer |

- Both input currents must be present, within 1 % of their final values and free of start-up
  transients, before EN rises: the trim is found once, against the currents present then.
- IOUT is valid 3.4 us after DONE rises (3.22 / 3.32 / 3.35 us at typ / slow / fast, `cal`
  valid_us in the CI run of commit 427f471, 1 pF and a kit PMOS diode on IOUT, the time until
  I_OUT stays within 1 % of its final value; 2.94-3.04 us before the tap copy's gate was added
  on the output mirror's diode).
  DONE rises 42.5 cycles after EN.
- A missing input: `inok` (in cb_bias) is high while the two input currents are within a factor
  of about 2 of each other (IIN_P from 4.0-5.0 uA up to 18.4-19.8 uA with IIN_N at 10 uA; IIN_N
  from 5.7-6.0 uA up to 18.8-21.7 uA with IIN_P at 10 uA; `inok_threshold` at five corners,
  `doc/crossings.md`). The currents are nominally equal, so the threshold lies far outside their
  tolerance and the detector's own mismatch, and only an absent or not yet arrived input trips
  it: it does not detect an inaccurate one. It is high 0.52-0.73 us after power-up with both inputs present (`cal`, inok_rise_us), before EN at 5 us. Before DONE, four consecutive low samples of inok
  put the logic in a hold state (preset code, DONE low, IOUT off); the first high sample
  restarts the preset window. After DONE only EN clears the code.
- The design has no feedback amplifier and no self-biased loop: vcas, the only bias, is made of
  the P input's dump current in a diode (the taps' cascode biases vcp and vcn are mirrored from
  it, and their masters are fed by the tap copy), so no stability or start-up row applies. Every
  `cal` run powers up from VDD = 0 and prints `vcas_rise_us`, the time from the P input's arrival to
  vcas at 99 % of its final value: 0.38-0.58 us from power-up at the three corners, and
  1.41 us after IIN_P's 1 us edge when IIN_P arrives 20 us after EN (typ).

## The fan-out taps

Eight taps carry copies of the trimmed I_CORR across the die as currents, each to its consumer's
own diode, so that IR drop between the IP and the consumer does not move them: taps 0-3 sink
(NMOS outputs), taps 4-7 source (PMOS outputs), each its code × 100 nA, code 0 to 7. cb_corr's
tap copy, the twin of IOUT's output device on the output mirror's diode, feeds the P master of
`cells/cb_taps.spice`; four P units feed the N master; each tap is three binary groups (1, 2 and
4 units) of its master's unit under cascodes, a group off with its cascode gate at its rail (no
current, and the masters carry the same gates at every code). The codes come serially
(`rtl/cb_cfg.sv`, beside cb_sar in `rtl/cb_logic.sv`):

| item | what |
|---|---|
| bit order | 24 bits, MSB first: tap 7 bit 2 first, tap 0 bit 0 last; bit 3k+b of the register is tap k's bit b |
| shift | each rising CFG_CLK edge with CFG_LOAD low: the shift register moves up one place and takes CFG_DATA into bit 0 |
| load | a rising CFG_CLK edge with CFG_LOAD high: the tap register takes the shift register; the shift register holds and CFG_DATA is ignored (CFG_LOAD held high loads the same code again) |
| timing | CFG_CLK up to 10 MHz, asynchronous to CLK, free to stop between loads; CFG_DATA and CFG_LOAD change 5 to 70 ns after a rising CFG_CLK edge (the flow's constraints) |
| EN | low clears both registers at once; the first CFG_CLK edge that counts comes 10 ns or more after EN's rise |
| DONE | the groups follow the tap register while DONE is high and are all off while it is low: a code loaded before DONE takes effect at DONE, one loaded after it at its own load edge; keep load edges off the CLK edge at which DONE rises |

Sequence: EN low clears the codes and turns the tap copy off. From the first cycles after EN
(out_en or cal_en high) the copy runs and the masters follow I_CORR through the search, every
group off, so no tap current flows and none reaches the comparator node. At DONE the groups of
the loaded codes turn on.

## Blocks

| block | file | what it is |
|---|---|---|
| cb_nsplit | `cells/cb_nsplit.spice` | N splitter, N = 10, all gates common; two diode-connected cascodes stacked on the input bias cascodes on every drain; the 1:1 copy for the reference twice cascoded, so its drain follows the diode's within 1 mV |
| cb_psplit | `cells/cb_psplit.spice` | P splitter, N = 10; stage-2 cascodes on VSS; its dump makes vcas |
| cb_corr | `cells/cb_corr.spice` | PMOS translinear correlator (236 units W 0.3u L 10u), trim pairs and half pairs steered to the common drain dc or to a dump; dc is an NMOS diode under a diode-connected cascode, whose twins on the output device steer I_CORR to IOUT or to the comparator with its drain at the diode's voltage; the dump the same stack, held up by a 12 nA keeper; a third twin on the diode, under its own cascode on while out_en or cal_en is high, is the tap copy |
| cb_bias | `cells/cb_bias.spice` | vcas from the P dump; inok from both dumps, two current-compare nodes and two kit gates |
| cb_refmirror | `cells/cb_refmirror.spice` | 100:1 PMOS mirror, L 10 um, on only while calibrating |
| cb_cmp | `cells/cb_cmp.spice` | integrating node reset to the mirror's gate, StrongARM, SR latch; dec held low after calibration |
| cb_taps | `cells/cb_taps.spice` | the fan-out taps: wide-swing cascoded P and N masters, eight taps of binary groups under cascodes, a group off with its cascode gate at its rail; cascode biases vcp and vcn mirrored from vcas; not drawn yet (estimated wire loads) |
| cb_logic | `cells/cb_logic.spice`, `rtl/cb_logic.sv` (`rtl/cb_sar.sv`, `rtl/cb_cfg.sv`) | the search and its sequence, and the taps' serial interface, in SystemVerilog, simulated in ngspice through d_cosim (Icarus) with bridges and kit buffers |
| cb_analog, cushion_bias | `cells/cb_analog.spice`, `cells/cushion_bias.spice` | the analog blocks wired; the whole IP with its logic |

Six analog blocks are drawn (below) and every bench of the IP simulates them from their
extracted layouts, the kit's buffers from the kit's own layouts, extracted; cb_taps is simulated
from its schematic.

The search's sequence (every step a whole number of 1 MHz cycles):

| phase | cycles | outputs |
|---|---|---|
| EN low | - | asynchronous reset: code 12, every other output 0, IOUT off; the taps' codes cleared, the tap copy off |
| release | 2 | two-flop synchroniser of EN |
| preset | 10 | code 12, cal_en, out_en, rst; the mirror, copy and comparator settle; the pre-trim I_OUT is read at the end; the tap copy on from here, every tap group off |
| search, each bit from bit 4 | 1 + 4 + 1 | trial bit set with rst (cmp_en, out_en low); integrate I_REF − I_CORR; strobe; the bit is kept if dec on the next edge |
| done | - | kept code, out_en, DONE; the taps' groups at the loaded codes; holds until EN falls |
| hold | - | inok lost before DONE: code 12, DONE low, IOUT off, until inok returns |

## The logic's bench and reset test

`rtl/tb/cb_sar_tb.sv` runs cb_sar against `rtl/tb/cb_analog_model.sv`, the search's analog side
as its equations (I_CORR = K_s·I_A·I_B/(I_A+I_B), I_REF + I_OS integrated from the fall of rst,
dec latched 50 ns after the strobe, held low while cal_en is low), with a 1 MHz clock and inputs
changed 250 ns from an edge. At every rising edge each output is compared with the sequence of
the table above, and every output change away from an edge or EN's fall counts. Cases: each
target code 0-31 with I_OS = +0.3 and -0.3 nA, I_A = I_B placed so that the offset's sign
decides the last bit (the code, DONE at the 43rd edge after EN, I_OUT within half a step of
I_REF + I_OS); EN dropped 1 to 45 edges after its rise (release, preset, each bit's cycles, DONE)
and in HOLD, then a whole search; inok low for 3 samples (no HOLD), 4 and 12 samples (HOLD at the
sixth edge, not the fifth; a whole search once inok returns), low at EN's rise, and low after
DONE (ignored); the clock held high and held low for 20 periods at seven points of the search.
`rtl/tb/cb_sar_reset_tb.sv` starts four copies with every flop unknown (EN low from time zero;
EN high, or high and unknown, with dec and inok at random 0, 1 or x), then six rounds of EN low
with dec and inok at random levels, x among them, and EN high with random inok; once a copy's
EN has been low, an x or z on any output, sampled every 50 ns and at each change, counts.

`rtl/tb/cb_cfg_tb.sv` runs cb_logic (cb_sar and cb_cfg) around the same model and compares tg
with a reference of cb_cfg stepped on the same CFG_CLK edges and gated by a reference DONE (the
43rd clk edge after EN), sampled every 10 ns and 1 ns after each event; every change of tg away
from a CFG_CLK rise, DONE's rise or EN's fall counts. Cases at CFG_CLK 10 MHz unless stated:
17 pattern pairs, the first loaded before DONE (tg zero until DONE, then the code), the second
after it (taking effect at its own load edge); several loads in a row; CFG_LOAD held high over 2
and 5 edges; EN dropped during a load (four ways), at nine points of the search and during a
shift; 30-bit shifts from 10 ns after EN's rise; load edges from 500 ns before to 500 ns after
DONE's edge; CFG_CLK at 1 MHz and stopped for 10 us; a HOLD case. `rtl/tb/cb_logic_reset_tb.sv`
is the reset test of the whole logic: four copies start with every flop unknown, EN and the
inputs (the serial pins among them) at random levels, x among them; once a copy's EN has been
low, an x or z on any output, tg included, counts.

`make logic` (`signoff sim signoff/cushion_bias.toml logic`, `benches/logic.py`) compiles the
three with Icarus and runs them: failures = 0 (bench 0, cfg 0, reset 0) in 593335 checks
(16588, 548422 and 28325), about 2 s of CPU. The planted faults, each applied to a copy of the
tree: `tests/faults/sar_dec_polarity.patch` (the trial bit kept on the wrong polarity of dec)
gave failures = 6218; `tests/faults/cfg_tap_falling_edge.patch` (the tap register loaded on
CFG_CLK's falling edge) gave failures = 226, all in the cfg bench. EN held at 0 by
a declaration alone, with no change from x, leaves the outputs unknown until the first rising
clock edge (a run outside the bench): the clear is written edge-triggered, as a flop's is, so
the reset test drives EN to 0 at time zero.

## The drawn blocks

Six cells, one file each in `layout/` (klayout.db with the kit's PCells; the kit's standard cells
placed from the kit's own layout, not redrawn), on one small module of what they share,
`layout/common.py` (the layout and its PCell and kit-cell calls, vias and via stacks, contact
rows, gate contacts, ties, pins and labels); `layout/draw.py` runs them. `make layout` writes
`build/gds/CELL.gds` (not committed) for each cell whose file changed, `make layout CELLS=a,b`
draws those again, `make layout-png` the picture below (`layout/plot_core.py`), `make margins`
the margins of two kit rules (`layout/rule_margins.py`), `make pex` the extracted netlists.

- cb_nsplit: three rows of W 8u L 8u units on one gate, the diode, the copy, Ma2 and Mf about
  Mf's centre, Mb1 in two halves at the centre row's ends, dummies at the rows' ends; the
  stacked input and copy cascodes (W 200u L 2u) below.
- cb_psplit: three rows of W 16u L 4u units in one well, Mf at the centre, the diode in five
  pairs about it, Ma2 in four pairs, Mb1 in two halves; the stage-2 cascodes in a row below.
- cb_corr: the PMOS core in two mirrored columns of 60 cells, every kind of pair in images
  through the array's centre, dummy rows and columns; below it the steering switches, the trim
  inverters, the output mirror standing (dummy, dump diode, diode, output, tap copy, dummy), the
  four long cascodes (W 1u L 16u: the output's two, the diode's and the dump's) lying in a
  column with the tap copy's cascode in a row above them, the dump's keeper in the steering
  row's well, the tap copy's steering and its cal_en inverter in a row of their own beside it,
  and the I_A turnaround of four stacks a side.
- cb_refmirror: 101 PMOS units W 3u L 10u standing in seven rows of 23, the output unit at the
  centre and the 100 diode units about it, a ring of 60 dummies; well ties in every source gap;
  the copy switch, the gate pull-up and the cal inverter in a band below.
- cb_cmp: the StrongARM mirrored about one axis (the input pair with a dummy outside each input,
  the cross-coupled pairs, the precharge devices), the tail on the axis; the reset switches of
  node and vs on the outer side of each half; the two MIMs over the analog rows; the nine kit
  cells of the gating and the latch in one row above.
- cb_bias: the long compare devices (W 0.15u, L 36u and 72u) each one kit device between
  substrate ties, the vcas diode beside its 18.3 um MIM, the vpn diode and the PMOS compare
  devices in one well, the two kit gates beside them.

Each cell has a sign-off configuration of its own (`signoff/CELL.toml`), which ends SIGNOFF
PASS: zero DRC errors, an LVS match, the extracted netlist simulated at typ, slow and fast on one
row of that block alone, with its next stage as its load and its inputs through source
impedances.

![the six drawn cells](doc/layout_core.png)

| cell | size (um) | own row (extracted), limit | typ | slow | fast | LU.b, farthest N+ from a substrate tie (max 20 um) | least space beside a wide line, M1 / M2 / M3 (um) |
|---|---|---|---|---|---|---|---|
| cb_nsplit | 140.3 × 63.8 | nsplit_ratio, 98-102 | 99.84 | 101.94 | 98.70 | 15.2 um | 0.66 / 0.34 / 0.80 |
| cb_psplit | 95.5 × 40.8 | psplit_ratio, 98-102 | 100.73 | 101.35 | 99.92 | no N+ outside the well | 0.33 / 0.58 / 0.58 |
| cb_corr | 66.3 × 109.5 | corr_kcc, 1.58-2.42 (the trim window less 2 %); corr_kcc_2pct, 1.96-2.04, printed; corr_copy_err, the tap copy against IOUT, ±1 % | 2.016; +0.00004 % | 1.999; −0.000001 % | 2.033; +0.011 % | 10.3 um | 0.45 / none beside / 3.8 |
| cb_refmirror | 84.2 × 98.5 | ref_ratio, I_REF / I_IN against 1/100, ±0.5 % | +0.0004 % | +0.0004 % | −0.0036 % | 0.82 um | 0.31 / 4.0 / none beside |
| cb_cmp | 18.6 × 16.4 | cmp_offset, input-referred offset of I_REF − I_CORR, ±0.3 nA | 0.012 nA | 0.010 nA | 0.012 nA | 7.4 um | 0.335 / none beside / none beside (M5 0.85) |
| cb_bias | 75.3 × 20.0 | inok_margin, each of inok's four thresholds 25-200 % from equal dumps | 72-142 % | 67-152 % | 72-104 % | 2.8 um | 0.52 / none beside / none beside |

The block benches: `nsplit_ratio` and `psplit_ratio` (each output into its next stage's diode),
`corr_kcc` (I_A and I_B 100 nA through 1 GOhm, out into a kit PMOS diode), `refmirror_block`
(10 uA out of the copy pin through 1 GOhm and 1 pF; the output held at vg by the comparator's
reset pair while cb_corr's output mirror, as drawn, sinks 100 nA from it), `cmp_offset` (a binary
search over I_REF − I_CORR of one comparison each, the node's neighbours 100 nA through 1 GOhm,
vg from a kit PMOS diode like the mirror's, the digital inputs through 1 kOhm with 2 ns edges)
and `bias_inok` (the two 0.9 uA dumps through 1 GOhm, vcas loaded by the turnaround cascode,
inok by the logic's input buffer). Printed beside the rows: cb_corr's K_CC within 2 % at every
corner (corr_kcc_2pct); cb_refmirror's I_REF with cal low (ref_off, 0.0008 nA at most); cb_bias's
designed thresholds, a factor of 2 within 25 % (inok_p_low 0.414 / 0.397 / 0.490, missed at slow by its 0.40
bound; the others met) and vcas (0.479 / 0.539 / 0.420 V). `make margins` measures N+ against substrate ties
only; P+ against the well ties is not measured there. The table's figures come from the CI run
below and from `make margins` on commit 2b785d4.

## Results

Figures from `signoff run signoff/cushion_bias.toml` in `.ci/run` on a clean clone of commit
427f471, with the fan-out taps (the prints of each run's folder, and a datasheet written from
that run). The six drawn blocks are simulated from their **extracted
layouts** (capacitance), the kit's buffers from the kit's layouts, extracted, and cb_taps, not
drawn yet, from its schematic with estimated wire loads: signoff's own table reads "met on the
schematic" on the rows whose benches hold cb_taps, and notes "cb_taps: simulated from the SPICE
netlist, with no layout extracted"; the mismatch rows' bench simulates the trim path `cb_trim`
from schematics, as the specification states it. Corners: typ (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 0 C, wcs), fast (ff, 1.32 V, 70 C, bcs). Every row was met (spec: 33 of 33 items) and
the six block configurations ended SIGNOFF PASS; the whole IP's configuration ended SIGNOFF FAIL
on its faults check alone: the tap fault's `tap_dc` run at slow found no operating point at code
7 (`notes/failures.md`). With that fixed, `.ci/run` on a clean clone of commit fbf359b ended
SIGNOFF PASS on all seven configurations (3530 s, exit 0; faults 5 of 5); its figures are these
but tap_inl at slow and fast, 0.078 and 0.63 % (each operating point now from the one before),
and `doc/datasheet.md` is that run's.

| row (lock) | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| iout_cal_typ: I_OUT after trim | 98-102 nA | 100.76 nA | - | - | `cal` |
| iout_cal: I_OUT after trim | 94-106 nA | 100.76 nA | 100.10 nA | 99.84 nA | `cal` |
| iout_pretrim: I_OUT at the preset code 12 | printed | 100.81 nA | 98.60 nA | 103.16 nA | `cal` |
| code kept by the search | printed | 12 | 13 | 10 | `cal` |
| cal_cycles: EN to I_OUT within 1 % | ≤ 64 | 46 | 46 | 46 | `cal` (cushion_bias.settle) |
| idd: VDD incl. the input branch, 20-25 us after DONE, every tap at code 0 | ≤ 25 uA | 23.21 uA | - | - | `cal` |
| emi_100m: DC shift, 50 uA peak at 100 MHz on both inputs (signed; resolution below) | ≤ 15 % (stretch ≤ 5 %) | −0.0004 % | +0.0001 % | +0.0059 % | `emi` (cushion_bias.emi) |
| swing: I_OUT change, IOUT 0.3 to 0.8 V | < 2 % | - | 0.97 % | - | `swing` |
| mc_trim: error after trim, 3σ over 40 seeds | ±8 % | −3.17 % to +2.89 % (3σ about the mean) | - | - | `mc` |
| emi_1g_model: DC shift at 1 GHz, model (stretch) | ≤ 15 % | 0.00051 % | 0.00086 % | 0.0025 % | `model` (see Model) |
| model_agree: model against transistors at 100 MHz | ≤ 3 % of I_OUT | 0.0078 | 0.0103 | 0.0144 | `model` (see Model) |
| logic_bench: failures of the logic's benches and reset test, cb_cfg included | 0 | 0 | - | - | `logic` |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | 8.58 ns, 0.0726 ns, 0 | | | `flow` (its own slow and fast corners; see below) |

emi_100m's resolution: the same point under the numerical settings of `make model-range`
(`doc/model_range.md`, on the tree of commit 5f88779, before the taps) agrees within 0.005 % of
I_OUT at typ and slow (trapezoidal −0.0013 / +0.0001 %, gear −0.0044 / −0.0037 %), and spans
−0.0013 to +0.0038 % at fast; `emi` averages other windows than those runs, hence its own
figures. At 100 MHz the shift is zero within
0.005 % of I_OUT at every corner.

The project's own rows (`signoff/cushion_bias.toml`, same run):

| row | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| ref_ratio: I_REF / I_IN against 1/100 | ±0.5 % | +0.002 % | −0.051 % | +0.048 % | `refmirror` |
| trim_headroom: further pre-trim error of either sign that a code still corrects | ≥ 15 % | 22.3 % | 21.4 % | 20.0 % | `window` |
| window_low, window_high: the pre-trim errors that codes 31 and 0 correct | printed | −22.9 %, +23.0 % | −22.9 %, +23.0 % | −22.8 %, +23.1 % | `window` |
| trim_step_max: cb_corr's largest trim step, in nominal steps | ≤ 1.5 | 1.00 | 1.00 | 1.03 | `model`, core_mhz = 0 |
| trim_dnl: cb_corr's worst step error, in nominal steps | ≤ 0.5 | 0.007 | 0.003 | 0.110 | `model`, core_mhz = 0 |
| model_lf: model against transistors at 10 MHz, over max(0.05 % of I_OUT, 25 % of the transistors' shift) | ≤ 1 | 0.019 | 0.093 | 0.875 | `model`, core_mhz = 10 |
| late_p_iout: IIN_P arriving 20 us after EN, I_OUT after DONE | 94-106 nA | 100.76 nA | 100.10 nA | 99.84 nA | `cal`, p_late = 20u, pull = 50u |
| late_p_inok: IIN_P's edge to inok high | ≤ 10 us | 1.29 us | 1.30 us | 1.37 us | `cal`, p_late = 20u, pull = 50u |
| no_n_done: IIN_N absent, DONE from EN on | ≤ 0.1 V | 64 nV | 3.3 nV | 2.7 uV | `cal_no_n` |
| no_n_iout: IIN_N absent, I_OUT 50-60 us (IOUT off in the hold state) | printed | 0.063 nA | 0.0069 nA | 0.84 nA | `cal_no_n` |
| pull_code: 50 uA for 25 ns out of IIN_N after DONE, code moves | 0 | 0 | 0 | 0 | `cal`, p_late = 20u, pull = 50u |
| pull_done: least level of DONE after the pull | ≥ 0.95 V | 1.20 V | 1.08 V | 1.32 V | `cal`, p_late = 20u, pull = 50u |
| pull_back: I_OUT 5-10 us after the pull against the 5 us before it | ±1 % | +0.0009 % | +0.0006 % | −0.0024 % | `cal`, p_late = 20u, pull = 50u |
| pull_settle: the pull to I_OUT within 1 % | printed | 2.44 us | 2.37 us | 2.61 us | `cal`, p_late = 20u, pull = 50u |

The fan-out taps' rows (the project's own, same run; `tap_dc`, `tap_swing` and `tap_cross` hold
cb_analog as after DONE with the groups' enables as levels through 1 kOhm, `taps` runs the whole
IP and loads its codes through the serial pins, `mc` reads taps 0 and 4 at code 1 at the code
each seed keeps):

| row | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| tap_ratio: every tap at code 1 against I_OUT, trim codes 6, 12 and 14 | ±3 % | −0.69 % | −0.46 % | −1.39 % | `tap_dc` |
| tap_inl: every tap at codes 1 to 7 against code × its code-1 current | ±2 % | +0.17 % | +0.08 % | +0.63 % | `tap_dc` |
| tap_monotonic: steps that do not rise | 0 | 0 | 0 | 0 | `tap_dc` |
| tap_off: a tap at code 0 | printed | 0.011 nA | 0.0013 nA | 0.22 nA | `tap_dc` |
| tap_swing: change over the line's range, codes 1 and 7 | < 2 % | - | 0.56 % | - | `tap_swing` |
| tap_mc_sink, tap_mc_source: tap 0, tap 4 at code 1 after trim against 100 nA, 3σ over 40 seeds | ±8 % | −7.44 % to +5.96 %; −6.90 % to +5.42 % | - | - | `mc` |
| tap_off_search: codes loaded during the search, the largest tap current before DONE | ≤ 1 nA | 0.079 nA | 0.053 nA | 0.25 nA | `taps` |
| tap_settle: DONE, and a load edge, to every tap within 1 % | ≤ 20 us | 14.5 us | 14.1 us | 15.3 us | `taps` |
| tap_pattern: every tap at its loaded code against code × I_OUT | printed | −0.61 % | −0.40 % | −1.09 % | `taps` |
| tap_step: one tap 0 to 7, the larger change of I_OUT and the other taps | ±0.5 % | −0.017 % | −0.035 % | +0.053 % | `taps` |
| tap_idd: supply, every tap at code 7 | printed | 28.83 uA | - | - | `taps` |
| tap_cross: 50 uA at 100 MHz on tap 0's line, the largest shift of I_OUT, tap 1 and tap 4 | ≤ 1 % | 0.00019 % | 0.00041 % | 0.00045 % | `tap_cross` |
| tap_cross_aggressor: tap 0's own shift | printed | +1.91 % | −4.04 % | −9.18 % | `tap_cross` |

The taps bench loads pattern A (taps 0-7: 1, 4, 6, 3, 7, 0, 2, 5) at 20 us, during the search,
B (5, 0, 3, 6, 1, 7, 4, 2) at 85 us, C (B with tap 1 at 7) at 110 us and D (every tap at 7) at
135 us, each as 24 bits at 10 MHz and a load edge (`benches/taps.vec`, written by
`benches/taps_vectors.py`). The settling is read at the consumers (the current into each
consumer's diode), for the taps of non-zero code: a tap turned to 0 is off at once, and its
consumer's diode then discharges its 1 pF as C n U_T / t. tap_step holds the settled change
only: while a group turns on, its unit's channel charge kicks its master's bus, and the other
taps of that side swing for a few microseconds (tap 1 stepped 0 to 7 at typ: sink tap 3 at code
6 dips from 602 to 436 nA, −28 %, and is back within 1 % inside the 25 us window; read from the
`taps.txt` of the CI run of fbf359b). No row holds that peak. tap_mc holds within 8 % with little
margin at the sink. Its terms were not taken apart in this run: the taps' own devices gave
1.13-1.24 % σ (sink) and 1.01 % (source) at code 1 against an ideal copy in the block's
mismatch run (`benches/tap_block.sp`'s circuit, 200 seeds at typ, outside CI); the rest is
I_OUT's error after trim and the copy's mismatch against IOUT's output device (W 3u L 10u
each).

The late input and the pull share one run a corner: IIN_P arrives 20 us after EN, the search
runs once inok is high, and 70 us after the input's arrival 50 uA is drawn from IIN_N for 25 ns;
the run ends 10 us after the pull. In it the search keeps the same code as the plain `cal` run at
every corner (12, 13, 10), and DONE rises 63.5 cycles after EN. The window's figures come from
I_OUT at all 32 codes as after DONE (`benches/window.sp`); the headroom is the least of
window_high − e and e − window_low for the pre-trim error e at each corner (+0.8 %, −1.4 %,
+3.2 %). Before cb_corr's output drain was made to follow its diode, e was +3.1 %, −2.1 % and
+10.0 %, and the headroom at fast 11.5 % (`notes/failures.md`).

At DONE the output cascode's gate steps from VSS to the core's drain dc, W 1u L 16u of gate
charged from the node that carries I_CORR: dc and the mirror's diode dip, and I_OUT falls by
41 / 46 / 33 % (typ / slow / fast) about 0.2 us after DONE and is back within 1 % by 2.9-3.0 us (`cal` valid_us 2.94 /
3.04 / 3.02 us at typ / slow / fast; the dip read outside CI from the CI run's `cal.txt` at
each corner; both in the run of commit 522d0a8, before the taps: with the tap copy's gate on
the diode, valid_us is 3.22 / 3.32 / 3.35 us, the dip not read again). With the cascodes' gates on vcas (L 2u) the dip had been 13 % and IOUT valid after
2.3-2.5 us; the copy branch switching off with cal_en still adds its own dip, as before (g of
cb_nsplit dips as the copy's cascodes lose their gate charge). The gate's step also couples a
reverse spike into IOUT, under 100 ns: −2.34 / −1.87 / −2.48 fC (`done_rev_fc`), 2.5 mV on the
1 pF load at most.

Each splitter alone under 50 uA peak at 100 MHz, with the reference mirror and comparator as after
DONE (`emi_n`, `emi_p`; `make emi-paths CORNER=typ` on the tree of commit 5f88779): the signed
shift of its 100 nA output into cb_corr, trapezoidal at reltol 1e-6 and again at gear (the same
tolerance), their difference as the figure's floor, and the pin's ripple (peak to peak, and its
amplitude in U_T):

| path | trapezoidal | gear | floor | pin's ripple |
|---|---|---|---|---|
| N (cb_nsplit) | +0.046 % | +0.105 % | 0.059 % | 44.3 mV (0.86 U_T) |
| P (cb_psplit) | −0.045 % | +0.002 % | 0.047 % | 27.9 mV (0.54 U_T) |

Neither path's shift at 100 MHz is resolved: each lies within its floor. The splitters' outputs
ripple by 100 % and more; the absolute tolerances that resolve a splitter alone (1e-15 A,
1e-17 C, 1e-8 V) stopped the whole core's run with too small a time step (a run outside the
project's targets). The core's I_OUT is resolved far better, within 0.005 % of I_OUT at 100 MHz
(`doc/model_range.md`). Where each path's sign comes from is taken apart at 3 and 10 MHz, where
the shifts stand above the floor, in `doc/emi_mechanisms.md`.

The design review's findings, their runs and figures are in `doc/design_review.rst`; the
crossings of the ranges in `doc/crossings.md` (`make crossings`); design failures in
`notes/failures.md`; what is open in `signoff/pending`.

## The search logic's flow

`flow/run.sh WORK` takes `rtl/cb_logic.sv` (cb_sar and cb_cfg) through the stock OpenROAD-flow-scripts flow on
ihp-sg13g2 (`flow/config.mk`, `flow/constraint.sdc`), synthesis to routing and finishing, into
WORK (the flow's WORK_HOME); `make flow` runs it as the command bench `flow` into
`$SIGNOFF_DIR/orfs` and reads the flow's reports (`cushion_bias/flow.py`). The flow loads both
kit corners in every step and repairs against both: slow (`sg13g2_stdcell_slow_1p08V_125C`) and
fast (`sg13g2_stdcell_fast_1p32V_m40C`), 5 % derate early and late on cells and nets, RCX
parasitics of the routed layout. Clocks 1 MHz on clk and 10 MHz on cfg_clk, asynchronous to
each other (no flop of one samples the other; they meet only in tg's AND gates); en, dec and
inok are asynchronous, each bounded at 10 ns into its first register with no hold check (en
clears cb_cfg's registers too, launched by both clocks); cfg_data and cfg_load change 5 to 70 ns
after a rising cfg_clk edge; cb_sar's outputs and tg 20 % of the period before the next edge of
each clock into a kit buffer's load (5 fF); inputs driven by sg13g2_buf_1. Die 171.8 × 177.7 um,
core 131.5 × 132.3 um. Each of the 24 tg outputs in the routed netlist is one and2 of a tap flop
and the buffered done flop.

| figure | value | what it is |
|---|---|---|
| setup_slack_ns | 8.58 ns (slow; fast 9.45) | least over both corners; the 10 ns bound on the asynchronous inputs sets it |
| hold_slack_ns | 0.0726 ns (fast; slow 0.241) | least over both corners |
| violations | 0 | detailed-routing DRC violations + antenna-violating nets + unrouted signal nets |
| cells | 384 | standard cells, fill not counted (the platform has no tap cells) |
| area_um2 | 7145 um² | the standard cells' area in the core (17400 um², 41 %) |
| die_um2 | 30529 um² | the die |

The figures of the CI run of commit 427f471 (`flow` row values; the corners' split from
`signoff sim signoff/cushion_bias.toml flow` with NUM_CORES=2, run twice with the same
figures). Before cb_cfg (cb_sar alone): 228 cells, 3395 um² on a 20804 um² die.

## Model

`model/cushion_bias.va` (OpenVAF, `make model` writes `build/model/cushion_bias.osdi`; ngspice
loads it with `pre_osdi`) is the core's law from the technique's Sections 3 and 4 with a node for
each mechanism that rectifies a wave on the inputs (`doc/emi_mechanisms.md`):

- N input: the pin v1, the input cascodes' common gate cg (v2) and the units' gate g (v3); each
  step an EKV law, I = I_S ln²(1 + e^((v − V_T)/(2 n U_T))); C1, C2, C3 from each node to VSS
  and C12, C23 across the two input cascodes. I_B = I3 / K_N · (1 + ε_N).
- P input: one EKV law from VDD to the pin, the pin's C_P, and one pole f_oP on the way out.
  I_A = I_P / K_P · (1 + ε_P).
- Beyond a rail: I_J = I_SJ (e^(v/(n_J U_T)) − 1), v the pin's excess over its rail.
- Each splitter's own term: ε_X = a_X · r_X, r_X the RMS of the pin's ripple in U_T through a
  first-order high-pass at twice the pin's pole, its square averaged at 1 MHz.
- The correlator: its turnaround diode ia and its outer diodes pa and ibn as nodes,
  C n U_T dw/dt = i − I_0 e^w, and I_OUT = K_CC(code) · u_A u_B / (u_A + u_B),
  K_CC(code) = K_CC(12) + s · (code − 12).

A sub-threshold device whose gate carries a sinusoidal ripple of amplitude v about its mean
passes I_0(v/(n U_T)) times its current on average (I_0 the modified Bessel function). The
model's devices are these exponential laws in time, not their averages: the pins and the outer
diodes rectify by that law as the simulator integrates them, at any ripple, where the
quadratic law of the model before this one (ε ∝ v²) held only below 1-2 U_T.

The command bench `model` (`benches/model.py`) takes every parameter from block runs at its
corner, never from the core run that it is compared with: each splitter with its next stage as
its load, DC (K_X, the pin's voltage, the EKV laws from a sweep of the pin current 0.5-150 uA, the
conduction beyond the rail from the pin held 0.5-0.8 V beyond it, fitted through 0.7 and 0.8 V),
AC (the N ladder's capacitances fitted to the pin's admittance and the output's transfer at
1-10 MHz; C_P and f_oP at 10 MHz), and one transient with 50 uA peak at 10 MHz on the pin (a_X
from the output's signed shift and r_X); cb_corr's DC runs at all 32 codes (K_CC(12), the step)
and its nodes' slope and capacitance (`benches/corr_kcc.sp`'s circuit). It then runs the model at
10 MHz, 100 MHz and 1 GHz, and the transistor core (`benches/emi.sp`'s circuit, trapezoidal at
reltol 1e-6) at 100 MHz, or at 10 MHz with `core_mhz = 10` (model_lf), or not at all with
`core_mhz = 0` (the trim rows). From the CI run of commit 522d0a8 (`model` at each corner,
every block extracted):

| figure | typ | slow | fast |
|---|---|---|---|
| 10 MHz, 50 uA: model, transistors (core_mhz = 10) | −0.0498 %, −0.0493 % | −0.0597 %, −0.0654 % | +0.151 %, +0.193 % |
| model_lf (≤ 1) | 0.012 | 0.113 | 0.849 |
| 100 MHz, 50 uA: model, transistors | −0.0099 %, −0.0013 % | −0.0111 %, +0.0001 % | +0.0192 %, +0.0038 % |
| model_agree (≤ 3 % of I_OUT) | 0.0086 | 0.0112 | 0.0154 |
| emi_1g_model: model at 1 GHz (signed) | −0.00051 % | −0.00085 % | +0.0025 % |

Its block figures at each corner, from the same block decks run by `make model-range` (every
block extracted; the CI run's `model` wrote the same parameters, `params.json` of each run):

| figure | typ | slow | fast |
|---|---|---|---|
| K_N, K_P (DC) | 99.54, 100.73 | 101.46, 101.35 | 97.72, 99.92 |
| pins at 10 uA: IIN_N, IIN_P | 0.625 V, 0.806 V | 0.806 V, 0.626 V | 0.406 V, 1.002 V |
| N node: R, pole (AC) | 13.4 kΩ, 4.63 MHz | 12.3 kΩ, 5.15 MHz | 15.2 kΩ, 4.08 MHz |
| N ladder: C1, C2, C3, C12, C23 (pF) | 0.0, 14.6, 8.7, 2.9, 17.2 | 0.0, 16.2, 5.1, 2.9, 13.0 | 0.0, 20.1, 0.0, 3.0, 2.4 |
| P node: R, pole; C_P; f_oP | 5.39 kΩ, 6.30 MHz; 4.87 pF; 16.8 MHz | 5.08 kΩ, 6.77 MHz; 4.83 pF; 16.7 MHz | 5.90 kΩ, 5.69 MHz; 4.92 pF; 16.9 MHz |
| beyond the rail: n_J N, P; current 0.8 V beyond, N, P | 1.22, 1.05; 186 uA, 64 uA | 1.17, 1.04; 36 uA, 9 uA | 1.16, 1.04; 1502 uA, 816 uA |
| N block, 10 MHz: shift, r_N, a_N | +0.240 %, 3.76 U_T, 6.39e-04 | +0.137 %, 3.90 U_T, 3.50e-04 | +0.700 %, 3.53 U_T, 1.98e-03 |
| P block, 10 MHz: shift, r_P, a_P | -0.393 %, 2.44 U_T, -1.61e-03 | -0.301 %, 2.62 U_T, -1.15e-03 | -0.456 %, 2.21 U_T, -2.06e-03 |
| cb_corr: C of ia, pa, ibn (pF); n | 1.54, 2.07, 1.29; 2.08, 1.55, 1.57 | 1.52, 2.09, 1.28; 2.13, 1.59, 1.61 | 1.57, 2.03, 1.30; 2.05, 1.51, 1.53 |
| K_CC(12), step | 2.016, 1.56 % | 1.999, 1.56 % | 2.036, 1.56 % |

cb_nsplit's transient moves its output +0.24 % at typ where the whole core with IIN_N alone
moves the N path +0.29 % (`doc/emi_mechanisms.md`): the block with its next stage as its load
carries most of the path's own term. The ladder's fit leaves C1 (and C3 at fast) at zero: the
pin's 1 pF and the capacitance across the cascodes carry the admittance there.

## The model against converged transistors

`make model-range` (`benches/model_range.py`, outside CI) runs the transistor core at seven
frequencies from 1 MHz to 1 GHz (50 uA peak on both inputs) and at 100 MHz with 20 and 100 uA,
each point under five numerical settings (`benches/emi_converge.py`: gear at reltol 1e-4, the
sign-off's own; gear at 1e-5; trapezoidal at 1e-6; gear at 1e-6; gear at 1e-6 with the step
halved) at typ, and trapezoidal and gear at 1e-6 at slow and fast. A point is kept as the
circuit's figure when its fine settings are settled and agree within max(20 % of the figure,
0.005 % of I_OUT); otherwise their spread is printed as the simulator's floor.
`doc/model_range.md` holds every run with its command, its time and its last windows, and the
model at the same points; `doc/model_range.csv` also the model's sweep from 1 MHz to 3 GHz and
the model's 1 % amplitudes. Model and converged transistors at 50 uA (run on the tree of commit
5f88779), each cell the model, the transistors and in brackets the difference over
model_lf's tolerance, max(0.05 % of I_OUT, 25 % of the transistors' shift):

| frequency | typ: model, transistors | slow | fast |
|---|---|---|---|
| 1 MHz | +48.6 %, +42.5 % (0.58) | +41.1 %, +45.2 % (0.36) | +59.8 %, +38.3 % (2.24, missed) |
| 3 MHz | -0.191 %, -0.318 % (1.59, missed) | -0.250 %, -0.144 % (2.12, missed) | +2.24 %, -0.389 % (27.05, missed) |
| 10 MHz | -0.0498 %, -0.0493 % (0.01) | -0.0597 %, -0.0654 % (0.11) | +0.151 %, +0.193 % (0.85) |
| 30 MHz | -0.0309 %, -0.0253 % (0.11) | -0.0342 %, -0.0166 % (0.35) | +0.0588 %, +0.0708 % (0.24) |
| 100 MHz | -0.0099 %, -0.0013 % (0.17) | -0.0111 %, +0.0001 % (0.22) | +0.0192 %, floor -0.0013 to +0.0038 % (0.31) |
| 300 MHz | -0.0026 %, floor -0.0034 to +0.0073 % (0.20) | -0.0028 %, floor -0.0094 to +0.0177 % (0.41) | +0.0073 %, +0.0087 % (0.03) |
| 1 GHz | -0.0005 %, floor -0.0092 to +0.0359 % (0.20) | -0.0008 %, +0.0088 % (0.19) | +0.0025 %, +0.0057 % (0.06) |

From 10 MHz to 1 GHz the model lies within the tolerance at every corner; at 100 MHz, typ, also
with 20 uA (−0.0040 against +0.0002 %, 0.08) and 100 uA (−0.0196 % against a floor of −0.022 to
−0.010 %, 0.20). Above 100 MHz no shift stands clear of the floor (0.01-0.04 %; at 1 GHz, typ,
trapezoidal +0.0093 %, gear −0.0092 %, gear with the step halved +0.0359 %, gear at reltol 1e-4
+0.104 %): emi_1g_model's −0.0005 % at typ stands beside a transistor core that reads zero
within 0.04 % of I_OUT, and nothing above 100 MHz rectifies that the runs resolve
(`doc/emi_mechanisms.md`). Missed, and in `signoff/pending`: 3 MHz at every corner, where the
pins swing by 15-22 U_T and the correlator's product of the paths' ripple carries most of the
shift,
and 1 MHz at fast, where the pins are driven 0.8 V beyond the rails; and every amplitude far
above 50 uA: the model reaches 1 % at 15 uA (1 MHz), 171 uA (10 MHz) and 501 uA (30 MHz) at
typ, where the transistors shift −0.75, +19.3 and +41.5 % (the splitters' own terms are fitted
at 50 uA as a law linear in the ripple, and grow about as its square). The model is stated for
10 MHz to 1 GHz at 50 uA (at 100 MHz from 20 to 100 uA); the datasheet states no immunity
envelope.

## Set-up

Tools on the machine: ngspice (with d_cosim, OSDI and Icarus Verilog's libvvp), Icarus Verilog,
OpenVAF, OpenROAD and Yosys with OpenROAD-flow-scripts at `$FLOW_HOME` (its ihp-sg13g2 platform),
GNU make and time, KLayout, Python 3 with NumPy, matplotlib, PyYAML, pytest and the klayout
module, the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off tool,
which the project needs and does not contain. `signoff run` prints a last line; only
**SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`).

    make sim CORNER=typ      # the whole circuit at transistor level, calibrating itself, then its taps
    make test                # the project's tests (pytest)

`make sim` runs the benches `cal` (the calibration: the code and I_OUT before and after trim,
the cycles, the supply) and `taps` (the calibration again, then the taps' codes loaded through
the serial pins and every tap read at its code), side by side. On a fresh clone it first builds
what its runs need: the logic for d_cosim (Icarus) and the six drawn cells' layouts; signoff
extracts them. Every target that simulates
does the same, `model-range` and `signoff` also compile the model (`tests/test_make.py` runs
`make -n` of each in a fresh clone and fails where a needed build step is missing).

Other targets: `make cal CORNER=slow` (code and I_OUT before and after trim), `make taps` (the
taps' DC runs, their output range and pickup on a tap's line), `make emi AMP=50u
FREQ=100meg`, `make emi-paths`, `make swing`, `make mc SEEDS=40`, `make review` (the design
review's block runs), `make logic` (the logic's bench and reset test), `make flow` (the search
logic through the stock OpenROAD flow, NUM_CORES=4 unless set), `make model` (the Verilog-A
model, compiled), `make model-range` (the model against converged transistor points and its 1 %
amplitudes, outside CI, hours), `make emi-mechanisms` (which node rectifies the wave,
outside CI), `make layout` (the six drawn cells into `build/gds`, one GDS a cell; `CELLS=cb_nsplit,cb_cmp`
draws those again), `make pex` (`signoff extract` of the six), `make margins`, `make
layout-png`, `make crossings` (outside CI), `make signoff` (every configuration, one after
another) and `make datasheet` (`doc/datasheet.md` and its plots from the last sign-off run).

CI is `.ci/run`: it installs what it uses, builds the logic, the six layouts and the model, runs
`make test`, then `signoff run` on every configuration (the six drawn blocks' own beside the
whole IP's, side by side), then `make datasheet`, and prints `signoff/pending`. The run of
commit 427f471 on a clean clone, with only the lock beside it and an empty HOME, took 4583 s
(76 min) wall on 8 cores, a `make sim CORNER=typ` of another fresh clone (36 min) and, for its
first 12 min, two single-corner runs beside it: the whole IP's rows 4267 s, its faults 261 s,
the six block configurations beside it; no bench was shortened for it. The taps add the whole
IP's `taps` run (160 us, about 25 min a corner beside the rest) and `tap_cross` (about 12 min a
corner); the run of commit 522d0a8, before the taps, took 3004 s. The longest runs are the model
bench's and `emi`'s transistor cores at trapezoidal, reltol 1e-6 (at 10 and 100 MHz, each
corner; `emi` about 16 min a corner alone); the run of commit 201a944, before they took that
setting, took 1137 s.

## Repository

`cells/` subcircuits · `rtl/` SystemVerilog (`rtl/tb/` the logic's benches) · `model/` the
Verilog-A model · `flow/` the logic's OpenROAD flow · `layout/` one file a drawn cell, their
common module and runner, the rule margins and the picture · `benches/` decks and command benches (mismatch, model, logic, the
crossings and the model's range) · `cushion_bias/` Python measurements · `tests/` pytest
(`tests/cases/`, `tests/faults/`) · `signoff/` configurations (the models configuration, one a
drawn block, the crossings'), the lock's copy, `pending` · `doc/` the datasheet and its plots
(`make_datasheet.py` writes them), the design review (`design_review.rst`), the crossings, the
model's range, the layout picture · `notes/failures.md`.
