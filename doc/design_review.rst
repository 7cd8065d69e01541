cushion-bias: the design review
===============================

One table of every case raised against the design: the first review of the plan (R1-R9), the
second (S1-S2), and the cases met while closing the corners and drawing the core (C1-C9). Each
row gives the failing case, its severity (high: a binding row missed or the IP wrong in use;
medium: a budget term lost; low: a margin or a figure's clarity), the fix or the reason for
none, and the run that covers it. Figures are from ``signoff run signoff/cushion_bias.toml``
in the CI run of commit d8748fd, with the drawn core extracted (README, Results), unless another
run is named; corners typ / slow
/ fast.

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
     - ``cal``: 100.01 / 99.33 / 100.48 nA; ``mc``: mean error -0.07 % over 40 seeds.
   * - R2
     - The trim window could not correct the plan's pre-trim spread, and its sizes could not be
       drawn from one unit.
     - high
     - One unit: outer 32u, fixed 51u plus a half pair, binary 1-16u; window -22.9 % to +23.1 %.
     - ``window`` (I_OUT at every code, in the sign-off run): window -22.0 % to +22.0 % at typ;
       trim_headroom, the least further error of either sign that the window takes beyond each
       corner's pre-trim error, 18.9 / 20.0 / 11.5 % (limit 10 %: mismatch 8 % at 3 sigma and
       2 %); ``mc`` codes 6-14 of 0-31.
   * - R3
     - The copy for the reference and the 100:1 output worked at other drain voltages than their
       diodes: I_REF's error goes one for one into I_OUT.
     - high
     - The copy twice cascoded, the second input cascode stacked on the pin (C1); the comparator
       node reset to the mirror's gate.
     - ``refmirror`` row ref_ratio: +0.025 / -0.058 / +0.114 % (limit 0.5 %); V_DS(copy) -
       V_DS(diode) 0.15 / -0.60 / 0.80 mV (``doc/crossings.md``).
   * - R4
     - cb_nsplit's dump had no destination: I_OUT 68 % high.
     - high
     - The N dump goes to VDD through cb_bias's vpn diode (it also feeds inok).
     - ``nsplit_ratio`` 99.84 / 101.94 / 98.70 (own configuration, extracted); ``cal`` pre-trim at
       typ +3.2 %.
   * - R5
     - The reference mirror's gate slewed into the first comparison.
     - high
     - cal_en rises at EN; a 10-cycle preset window before the first comparison.
     - ``cal`` iref_settle_pct (I_REF's error at the first integration, bound from the gate):
       0.20 / 0.08 / 0.32 %.
   * - R6
     - With IOUT off before EN, the load's node starts near VDD; a 4-cycle window read it wrong.
     - medium
     - A 10-cycle preset window; cal.cycles counted until I_OUT stays within 1 % with 1 pF and a
       kit PMOS diode on IOUT.
     - ``cal`` cycles 45 / 45 / 45 (limit 64).
   * - R7
     - A missing or late input ended with DONE high and a code at a rail.
     - high
     - inok in cb_bias (both dumps compared, high while the currents are within a factor of about 2
       of each other); the logic holds the preset code, DONE low and IOUT off until inok returns.
     - ``cal`` with IIN_P 20 us after EN: 100.01 / 99.33 / 100.48 nA, inok 1.30-1.37 us after the
       edge; ``cal_no_n``: DONE low from EN on at every corner; ``inok_threshold`` at five corners.
   * - R8
     - With the comparator off, dec floated to mid-rail and its buffer drew 10-30 uA.
     - high
     - The SR latch stays on VDD and dec is held low while cal is low.
     - ``cal`` idd 22.43 uA (typ, 20-25 us after DONE), dec 72 nV; ``cmp_block`` dec_off at five
       corners (``doc/crossings.md``).
   * - R9
     - A ripple of a few U_T at the inputs rectifies into more than 15 % of shift.
     - high
     - Each path's shift measured with its sign; the input nodes' capacitance kept.
     - ``emi`` 0.0054 / 0.0071 / 0.0145 % (limit 15 %, stretch 5 %), with the reference mirror and
       comparator as after DONE (C3); ``emi_n``, ``emi_p`` (``make emi-paths``, README).
   * - S1
     - A brief dip of inok after DONE would erase the trim.
     - high
     - After DONE only EN clears the code; before DONE, inok acts after four consecutive low
       samples.
     - ``cal`` with 50 uA for 25 ns out of IIN_N after DONE: code and DONE hold at every corner,
       I_OUT back within 1 % in 1.91 / 1.83 / 2.03 us.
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
     - ``cal`` iout_cal_typ 100.01 nA, extracted; a code-step test of the extracted cb_corr,
       I_CORR over the integration within 0.012 % of its settled value at tt and ff (outside CI).
   * - C3
     - The emi benches loaded the copy with a diode that carried 10 uA and held the comparator
       node by another: not the IP as delivered.
     - low
     - The benches instantiate cb_refmirror and cb_cmp as after DONE (cal low).
     - ``emi`` at typ moved from +0.0069 % to the figures of R9.
   * - C4
     - I_OUT after DONE: a reverse spike, then a 13 % dip for 2.4 us.
     - medium
     - Bounded: the spike is the output cascode's gate step (-0.49 fC, 0.5 mV on 1 pF); the dip is
       the copy branch switching off (``notes/failures.md``). IOUT is stated valid 2.4 us
       after DONE.
     - ``cal`` done_rev_fc -0.49 / -0.39 / -0.66 fC, valid_us 2.39 / 2.45 / 2.28 us.
   * - C5
     - K_CC at code 12 is 2.063 / 1.985 / 2.170, outside a 2 % target.
     - low
     - None in the circuit: the output mirror's drain sits above its diode's and the middle pairs
       see more V_SD than the outer diodes; the trim takes it. The block's row holds the trim
       window less 2 %; the 2 % target is printed.
     - ``corr_kcc`` (own configuration, extracted).
   * - C6
     - With IIN_N absent, I_OUT was 9.8 nA at fast in the hold state (out_en on).
     - low
     - The hold state turns IOUT off.
     - ``cal_no_n`` iout_end_na 0.11 / 0.011 / 1.95 nA (printed).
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
     - ``make crossings``, ``doc/crossings.md``.
   * - C9
     - At fast the trim's steps were uneven: 1.45 nominal steps where t0 turns on, down to -0.12
       where t4 turns on and the lower bits off (code 15 to 16); a part of about 0.41 steps came
       with each pair turned on, whatever its weight: the on switch's gate tunnelling into d.
     - medium
     - The steering switches L 0.4u (from 1u), 0.4 times the gate area (``notes/failures.md``).
     - ``window`` at fast: every step 0.66-1.20 nominal steps, monotonic; ``trim_dnl`` (model
       bench, cb_corr alone).
