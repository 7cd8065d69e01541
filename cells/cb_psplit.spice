* cb_psplit: P-type two-stage current splitter, N = 10, I_out = I_in / N^2 = I_in / 100.
* Technique: "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3.1 and
* Figure 2b (the P-type current splitter); the complement of cb_nsplit.
*
* Ports: in   input pin node; gives the 10 uA source input (IIN_P) out to the user's sink
*        out  sources I_in/100 (100 nA) into cb_corr (its current I_A)
*        dump the stage-2 dump branch (0.9 uA); feeds cb_bias, which makes vcas of it
*        vdd vss
*
* Unit u = W 16u (2 fingers of 8u) / L 4u. Sizing reasons:
*  - input diode N*u = W/L 40 at 10 uA is 0.25 uA/sq: weak to moderate inversion for the kit's
*    lv PMOS, V_SG about 0.35-0.45 V over the corners.
*  - W*L = 64 um^2 a unit: sigma(Vt) = 2.2 mV*um / sqrt(64) = 0.28 mV, under 1 % of the single
*    Mf unit's current.
*  - the kit's lv PMOS at L = 4 um shows little DIBL: with the stage-2 drains 0.35 V away from the
*    diode's the ratio moved by under 0.1 % (a run at typ, slow and fast), so unlike cb_nsplit the
*    input needs no stacked cascode and the pin stays at VDD - V_SG (0.63 V at slow), leaving the
*    user's sink its headroom. Stage 2 has cascodes with their gates on VSS, so that Mf and Ma2
*    see the same drain voltage whatever out (cb_corr's diode) and dump (cb_bias) sit at.
* All gates common (node in, the pin). Junction areas on every device (kit formulas for ng fingers).

* unit device of this splitter: W 16u (ng 2) L 4u
.subckt cb_psplit_u d g s b
xu d g s b sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
.ends cb_psplit_u

* cascode unit: W 2u L 1u, 0.05 uA/sq in Mf's cascode, weak inversion
.subckt cb_psplit_cu d g s b
xu d g s b sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cb_psplit_cu

.subckt cb_psplit in out dump vdd vss
* input diode: 10 units, gate = drain = in (the pin)
xd0 in in vdd vdd cb_psplit_u
xd1 in in vdd vdd cb_psplit_u
xd2 in in vdd vdd cb_psplit_u
xd3 in in vdd vdd cb_psplit_u
xd4 in in vdd vdd cb_psplit_u
xd5 in in vdd vdd cb_psplit_u
xd6 in in vdd vdd cb_psplit_u
xd7 in in vdd vdd cb_psplit_u
xd8 in in vdd vdd cb_psplit_u
xd9 in in vdd vdd cb_psplit_u

* stage 1 series device Mb1 = N/(N-1) u: W 17.78u (10/9 of a unit), same L
xb1 m in vdd vdd sg13_lv_pmos w=17.78u l=4u ng=2 as=6.04p ad=3.38p ps=36.92u pd=18.54u

* stage 2: Ma2 = 9 units to dump, Mf = 1 unit to out; sources on m
xa0 da in m vdd cb_psplit_u
xa1 da in m vdd cb_psplit_u
xa2 da in m vdd cb_psplit_u
xa3 da in m vdd cb_psplit_u
xa4 da in m vdd cb_psplit_u
xa5 da in m vdd cb_psplit_u
xa6 da in m vdd cb_psplit_u
xa7 da in m vdd cb_psplit_u
xa8 da in m vdd cb_psplit_u
xf0 df in m vdd cb_psplit_u
* stage-2 cascodes, gates on VSS: one cascode unit for Mf, nine for Ma2 (same density, so da = df)
xac0 dump vss da vdd cb_psplit_cu
xac1 dump vss da vdd cb_psplit_cu
xac2 dump vss da vdd cb_psplit_cu
xac3 dump vss da vdd cb_psplit_cu
xac4 dump vss da vdd cb_psplit_cu
xac5 dump vss da vdd cb_psplit_cu
xac6 dump vss da vdd cb_psplit_cu
xac7 dump vss da vdd cb_psplit_cu
xac8 dump vss da vdd cb_psplit_cu
xfc0 out vss df vdd cb_psplit_cu

.ends cb_psplit
