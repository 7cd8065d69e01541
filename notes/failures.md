# Design failures: cause and fix

Each entry is a failure met in a simulation of this project, with the run that showed it.

## cb_nsplit: Mf 17 % low against Ma2 (subthreshold DIBL)
- Seen: DC run of the first N splitter (units W 8u L 4u, stage-2 drains on VDD and on the
  correlator's turnaround at 0.6-0.8 V): Mf carried 90 nA at typ and 82 nA at slow instead of
  100 nA.
- Cause: the kit's lv NMOS at L = 4 um shows gds/I = 0.47/V in weak inversion; Ma2's drain sat
  0.4-0.5 V above Mf's.
- Fix: cascodes on both stage-2 drains, biased from the input pin, at the density of a stacked
  input cascode, so that every drain of the splitter sits at the diode's own drain voltage; and
  units of L 8u. Mf then carried 100.1 / 98.0 / 100.9 nA at typ / slow / fast.

## cb_nsplit: the copy for the reference mirror 0.6-1.2 % high
- Seen: DC run of cb_nsplit with cb_refmirror (L 4u units): I_REF / I_IN x 100 was 1.006 at typ
  and 1.012 at fast, with the copy's drain 10-18 mV above the diode's.
- Cause: the same DIBL, on the few millivolts the matched cascodes leave between the two drains.
- Fix: units of L 8u (DIBL about halved): 1.004 at typ, 1.000 at slow, 1.008 at fast. The fast
  corner is still above R3's 0.5 % and stays open with the corners.

## cb_psplit: the pin at 0.15 V at slow with a stacked input cascode
- Seen: DC run of a P splitter built like the N one: the IIN_P pin sat at 0.154 V at slow, too low
  for the user's sink.
- Cause: two PMOS V_SG of 0.45-0.47 V each under 1.08 V.
- Fix: the kit's lv PMOS at L = 4 um moved the ratio by under 0.1 % with its drains 0.35 V apart
  (DC run at typ, slow and fast with the stage-2 cascode gates on VSS and no input cascode), so
  the P input is the diode alone (pin at 0.63 V at slow) and the stage-2 cascodes keep their
  gates on VSS.

## cb_corr: an NMOS translinear core 17 % high at fast
- Seen: DC run of the correlator with NMOS outer diodes and middle pairs (units W 0.15u L 10u,
  separate instances): K_CC gave 117 nA for 100 nA at fast, 70 C; the outer diodes sat at 56 mV.
- Cause: the kit's lv NMOS at a few nA sits near V_GS = 0 at fast and 70 C whatever its width
  (3 nA in W 0.15-1u, L 10u: 47-63 mV), below 4 U_T, so the diodes leave saturation and the
  product law fails. A first test with fingered devices (ng = 8) had hidden it: a finger of
  1.2 um is not a 0.15 um unit.
- Fix: a PMOS translinear core (V_SG 0.24 V at fast), an NMOS 1:1 turnaround for I_A of four long
  stacks, and an NMOS 1:1 output mirror under the steered cascodes. K_CC with ideal inputs then
  stayed within 2.00-2.02 at typ, slow and fast.

## cb_corr: output device at the edge of saturation
- Seen: DC sweep of vcas with the output mirror at W/L 0.1: I_OUT moved 1.6 % for 10 mV of the
  output device's drain near 0.2 V.
- Cause: at 1 uA/sq the device is in moderate inversion, with V_DSsat near the 0.2 V that the
  0.3 V output compliance leaves it.
- Fix: W/L 0.3 (weak inversion, V_DSsat near 4 U_T). The swing row then read 0.80 % at slow.

## cb_corr: I_A turnaround copy 4-7 % high
- Seen: DC run of the core: the turnaround's copy (drain on the outer diode A at 0.67-1.07 V)
  carried 105.6 / 102.4 / 107.4 nA for 100 nA at typ / slow / fast.
- Cause: DIBL of the stack's top device against the diode's 0.2-0.3 V.
- Fix: a cascode on vcas on the copy, which holds its drain near 0.2 V: 99.1 / 97.6 / 101.0 nA.

## cb_logic: every clock edge counted twice in the co-simulation
- Seen: the first hook-up run of the search logic had cal_en at edge 2 instead of 3, strobes
  3 us apart instead of 6, and DONE at 22.5 us instead of 43.5 us.
- Cause: adc_bridge gives UNKNOWN while its input is between in_low and in_high, and the Icarus
  shim passes it on as x; 0 -> x -> 1 is two posedge events in Verilog.
- Fix: the d_cosim wrapper holds each input bit at its last 0 or 1 through x or z (a Schmitt
  trigger at 0.3 / 0.7 VDD). After the fix the timing matched the sequence exactly.

## cushion_bias (Python): test inputs that could not fail
- Seen, while writing the tests of the measurements: argparse read `--start -1e-6` as an unknown
  option; a last row cut inside a number still read as a valid number; a time-weighted-mean test
  whose values gave the same plain and weighted mean.
- Fix: a negative-number pattern in the command-line parser; every line must end with an end of
  line; test values changed so that the two means differ.

## cb_cmp: 1.8 nA of offset when node is compared with vg itself
- Seen: cmp_offset run of the first comparator, whose StrongARM compared node with vg directly:
  the decision flipped at 1.81 nA of I_REF - I_CORR, more than a trim step (1.56 nA).
- Cause: the reset switch's charge when rst falls and the StrongARM's kickback land on node
  (about 70 fF) alone; vg is the 100:1 mirror's gate, tens of pF, and does not move.
- Fix: a second input vs, a sample of vg on a matched MIM reset by an equal switch, so that both
  inputs take the same charge. The offset then fell to about 0.02 nA at typ.

## cb_cmp: offset spread of 0.13 nA with a strong StrongARM tail
- Seen: cmp_offset under mismatch with a tail switch of minimum length: sigma of the offset
  0.134 nA, about a tenth of a step and most of the comparator's share of the trim budget.
- Cause: a strong tail puts the input pair in strong inversion at once, where its threshold
  mismatch and the regenerating devices' imbalance weigh most.
- Fix: a weak tail (0.3/4 um, about 6 uA), so the pair starts in moderate inversion and
  integrates longer before regeneration: sigma about 0.06 nA.

## cmp_offset bench: a search vector lost between runs
- Seen: the binary search of the offset bench stopped with an unknown vector after its second
  transient run.
- Cause: ngspice drops the vectors of a control block's `let` when a new analysis makes a new
  current plot.
- Fix: the search bounds are kept in `set` variables, which outlive the plots.

## cb_nsplit: the reference copy 0.8 % high at fast
- Seen: refmirror bench, I_REF / I_IN 0.87 % above 1/100 at fast (0.43 % typ); cb_nsplit's
  copy drain cx 17 mV above the diode's drain g.
- Cause: the input cascode is diode-connected, its V_DS only its V_GS (0.11 V at ff 70 C),
  while the copy's cascode has 0.8 V across it; its DIBL moves its source, and the copy's units
  see 17 mV more V_DS. Longer or denser cascodes left 12 mV (DC runs of L 2-8 um, W/L 7-100).
- Fix: a second diode-connected cascode stacked on the input, its twin on the copy: the copy's
  lower cascode now sees the input cascode's own V_DS. I_REF / I_IN error +0.13 % (fast),
  +0.03 % (typ), -0.06 % (slow); the pin rises by one V_GS (0.81 V at slow).

## cal bench: no operating point with IIN_P absent
- Seen: the case with IIN_P arriving 20 us after EN stopped at the operating point (NaN on every
  node, gmin and source stepping failed), while the analog core alone with IIN_P at 0 converged.
- Cause: not found in the devices; the whole IP with its logic and one input at zero current
  gave ngspice no operating point from a full supply.
- Fix: every cal run powers up, VDD rising from 0 in 1 us at t = 0, as a chip does; the
  operating point at zero supply is trivial. The normal case kept its figures (100.14 nA, code 10).

## cb_corr: trim pairs' floating drains bias the search after extraction
- Seen: cal at typ with the drawn core extracted: code 7 and I_OUT 95.5 nA, where the schematic
  gave code 10 and 100.1 nA. A code step on the extracted correlator alone: I_CORR over the
  4 us integration 0.57 % (bit 4) and 1.26 % (bit 3) above its settled value (schematic
  0.31 / 0.14 %).
- Cause: an off pair's drain switch left its drain and middle node floating up towards VDD;
  switched on, they dumped their charge into d and recovered over microseconds, more so with the
  extracted wiring of the y tracks.
- Fix: each pair's drain is steered, to d or to VSS, so an off pair keeps its current and its
  middle node. The schematic's step error fell to -0.008 / -0.004 %.

## cb_corr: K_CC at code 12 above 2.00 at typ and fast
- Seen: corr_kcc, the block's own bench, extracted and schematic alike: 2.065 (typ), 1.985
  (slow), 2.208 (fast), against a first row of 1.96-2.04 set before the block was measured.
- Cause: the output mirror's drain e sits 44 mV (typ) to 125 mV (fast) above its diode's d,
  0.55 % per 10 mV at W 3u L 10u in weak inversion; the middle pairs' drains at d see more V_SD
  than the outer diodes (+0.6 to +3 %).
- Fix: none in the circuit yet; the trim takes the offset (pre-trim 103 nA typ, 111 nA fast, the
  window -22.9 to +23.1 %). The binding block row is the trim window less 2 % (1.58-2.42); the
  2 % target stays as a printed stretch row, missed at typ and fast.

## cb_corr: off steering switches to VSS leaked 15 % of I_CORR at fast
- Seen: corr_kcc at fast fell from 2.21 to 1.885 once each pair's off drain went to VSS.
- Cause: the off switch of an on pair sits between d (0.13 V) and VSS with V_GS = 0: 2.7 nA
  each at ff 70 C.
- Fix: the off pairs go to a dump node dn held by a twin of the mirror diode, near d: K_CC at
  code 12 on the schematic 2.065 / 1.985 / 2.192 (typ / slow / fast), the code-step error
  under 0.002 %.

## cushion_bias: I_OUT dips 13 % after DONE
- Seen: cal at typ, extracted core: I_OUT 87 nA at 0.75 us after DONE, within 1 % only from
  2.4 us; before the trim pairs were steered it also reversed for 3 us at the comparator's end.
- Cause: cal_en falls with DONE and the copy's node collapses; the copy's two large cascodes draw
  their gate charge from cb_nsplit's input, and g dips by 30 mV; the correlator's diode node
  ibn then takes about 2 us to follow. The reverse spike of up to -3.9 uA under 1 ns is the
  output cascode's gate stepping from VSS to vcas (-0.5 fC).
- Fix: bounded, not removed: the cal bench prints the reverse charge (done_rev_fc) and the time
  from DONE to I_OUT within 1 % (valid_us, 2.3-2.5 us), and the README states it as when IOUT is
  valid.

## cb_corr: trim steps uneven at fast (a fixed part in every switched pair)
- Seen: `window` (I_OUT at every code, drawn core extracted) at fast: the step of I_OUT from one
  code to the next was 1.45 nominal steps where only t0 turns on, 1.04 where t1 turns on and t0
  off, 0.63, 0.23 and -0.12 where t2, t3 and t4 turn on (code 15 to 16 fell by 0.2 nA). At typ
  every step lay within 0.90-1.04 nominal steps.
- Cause: the steps fit w_k + 0.41 nominal steps for each pair turned on (about 0.6 nA a pair at
  ff 70 C): a part that does not scale with the pair's weight. Scratch DC runs of cb_corr alone
  at fast with other switch sizes (W 0.15u: L 1u, 0.5u, 0.25u, 4u; W 0.3u L 0.5u) gave a part
  that follows the on switch's gate area (0.41, 0.19, 0.05, 1.41; 0.30 steps), not its W/L:
  the gate of an on switch, at VDD, tunnels into its pair's drain and so into d.
- Fix: the switches W 0.15u L 0.4u, the least length whose gate line still clears the source and
  drain Metal1 of the switch to dn in the drawing: at fast every step within 0.66-1.20 nominal
  steps, monotonic (`window`); the search's code at fast moved from 5 to 6 (`cal`, 100.48 nA).
- Also seen in the model bench's run of cb_corr alone (K_CC at all 32 codes): trim_dnl 1.11
  nominal steps at fast before the change.

## cb_sar flow: the core 98.3 um high, under the power ring's 100 um
- Seen: first run of `flow/run.sh` with CORE_AREA 20.16 20.16 120.96 122.22: the floorplan
  snapped the core's lower edge to 22.68 um (IFP-0028), leaving 26 rows, 100.8 × 98.28 um.
- Cause: rows start on the row grid of 3.78 um from the die's origin; 20.16 um is not on it.
- Fix: the core from 22.68 to 124.74 um (27 rows, 102.06 um) and the die 147.42 um high, 22.68
  um above and below: no snapping in the next run, 27 rows.

## model: the ripple passed the model's averaging filter
- Seen: the first cushion_bias.va, alpha_n = alpha_p = 0, shifted I_OUT by -0.40 % at 100 MHz;
  the N path's averaged output carried the pin's ripple unfiltered (37 nA peak-to-peak).
- Cause: eps_N = 2 alpha_N ((v_N - mean v_N)/U_T)^2 written into the contribution of the
  averaged output node (pow() or a product alike) made that node follow the pin in ngspice's
  OSDI; with eps_N = 0 written out, or linear in v_N, the filter held. Not taken further apart.
- Fix: the squared ripple gets a node of its own, its mean (q_N), and eps_N = 2 alpha_N q_N enters
  the output linearly: shift 0 with alpha = 0, and a mean square ripple of 0.2700 U_T^2
  against 0.2701 from the node's R and C (a test deck, 400 time points a period).
- Also: ngspice's integration of the squared ripple reads 9 % low at 20 time points a period;
  the model runs at 100 points a period (0.4 % low).

## cb_corr: e above d, three attempts to make the output follow its diode
- Seen: corr_kcc, K_CC at code 12: 2.063 / 1.985 / 2.171 (typ / slow / fast), e 44 / -15 / 126 mV
  from d; the pre-trim I_OUT at fast +10 %, trim_headroom 11.5 % there (the limit then 10 %).
- Attempt 1, a cascode on vcas over the diode, as the outputs' (read from the DC run's operating
  points, not simulated): with its source held by the diode at d (0.13-0.25 V) its gate drive
  exceeds what 100 nA needs, so it sinks into triode and e stays at vcas less a V_GS; as a
  wide-swing mirror (gates from the cascode's top) the diode's drain would sit at e, above the
  gate's own 0.13 V at fast.
- Attempt 2, a diode-connected cascode W 1u L 2u on d, the output cascodes its twins with their
  gates on its top dc (scratch DC runs of cb_corr alone): 2.022 / 2.001 / 2.050, e 9 / 1.5 / 16 mV
  above d. Cause: the cascodes' DIBL, out at 0.6-0.99 V against the diode cascode's 0.2 V.
- Attempt 3, the same at L 8u and 16u, W 0.3u to 1u: L 8u W 1u 2.018 / 2.000 / 2.041; W 0.5u
  2.038 at fast but dc 0.64 V at slow, where the on steering switches (NMOS, gate at VDD) dropped
  27 mV at code 31; W 0.3u put dc at 0.68 V and turned them off (K_CC 2.42 for 2.59 at code 31).
- Fix: W 1u L 16u (dc 0.60 V at slow, 12 mV across the switches at code 31): 2.016 / 1.999 /
  2.037, extracted 2.016 / 1.999 / 2.037 (`signoff run signoff/cb_corr.toml`). The rest at fast
  is the I_A turnaround's copy, 2 % high (the core alone on its own I_A: 2.019). trim_headroom
  22.3 / 21.4 / 19.9 % (`window`), and the row's limit is now 15 %. IOUT's low end moved: at
  slow e sits at d, 0.246 V, 16 mV above vcas's old e (scratch swing of cb_corr alone 1.00 %,
  0.81 % before).

## cb_corr: the last trim step halved at fast once e followed d
- Seen: model bench, core = 0, at fast: trim_dnl 0.51 (limit 0.5), the code 30 to 31 step
  0.49 nominal steps, the steps falling from code 27 on (0.98, 0.90, 0.87, 0.73, 0.49).
- Cause: the dump stack carries only the off pairs; at code 31 none, so dnc fell toward VSS
  while dc sat at 0.36 V. The dump switches of the on pairs (gate at VSS) then had V_GS near 0
  and 0.36 V of V_DS, and leaked I_CORR into the dump at ff 70 C. The old dump diode sat tens of
  mV under d, so its switches saw little V_DS.
- Fix: a keeper, PMOS W 0.6u L 5u on pa (about 12 nA), into dnc: every step at fast within
  0.89-1.03 nominal steps (scratch DC runs at all 32 codes; two unit pairs as the keeper gave
  0.85, four 0.97).

## cb_bias layout: open VSS and Metal1 notches at the substrate ties
- Seen: the first DRC and LVS of cb_bias: vss open, M1.b notches, Gat.d and Cnt.f at xlp, M1.d
  (minimum area) at the W 0.15u devices' drains.
- Cause: the kit's ptap1 at 0.6 um has Metal1 only from 0.17 to 0.43 um, under the straps'
  reach; a 0.3 um poly neck on a 0.13 um gate came within 0.07 um of Activ; 0.21 x 0.29 um via
  pads on the narrow strips.
- Fix: Metal1 over the whole tie, a neck no wider than the gate until clear of Activ, pads of
  0.21 x 0.45 um.

## cb_cmp layout: the first DRC
- Seen: via pads under the minimum Metal area, notches where pads met narrower stubs, Metal3 at
  0.2 um spacing, a Metal4 stub, a via without end cap, TopMetal1 under its 1.64 um width.
- Fix: pads of 0.4 um (0.26 x 0.56 um at the standard cells), stubs as wide as their pads,
  Metal3 tracks 0.26 um wide, the landing strip over the MIM's whole height. LVS had refused
  the schematic while it carried its estimated wire loads (ideal capacitors); a drawn block
  loses them.

## cb_refmirror bench: the copy pin at -4.9 V with cal low
- Seen: the block bench's cal-low run, the ideal 10 uA source on the open copy pin.
- Cause: in the IP cb_nsplit's copy goes to triode near 0 V and carries nothing; an ideal source
  forces its current.
- Fix: the cal-low run sets the copy source to 0, so the pin rests near 0 V.

## Makefile: two drawings at once, one failed
- Seen: the CI run of commit 2b785d4, sign-off's faults check: the build of corr_t2_t3_swapped
  (`make layout CELLS=cb_corr`) stopped with FileNotFoundError on via_stack_code_pre.py in TMPDIR
  while the build of refmirror_99_units drew at the same time. Six drawings at once outside CI:
  one of six failed the same way.
- Cause: the kit's PCell library writes each preprocessed module as TMPDIR/NAME_pre.py, loads
  it and deletes it; sign-off runs its tools with TMPDIR=/tmp, so concurrent drawings share the
  names.
- Fix: every drawing in the Makefile runs with a TMPDIR of its own (mktemp -d, removed after):
  four drawings at once, none failed.

## model: the EMI shifts at reltol 1e-4 were the simulator's
- Seen: `make model-range` on commit d8748fd (gear, reltol 1e-4) gave the core +0.050 % at 100 MHz
  with 20 uA and +0.025 % with 100 uA, +0.11 % at 1 GHz, and the model's block coefficients
  alpha_N, alpha_P from 100 MHz transients of a few thousandths of a percent. Runs of the same
  decks at typ outside the project's targets (not kept): the 20 uA point read +0.12 % with the
  step halved, +0.027 % with trapezoidal integration and +0.0004 % at reltol 1e-5; the N
  splitter alone at 10 MHz read +0.90 % at reltol 1e-5, +0.36 % at 1e-6 and +0.23-0.26 % with
  tight absolute tolerances at any step from T/20 to T/160. `make model-range` then ran every
  point under five settings (doc/model_range.md): at 100 MHz, typ, 20 uA gear at reltol 1e-4
  read +0.049 %, at 1e-5 +0.0005 %, trapezoidal at 1e-6 +0.0002 %, gear at 1e-6 -0.0009 % and
  with the step halved -0.0006 %; at 1 GHz +0.104 % at 1e-4 and +0.093 % at 1e-5, against +0.009
  % (trapezoidal) and -0.009 % (gear) at 1e-6.
- Cause: each time point's residual, at reltol times currents of tens of uA in the input stacks,
  is not small against a shift of 1e-4 of a 100 nA output, and the errors do not average out
  over a period; a splitter's output that ripples by 100 % and more also carries gear's own
  integration error into the window mean.
- Fix: the core's runs (benches/emi.sp and the model bench's) at trapezoidal, reltol 1e-6, whose
  figures agree with gear at reltol 1e-6 (and a halved step at typ) within max(20 %, 0.005 % of
  I_OUT) from 1 to 100 MHz at 50 uA at every corner but fast at 100 MHz (0.0051 apart), and within
  a floor of 0.01-0.04 % above 100 MHz (doc/model_range.md); emi_n and emi_p print the difference
  of a second run at gear as their floor; the splitters' transients at trapezoidal, reltol 1e-6,
  abstol 1e-15, chgtol 1e-17, vntol 1e-8; the model's own runs at trapezoidal, reltol 1e-7 (at
  reltol 1e-4 the model itself read +0.17 % at 10 MHz from the P input alone, the circuit of its
  equations +0.002 %).

## model: a quadratic law of the pins' ripple, fitted at 100 MHz
- Seen: the model of commit d8748fd (eps_X = alpha_X (ripple/U_T)^2, alpha_X from 100 MHz block
  runs) against the transistors: a sign apart at 30 MHz, 1/f^2 above the pins' poles where the
  transistors did not fall.
- Cause: a common-gate splitter passes no rectification of its gate's ripple (its diode and its
  outputs share the I0 factor and charge balance holds the diode's mean), so the quadratic law
  stood for several mechanisms at once: the pins beyond the rails below 3 MHz, the correlator's
  product of the inputs' ripple near 3 MHz, each splitter's own terms near 10-30 MHz
  (doc/emi_mechanisms.md); and alpha_X came from runs at the floor.
- Fix: a node for each: the pins' nonlinear stacks with their conduction beyond the rails, the
  splitters' own terms as powers of their pins' high-passed ripple fitted at 10 MHz, and the
  correlator's diodes as nodes with their capacitance (model/cushion_bias.va).

## model: 1-3 MHz and large amplitudes not followed
- Seen: `make model-range` (doc/model_range.md): at 3 MHz, 50 uA, the model gives -0.19 / -0.25 /
  +2.24 % (typ / slow / fast) against the converged transistors' -0.318 / -0.145 / -0.389 %; at 1
  MHz, fast, +59.8 against +38.3 %. At typ the model reaches 1 % at 15.0 uA (1 MHz), 171 uA (10
  MHz) and 501 uA (30 MHz), where the transistors shift -0.75, +19.3 and +41.5 %.
- Attempts: (1) the quadratic law of commit d8748fd (the entry above); (2) the present model
  with the conduction beyond the rails fitted through 0.5 and 0.6 V beyond them, where the
  reversed input stack's channel leaks more than a junction (runs outside the project's
  targets, figures not kept): the fit moved to 0.7 and 0.8 V; (3) a charge of the N input's
  common gate cg that follows its voltage (runs outside the targets, not kept): it overshot the
  block's 10 MHz transient and was taken out.
- Cause, as far as taken apart: each splitter's own term is one law, a r, fitted at one point
  (50 uA, 10 MHz); cb_nsplit alone moves 0.055 % at 25 uA and 0.240 % at 50 uA
  (doc/emi_mechanisms.md), about the square of the amplitude, while the law is linear in it. At
  3 MHz the pins swing by 15-22 U_T and the correlator's product and the pins' stacks carry the
  shift; which of the model's terms is wrong there is not taken apart.
- Open: in signoff/pending with its figures; the model is stated for 10 MHz to 1 GHz at 50 uA.

## cb_logic: the whole IP hung with the taps' 35-bit output vector
- Seen: `signoff sim signoff/cushion_bias.toml cal --corner typ --schematic` with the logic's
  first d_cosim wrapper (one output port of 35 bits) had not finished after 30 minutes; 20 ns
  of cb_logic alone did not finish in 5 minutes, where the 11-bit wrapper ran it in 0.37 s.
- Cause: ngspice's Icarus shim keeps one 32-bit word a port, and its output loop does not end
  once a bit at 32 or above changes.
- Fix: the wrapper's output in two ports, tg[23:0] and the search's 11 bits; the shim lists the
  ports in their declared order, each from its MSB, so d_cosim's node list is unchanged. The
  same `cal` run then took 5.4 min.

## cb_taps: one-unit N master, 26.6 us to settle after a group's turn-on
- Seen: the block's transient at slow (a sink tap stepped 0 to 7, a second 0 to 1): 26.6 us to
  1 %, and another sink tap kicked by 68 % at its peak.
- Cause: a unit turning on from V_DS = 0 takes its channel's charge from the master's gate bus;
  the kick is a fixed fraction of the bus's charge whatever the unit's size, and the N bus
  (28 units of W 1u L 35u and the master) recovered with one unit's g_m at 100 nA.
- Fix: four P units feed an N master of four unit stacks at 400 nA (+300 nA of supply): 10.6 us
  to 1 % at slow, the other sink tap's peak 37 %.

## cb_taps: vcas left the N units 3.9 U_T at fast
- Seen: the block's DC run with the N cascodes on vcas: the N units' drains 115 mV above VSS at
  ff 70 C.
- Fix: the N cascodes on their own bias vcn, a long NMOS diode fed from vcp's twin (100 nA):
  the units' drains at 168-188 mV (6-7 U_T) at the three corners.

## cb_taps: off sink groups leaked 0.45 nA a unit at fast
- Seen: `tap_dc` at fast with thin-oxide N cascodes (W 0.4u L 30u): a sink tap at code 1
  against I_OUT +3.02 % (limit ±3 %), INL -1.5 %, a tap at code 0 2.7 nA.
- Cause: the off cascode's channel current at V_GS = 0, V_DS the line's (a DC run at fast read
  0.33-0.38 nA into its drain and out of its source; its gate current 1.4 pA at most); a longer
  thin-oxide device (L 60u) still ran 0.25 nA.
- Fix: thick-oxide N cascodes (sg13_hv_nmos W 4u L 1u, 2 pA off) on a diode of the same device,
  passed by a PMOS (vcn at 0.78 V at slow is beyond an NMOS pass), thick-oxide pull-downs; a
  minimum thin-oxide gate on each sink line holds an off line by its tunnelling current. `tap_dc`
  at fast: -1.39 % (sink), INL 0.63 %, code 0 0.22 nA.

## benches: no operating point at slow with the taps' lines held by their consumers alone
- Seen: `tap_cross` at slow (gear, reltol 1e-5) and an `emi`-like deck at slow (trapezoidal,
  reltol 1e-6): gmin and source stepping failed, with every tap at code 0 into its consumer's
  diode; both converged at reltol 1e-4 and with the tap lines removed.
- Cause: a tap at code 0 leaves its line to its consumer's diode at picoamperes; the tighter
  tolerances do not converge on such a node.
- Fix: the benches that hold every tap at code 0 (`emi`, `swing`, `window`, `input_z`) hold the
  lines at fixed voltages (`benches/tap_lines.inc`); `tap_cross` holds its code-0 taps' lines
  the same way and loads its code-1 taps with their consumers.
