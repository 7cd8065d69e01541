cushion-bias: the design review
===============================

One table of every case raised against the design: the first review of the plan (R1-R9), the
second (S1-S2), and the cases met while closing the corners and drawing the blocks (C1-C13),
while taking the model across the frequency sweep (C14-C15), and in the review of the fan-out
taps' plan (T1-T5).
Each row gives the failing case, its severity (high: a binding row missed or the IP wrong in use;
medium: a budget term lost; low: a margin or a figure's clarity), the fix or the reason for
none, and the run that covers it. Figures are from ``signoff run signoff/cushion_bias.toml``
in the CI run of commit 522d0a8, every block extracted (README, Results), unless another run is
named; corners typ / slow / fast.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - tag
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
   * - R1
     - The search keeps the largest code below I_REF, so I_OUT lands 0 to 1 step low.
     - high
     - A half pair on only with out_en: the comparisons are made half a step low and the kept code
       rounds to nearest.
     - ``cal``: 100.77 / 100.11 / 100.00 nA; ``mc``: mean error +0.16 % over 40 seeds.
   * - R2
     - The trim window could not correct the plan's pre-trim spread, and its sizes could not be
       drawn from one unit.
     - high
     - One unit: outer 32u, fixed 51u plus a half pair, binary 1-16u; window -22.9 % to +23.1 %.
     - ``window`` (I_OUT at every code, in the sign-off run): window -22.9 % to +23.0 % at typ;
       trim_headroom, the least further error of either sign that the window takes beyond each
       corner's pre-trim error, 22.3 / 21.4 / 19.9 % (limit 15 %: mismatch 8 % at 3 sigma and
       7 %; C5); ``mc`` codes 8-15 of 0-31.
   * - R3
     - The copy for the reference and the 100:1 output worked at other drain voltages than their
       diodes: I_REF's error goes one for one into I_OUT.
     - high
     - The copy twice cascoded, the second input cascode stacked on the pin (C1); the comparator
       node reset to the mirror's gate.
     - ``refmirror`` row ref_ratio: +0.002 / -0.051 / +0.048 % (limit 0.5 %); V_DS(copy) -
       V_DS(diode) 0.15 / -0.60 / 0.80 mV (``doc/crossings.md``); cb_refmirror alone, extracted
       (``refmirror_block``): +0.0004 / +0.0004 / -0.004 %.
   * - R4
     - cb_nsplit's dump had no destination: I_OUT 68 % high.
     - high
     - The N dump goes to VDD through cb_bias's vpn diode (it also feeds inok).
     - ``nsplit_ratio`` 99.84 / 101.94 / 98.70 (own configuration, extracted); ``cal`` pre-trim at
       typ +0.8 %.
   * - R5
     - The reference mirror's gate slewed into the first comparison.
     - high
     - cal_en rises at EN; a 10-cycle preset window before the first comparison.
     - ``cal`` iref_settle_pct (I_REF's error at the first integration, bound from the gate):
       0.003 / 0.08 / 0.03 %.
   * - R6
     - With IOUT off before EN, the load's node starts near VDD; a 4-cycle window read it wrong.
     - medium
     - A 10-cycle preset window; cal.cycles counted until I_OUT stays within 1 % with 1 pF and a
       kit PMOS diode on IOUT.
     - ``cal`` cycles 46 / 46 / 46 (limit 64).
   * - R7
     - A missing or late input ended with DONE high and a code at a rail.
     - high
     - inok in cb_bias (both dumps compared, high while the currents are within a factor of about 2
       of each other); the logic holds the preset code, DONE low and IOUT off until inok returns.
     - ``cal`` with IIN_P 20 us after EN: 100.77 / 100.11 / 100.00 nA, inok 1.29-1.36 us after the
       edge; ``cal_no_n``: DONE low from EN on at every corner; ``inok_threshold`` at five corners;
       cb_bias alone, extracted (``bias_inok``): every threshold 67-152 % from equal dumps.
   * - R8
     - With the comparator off, dec floated to mid-rail and its buffer drew 10-30 uA.
     - high
     - The SR latch stays on VDD and dec is held low while cal is low.
     - ``cal`` idd 22.44 uA (typ, 20-25 us after DONE), dec 70 nV; ``cmp_block`` dec_off at five
       corners (``doc/crossings.md``).
   * - R9
     - A ripple of a few U_T at the inputs rectifies into more than 15 % of shift.
     - high
     - Each path's shift measured with its sign; the input nodes' capacitance kept; the EMI runs at
       the numerical setting that resolves them (C14).
     - ``emi`` -0.00014 / +0.00046 / +0.0043 % (limit 15 %, stretch 5 %; zero within 0.005 % of
       I_OUT, C14), with the reference mirror and comparator as after DONE (C3); ``emi_n``,
       ``emi_p`` (``make emi-paths``, README); each mechanism taken apart in
       ``doc/emi_mechanisms.md``.
   * - S1
     - A brief dip of inok after DONE would erase the trim.
     - high
     - After DONE only EN clears the code; before DONE, inok acts after four consecutive low
       samples.
     - ``cal`` with 50 uA for 25 ns out of IIN_N after DONE: code and DONE hold at every corner,
       I_OUT back within 1 % in 2.27 / 2.21 / 2.44 us.
   * - S2
     - Calibrating while an input still settles leaves I_OUT 22 % off until the next EN.
     - medium
     - A condition of use: EN rises only once both inputs are within 1 % of their final values;
       inok detects an absent input only.
     - none: a condition on the user's side, stated in the README's pins table.
   * - C1
     - The reference copy ran 0.8 % high at fast: the diode-connected input cascode sat at the edge
       of saturation while the copy's cascode carried 0.8 V.
     - medium
     - A second input cascode stacked on the pin and its twin on the copy.
     - ``refmirror`` as R3; ``nsplit_ratio`` copy_ratio 1.0001 / 0.9999 / 1.0004.
   * - C2
     - With the core drawn and extracted, the search ended 3 codes low (95.5 nA at typ): off trim
       pairs' floating drains dumped their charge into the common drain at each trial bit.
     - high
     - Each pair steered to the common drain or to a dump diode, the mirror diode's twin; to VSS
       the off switches leaked 2.7 nA each at fast.
     - ``cal`` iout_cal_typ 100.77 nA, extracted; a code-step test of the extracted cb_corr,
       I_CORR over the integration within 0.012 % of its settled value at tt and ff (outside CI).
   * - C3
     - The emi benches loaded the copy with a diode that carried 10 uA and held the comparator
       node by another: not the IP as delivered.
     - low
     - The benches instantiate cb_refmirror and cb_cmp as after DONE (cal low).
     - ``emi`` at typ moved from +0.0069 % to +0.0055 % (gear, reltol 1e-4: both at the floor
       of C14).
   * - C4
     - I_OUT after DONE: a reverse spike, then a dip: 13 % for 2.4 us with the output cascodes on
       vcas; 33-46 % at 0.2 us, back within 1 % by 3.0 us, since their gates take the core's drain
       dc (C5), whose node carries I_CORR and shares its charge with the gate.
     - medium
     - Bounded: the spike is the output cascode's gate step; the dip is that gate's charge taken
       from dc, and the copy branch switching off (``notes/failures.md``). IOUT is stated valid
       3.1 us after DONE.
     - ``cal`` done_rev_fc -2.34 / -1.87 / -2.48 fC (2.5 mV on 1 pF at most), valid_us 2.94 /
       3.04 / 3.02 us.
   * - C5
     - K_CC at code 12 was 2.063 / 1.985 / 2.170, outside a 2 % target: the output mirror's drain e
       sat 40-125 mV above its diode d. The pre-trim I_OUT at fast was +10 % and the trim's
       headroom there 11.5 %.
     - medium
     - The diode under a diode-connected cascode (W 1u L 16u) whose top dc is the core's drain;
       the output cascodes its twins, gates on dc, so e sits at d (three attempts in
       ``notes/failures.md``). trim_headroom's limit raised to 15 %.
     - ``corr_kcc`` (own configuration, extracted) 2.016 / 1.999 / 2.036, the printed 2 % row
       met; ``window`` trim_headroom 22.3 / 21.4 / 19.9 %.
   * - C6
     - With IIN_N absent, I_OUT was 9.8 nA at fast in the hold state (out_en on).
     - low
     - The hold state turns IOUT off.
     - ``cal_no_n`` iout_end_na 0.062 / 0.0069 / 0.84 nA (printed).
   * - C7
     - The bench could find no operating point with IIN_P absent at a full supply.
     - low
     - Every ``cal`` run powers up from VDD = 0 in 1 us.
     - ``cal`` at every corner and case.
   * - C8
     - The crossings of the ranges (fast and hot at low supply, slow and cold, passives against
       transistors) might stop a block.
     - medium
     - Each block's shortest bench at five corners, once: every row met.
     - ``make crossings`` on commit 0744913, every block extracted: 40 of 40 rows met
       (``doc/crossings.md``).
   * - C9
     - At fast the trim's steps were uneven: 1.45 nominal steps where t0 turns on, down to -0.12
       where t4 turns on and the lower bits off (code 15 to 16); a part of about 0.41 steps came
       with each pair turned on, whatever its weight: the on switch's gate tunnelling into d.
     - medium
     - The steering switches L 0.4u (from 1u), 0.4 times the gate area (``notes/failures.md``).
     - ``window`` at fast: every step 0.66-1.20 nominal steps, monotonic; ``trim_dnl`` (model
       bench, cb_corr alone).
   * - C10
     - With e following d, the last trim step at fast fell to 0.49 nominal steps (trim_dnl 0.51):
       at code 31 the dump carried no pair and fell toward VSS, and the dump switches of the on
       pairs leaked I_CORR into it.
     - high
     - A keeper on the dump, PMOS W 0.6u L 5u on pa (about 12 nA).
     - ``model`` (core = 0) trim_dnl 0.007 / 0.003 / 0.111 steps, trim_step_max 1.00 / 1.00 /
       1.03.
   * - C11
     - Every figure of the IP was marked "met on the schematic" by signoff, iout_cal_typ and
       emi_100m among them, which the specification states on the extracted layout: cb_bias,
       cb_refmirror and cb_cmp were schematics in every bench.
     - medium
     - The three drawn, each with a configuration of its own; layout keys for the six leaves and
       the kit's buffers in ``signoff/cushion_bias.toml``.
     - signoff's table for cushion_bias reads "met" on every row but mc_trim ("met on the
       schematic", as the specification states it); ``signoff run signoff/cb_refmirror.toml``,
       ``cb_cmp.toml``, ``cb_bias.toml`` SIGNOFF PASS.
   * - C12
     - On a fresh clone ``make sim CORNER=typ`` stopped at once: the bench targets built the logic
       but no layout.
     - medium
     - Every simulating target depends on the logic and on a GDS rule for each drawn cell.
     - ``tests/test_make.py`` (``make -n --trace`` of each target in a fresh clone); ``make sim
       CORNER=typ`` on a fresh clone (README).
   * - C13
     - Two fault builds that drew layouts at once: one failed, the kit's PCell library writing its
       preprocessed modules under fixed names in TMPDIR (/tmp under signoff).
     - low
     - Each drawing in the Makefile with a TMPDIR of its own.
     - signoff's faults check, 3 of 3, in the CI run; outside CI, four drawings at once, none
       failed (with the old Makefile one of six had).
   * - C14
     - The EMI figures were the simulator's: at gear, reltol 1e-4 (the sign-off's options) the
       core's shift at 100 MHz read +0.050 % at 20 uA, +0.0055 % at 50 uA and +0.025 % at 100 uA,
       and +0.11 % at 1 GHz, each of the order of the setting's own error in a window's mean.
     - medium
     - ``emi``, ``emi_n``, ``emi_p`` and the model bench's core run trapezoidal at reltol 1e-6;
       every point of the model's range under five settings, kept as the circuit's only where the
       fine ones agree (``notes/failures.md``).
     - ``make model-range`` (``doc/model_range.md``): 1-100 MHz at 50 uA, every point resolved
       but fast at 100 MHz (spread 0.0051 %); 100 MHz, typ: -0.0013 % trapezoidal, -0.0044 %
       gear, -0.0030 % with the step halved, +0.0051 % at reltol 1e-4; above 100 MHz a floor of
       0.01-0.04 %. ``emi_n``, ``emi_p`` print their floor, 0.059 and 0.047 % at typ.
   * - C15
     - The model's quadratic law of the pins' ripple, fitted at 100 MHz: a sign apart from the
       transistors at 30 MHz, falling as 1/f² above the pins' poles.
     - medium
     - A node for each mechanism that rectifies (``doc/emi_mechanisms.md``), each with its
       parameters from block runs at its corner (README, Model).
     - ``model_lf`` 0.012 / 0.113 / 0.849 (at most 1); ``make model-range``: within model_lf's
       tolerance of every converged point from 10 MHz to 1 GHz at the three corners (0.01-0.85 of
       it); missed at 3 MHz (1.59 / 2.12 / 27), at 1 MHz at fast (2.24) and at large amplitudes
       (``signoff/pending``).
   * - T1
     - The plan's tap copy had nothing to copy (its cb_corr row still described NMOS outer diodes
       and no output mirror); a copy from one middle pair would not follow the trim.
     - high
     - The tap copy is the twin of IOUT's output device on the output mirror's diode d, under its
       own cascode, a twin of the output cascodes, its gate on dc while out_en or cal_en is high:
       it carries the trimmed I_CORR, and its drain is its own.
     - ``corr_kcc`` (signoff/cb_corr.toml, extracted): the copy against the output +0.00004 /
       −0.000001 / +0.011 % (corr_copy_err, ±1 %); ``tap_dc`` tap_ratio, every tap at code 1
       against I_OUT at trim codes 6, 12 and 14: −0.69 / −0.46 / −1.39 % (±3 %; CI run of
       commit 427f471, as every T row's figures).
   * - T2
     - Off groups steered to a dump kept conducting: 5.6 uA at every code, idd over its 25 uA, and
       a dump on the master's node would move every other tap.
     - high
     - A group is off with its cascode gate at its rail; its unit's gate stays on the master. The
       N cascodes are thick oxide: a thin-oxide cascode at V_GS = 0 ran 0.35 nA of channel
       current a unit at fast, a code-1 sink tap 2.7 % high (``notes/failures.md``).
     - ``cal`` idd with every tap at code 0: 23.21 uA at typ (at most 25 uA); ``tap_dc`` off_na, a tap at
       code 0: 0.011 / 0.0013 / 0.22 nA; ``taps`` tap_step, one tap stepped 0 to 7: −0.017 / −0.035 / +0.053 % (±0.5 %); tap_idd, every tap at
       7: 28.83 uA at typ.
   * - T3
     - Plain diode masters against cascoded units: the units' drains far from the diodes' and
       the swing lost.
     - high
     - Wide-swing cascoded masters: each master's unit and every tap unit at one small drain
       voltage, set by the cascode biases vcp and vcn (vcas left the N units 3.9 U_T at fast).
     - ``tap_swing`` at codes 1 and 7: 0.56 % at slow (row at slow, < 2 %); ``tap_dc`` tap_ratio at
       every corner (T1).
   * - T4
     - With the copy off until DONE the masters would slew about 8 pF by 0.3 V at 100 nA.
     - medium
     - The copy runs from the first cycles after EN; at DONE only the groups turn on. A group's
       turn-on kicks its master's gate bus (the unit's channel forms from V_DS = 0): the N master
       is four unit stacks at 400 nA, so the N bus recovers in a quarter of the time.
     - ``taps`` tap_settle, DONE and a load edge to every tap within 1 %: 14.5 / 14.1 / 15.3 us (at most
       20 us); the block's transient at slow, a sink tap 0 to 7: 26.6 us with a one-unit N
       master, 7.5 us now (``notes/failures.md``).
   * - T5
     - The 40-seed budget left out I_OUT's own error after trim.
     - medium
     - I_OUT's sigma counted: the P master a quad, the P-to-N path and the N master four units
       each (each near 0.5 % from the units' 0.84-0.89 %); the block's mismatch run (200 seeds at
       typ, outside CI) gave a code-1 tap against an ideal copy 1.13-1.24 % (sink) and 1.01 %
       (source); the copy's own term (its W 3u L 10u against IOUT's) comes on top.
     - ``mc`` over 40 seeds, taps 0 and 4 at code 1 at the code each seed keeps: tap_mc_sink
       −7.44 to +5.96 %, tap_mc_source −6.90 to +5.42 % (3 sigma, within 8 %).
