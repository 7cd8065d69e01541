* cb_psplit: P-type two-stage current splitter, N = 10, all unit gates on the pin, I_out = I_in / 100.
* "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3.1, Figure 2b, the
* complement of cb_nsplit: input diode 10u on in; Mb1 passes 1/N on to m; Ma2 (9u) takes 9/10 to
* dump (cb_bias makes vcas of it) and Mf (1u) 1/10 to out. The pin is the diode alone, at
* VDD - V_SG (0.63 V at slow), leaving the user's sink its headroom: at L 4u the lv PMOS moved the
* ratio by under 0.1 % with its drains 0.35 V apart. Stage-2 cascodes, gates on VSS, give Mf and
* Ma2 one drain voltage.

* unit: W 16u (ng 2) L 4u, 64 um^2 for 0.28 mV sigma(Vt); the diode at 0.25 uA/sq
.subckt cb_psplit_u d g s b
xu d g s b sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
.ends cb_psplit_u

* cascode unit: W 2u L 1u, weak inversion
.subckt cb_psplit_cu d g s b
xu d g s b sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cb_psplit_cu

.subckt cb_psplit in out dump vdd vss
* input diode: 10u on the pin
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

* Mb1: 10/9 of a unit
xb1 m in vdd vdd sg13_lv_pmos w=17.78u l=4u ng=2 as=6.04p ad=3.38p ps=36.92u pd=18.54u

* stage 2: Ma2 to da, Mf to df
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
* stage-2 cascodes, one density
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
