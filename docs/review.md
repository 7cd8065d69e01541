# cushion-bias: the design review's table

Findings R1 to R9 of the architecture's design review, each with the run that shows it handled
and its figure, or pending with the reason. All figures are from the schematic (kit transistors,
junction areas, estimated wire loads), made with `signoff sim signoff/cushion_bias.toml BENCH
--corner CORNER` on the benches named; the sign-off run in CI makes the row figures again. Corners
are those of the lock: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C), fast (ff, 1.32 V, 70 C).
A trim step is 1/32 of K_CC's unit, 1.56 % of I_OUT.

| tag | run | figure | status |
|---|---|---|---|
| R1 | `cal` at typ, slow, fast; `mc` (40 seeds) | error after trim −0.06 % (typ), +0.55 % (slow), +1.72 % (fast) against ±(0.78 % + the reference's error); mc mean error +0.44 % | handled at typ and slow; at fast the +1.72 % holds I_REF's +0.87 % (R3, open) |
| R2 | `window` at typ, slow, fast; `cal` pre-trim; `mc` | window −22.1 %/+22.1 % (typ), −22.2/+22.1 (slow), −22.2/+22.4 (fast); pre-trim +3.05 % (typ), −2.37 % (slow), +11.31 % (fast); seeds at typ −4.1 % to +9.3 % | handled: every pre-trim value run is at least 10 % inside the window (corners and mismatch together not run) |
| R3 | `refmirror` at typ, slow, fast | V_DS(copy) − V_DS(diode) 9.4 / 0.2 / 17.4 mV; V_SD(100:1 out) − V_SG(diode) 0.03 / −0.52 / 0.06 mV; I_REF/I_IN error +0.43 / −0.02 / +0.87 % (typ / slow / fast) | voltages within 50 mV at every corner; the ratio within 0.5 % at typ and slow, **open at fast** (+0.87 %), listed as `review-R3-fast` |
| R4 | `split_ratio` at typ, slow, fast; `cal` at typ | ratio N 99.84 / 101.94 / 98.69, P 100.72 / 101.34 / 99.91 (typ / slow / fast); pre-trim at typ +3.05 % | handled (100 ± 2 and ±10 %) |
| R5 | `cal` at slow | I_REF's error at the start of the first integration at most 0.05 % (gate 0.012 mV from its final value), 0.31 % at fast | handled (within 0.5 %) |
| R6 | `cal` at typ, slow, fast (1 pF and a kit PMOS diode on IOUT) | 45 cycles from EN to I_OUT within 1 % of its final value, at each corner | handled; the IOUT waveform stays in each run's folder (`cal.txt`), not committed |
| R7 | none yet | — | **pending**: `inok` (the presence detector in cb_bias) is not built, nor the cal cases with IIN_P late and IIN_N absent; the logic's rule for `inok` is built (`rtl/cb_sar.sv`); listed as `inok` |
| R8 | `cal` at typ; `cmp_block` at typ | dec 72 nV 25 µs after DONE, idd 22.33 µA (typ) from the transient 20-25 µs after DONE; cal low: dec 72 nV, cb_cmp's supply current 0.69 nA | handled (the DC run with cal low is the transient's cal-low phase of `cmp_block`, read 2-5 µs after cal fell) |
| R9 | `emi_n`, `emi_p`, `emi`, `input_z` at typ, slow, fast, 50 µA peak at 100 MHz | N path −0.047 / −0.042 / −0.159 %, input ripple 61.4 / 62.4 / 59.7 mV p-p (1.19 / 1.33 / 1.01 U_T); P path −0.0044 / −0.0017 / −0.0061 %, 27.7 / 28.0 / 27.5 mV p-p (0.54 / 0.59 / 0.46 U_T); whole core +0.0069 / +0.0088 / +0.0183 % (typ / slow / fast) | the signs agree (both paths low) and each shift is far inside 15 %, so the correlator has little to cancel. The pins present 2.5 pF (N) and 5.5 pF (P) at 100 MHz with the bench's 1 pF (`input_z`, every corner), against the plan's 3.5 pF; cb_nsplit's common gate sees 11-12 times less ripple than its pin. The N node's ripple is 1.33 U_T at slow, above the plan's sizing rule of about 1 U_T, while its shift is 0.04 % |

## Notes on the runs

- R1: the sign-off's `cal` rows and the `mc` row are the same benches; the figures above are from
  single runs at each corner (`signoff sim ... cal --corner typ`, `slow`, `fast`) and one
  `signoff sim ... mc --samples 40` (3σ about the mean 3.38 %, codes 6 to 16).
- R5 is read from the reference mirror's gate: a PMOS in weak inversion changes its current by
  exp(ΔV_SG / n U_T), so 100 (exp(|ΔV| / U_T) − 1) bounds I_REF's error for any n ≥ 1. I_REF
  itself has no probe in the top cell.
- R9: the plan's sizing rule (ripple at most about 1 U_T at 0 C) assumed a rectification
  coefficient α of about 0.17, sized for a 15 % shift; the measured shifts are at most 0.16 %, so
  the rule is not binding here. The whole core shifts the other way from both paths, by under
  0.02 %; what sets that sign has not been taken apart.
