# What rectifies the wave

Notes on each mechanism that shifts I_OUT under pickup on the inputs, from `make emi-mechanisms`
(`benches/emi_mechanisms.py`, its figures in `doc/emi_mechanisms.csv`) and `make model-range`
(`doc/model_range.md`). Every run is at typ (tt, 1.2 V, 27 C), every block extracted,
trapezoidal integration at reltol 1e-6 (the splitters alone with tight absolute tolerances as
well), 50 uA peak unless stated. A shift is the mean of the last window against the quiet window
before the wave; "alone" means the wave on one input, the other quiet.

## The pins beyond the rails (below about 2 MHz)

At 1 MHz the input current reverses for a large part of every period and the pins are driven
beyond the rails: IIN_N swings from +0.85 V down to -0.75 V and IIN_P up to VDD + 0.79 V (the t6
run at 1 MHz in `doc/model_range.md`). The junctions of the input stacks' drains conduct there
(n+ to the substrate at IIN_N, p+ to the well at IIN_P) and carry part of the reversed current, so
each splitter's diode carries more than the input's mean: I_OUT rises 42.5 % at typ, 45.2 % at
slow, 38.3 % at fast. The model holds each pin's conduction beyond its rail,
I_SJ (e^(V / (n_J U_T)) - 1), fitted 0.7 and 0.8 V beyond the rail, where n_J is 1.04-1.2.
Below 0.5 V beyond the rail the reversed input stack's channel leaks more than that law (at fast
2.2 uA at 0.5 V): the model does not hold it.

## The correlator's product of the inputs' ripple (near 3 MHz)

At 3 MHz cb_nsplit passes its pin's ripple to cb_corr's outer diode B: ibn ripples 10.5 mV peak
to peak, the path's own mean (vro_n) moves +0.018 %, and I_OUT falls 0.181 % (IIN_N alone). With
IIN_P alone vro_p moves -0.103 % and I_OUT -0.117 %; with both, -0.318 %. The correlator's law
u_A u_B / (u_A + u_B) is concave: a diode current that ripples by b relative to its mean lowers
the product by about <b^2>/4, here 5.2 mV over n U_T = 40 mV, -0.21 %. Each outer diode follows
the sub-threshold law of its rippling gate (its mean current held by charge balance, its mean
voltage lowered by n U_T ln I0); the product is where the ripple becomes a shift. Above the
outer diodes' poles (0.2-0.3 MHz) this falls as 1/f^2: at 10 MHz it is below 0.01 %.

## Each splitter's own rectification (10-30 MHz)

At 10 MHz cb_nsplit alone shifts its output +0.240 % (0.055 % at 25 uA), and +0.295 % in the core
with IIN_N alone (vro_n); cb_psplit alone -0.393 % (-0.191 % at 25 uA), -0.376 % in the core with
IIN_P alone. I_OUT moves +0.162 % with IIN_N alone, -0.171 % with IIN_P alone and -0.049 % with
both: the paths' opposite signs cancel, as the technique intends ("A Current Generator Robust to
EMI for Ultra-Low-Voltage ICs", Sections 2 and 4).

A splitter whose units share one gate passes no rectification of that gate's ripple by itself:
its diode and every unit carry the same I0 factor, and charge balance holds the diode's mean
current at the input's, so each copy's mean follows. What rectifies is a node that the gate's
ripple drags and the units do not share. A current wave into one inner node of the block, its
pin quiet:

| block | node | ripple there (p-p) | ripple there with the pin driven | output's shift |
|---|---|---|---|---|
| cb_nsplit | cg, every cascode's gate | 240 mV | 167 mV | +1.50 % |
| cb_nsplit | g, the units' gate | 223 mV | 68 mV | -0.57 % |
| cb_nsplit | m, stage 2's sources | 1.22 V | 65 mV | +15.4 % |
| cb_psplit | m, stage 2's sources | 426 mV | 215 mV | +0.127 % |

- cb_nsplit: its cascodes' common gate cg rides on the pin through the stacked input cascodes;
  its ripple moves the cascodes' sources, the drains of Ma2 and Mf, and through the units' drain
  dependence the share between the dump and the output: the N path's positive sign.
- cb_psplit has its cascodes' gates on VSS. m alone gives a shift of the opposite sign to the
  pin-driven one: the P path's negative sign needs the pin, the units' common gate, rippling
  against m, the stage 2's gate-to-source ripple.

The model holds each as eps = a r, r the RMS of the pin's ripple through a high-pass at twice the
pin's pole, a from the block's 10 MHz transient at the same corner. Laws of this form, with the
high-pass at one to three times the pin's pole and r to the power 1 or 2, were set against the
blocks' transients at 3-100 MHz and 12.5-100 uA at typ (runs outside the project's targets, not
kept): none holds where a pin swings by more than about 10 U_T (3 MHz at 50 uA, 10 MHz at
100 uA), where the transistors' own terms stay small. The power 1 kept cb_psplit's other points
nearest; for cb_nsplit neither power was nearer at all of them, and the model uses 1 for both.

## The correlator's nodes at 10 MHz

A current wave into one node of the core, both inputs quiet: ibn at 1.35 mV peak to peak moves
I_OUT +0.008 %; the turnaround diode ia at 11.0 mV +0.031 % (with the wave on both inputs ia
ripples 5.9 mV: scaled as its square, +0.009 %); vcas at 38 mV (the P dump's ripple) -0.002 %.
None of them matters against the splitters' terms.

## Above 100 MHz

Earlier runs at gear, reltol 1e-4, read +0.038 % at 300 MHz and +0.11 % at 1 GHz, still rising
at their ends: the simulator's (`notes/failures.md`). Under the five settings of
`doc/model_range.md` every point from 100 MHz up lies within 0.04 % of zero: at typ the halved
step and trapezoidal integration span -0.003 to +0.007 % at 300 MHz and -0.009 to +0.036 % at
1 GHz (the floor); at slow and fast, trapezoidal and gear at the same step agree on +0.006 to
+0.012 % at 1 GHz, which no halved-step run was made to confirm. The pins ripple by 0.29 / 0.18
U_T (N / P) at 300 MHz and 0.09 / 0.05 U_T at 1 GHz, the 1 pF pins and the input nodes' poles near
5 MHz shunting the wave, so every mechanism above falls with the ripple. No shift stands above the
floor there to be taken apart: the paths' own currents (`emi_n`, `emi_p`) carry a floor of
0.05-0.06 % already at 100 MHz (README, Results), so runs that read each path or inject into one
node would not resolve a shift of 0.01 %. The model gives -0.003 to +0.007 % from 300 MHz up,
within its tolerance of every point.
