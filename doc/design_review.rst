Second review of the plan: cases that held
==========================================

Two cases were raised against the plan by reading it; each was checked against the plan's own
arithmetic and the circuit as built. Both held for the plan as written. The first design
review's findings R1 to R9 and their runs are in ``docs/review.md``.

S1. A brief dip of ``inok`` after DONE must not erase the trim
-------------------------------------------------------------

The plan let ``inok`` low restore the preset code in any state, with no filter. A 25 ns pull of
50 uA out of IIN_N (1 pC from the input node) turns the N path off for about 0.1 us, so a
detector of the input current would fall, and the logic would drop DONE and switch IOUT off for
the whole search, or, if only some flops saw it, keep a wrong code with DONE high.

Rule now in ``rtl/cb_sar.sv``: after DONE only EN clears the code; before DONE, ``inok`` passes a
two-flop synchroniser and acts only after four consecutive low samples. The detector itself
(``inok`` in ``cb_bias``) is not built yet, and the pickup run with the logic connected (a dip on
IIN_N after DONE, checking code and DONE) comes with it; both are listed in ``signoff/pending``.

S2. Calibration must not run while an input is still settling
-------------------------------------------------------------

With IIN_N at 10 uA and IIN_P still at 7 uA, the correlator gives 2 x 70 x 100 / 170 = 82 nA at
K_CC = 2; the search then keeps code 26, and once IIN_P reaches 10 uA I_OUT is
(52 + 26) / 32 x 50 nA = 122 nA, 22 % high, until the next EN. A presence detector does not see
this, since both currents are present throughout.

Rule now at the pins (``cells/cushion_bias.spice``, README): EN may rise only when both input
currents are within 1 % of their final values and free of start-up transients; ``inok``, when
built, detects a missing input only, not an inaccurate one.
