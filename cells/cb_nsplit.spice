* cb_nsplit: N-type two-stage current splitter, N = 10, I_out = I_in / N^2 = I_in / 100.
* Technique: "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3.1 and
* Figure 2a (current splitter, (W/L)a = N-1, (W/L)b = N/(N-1), (W/L)f = 1, all gates common).
*
* Ports: in   input pin node; takes the 10 uA sink input (IIN_N) from the user's reference
*        out  sinks I_in/100 (100 nA) from cb_corr's PMOS turnaround
*        copy sinks a 1:1 copy of I_in (10 uA) for cb_refmirror, cascoded (R3)
*        dump the stage-2 dump branch (0.9 uA); tied to VDD at the top level (R4)
*        vss
*
* Unit u = W 8u / L 8u. Sizing reasons:
*  - input diode N*u = W/L 10 at 10 uA is 1 uA/sq: V_GS about 0.18 V at ff 70 C (6 U_T, so the
*    diode stays saturated) and 0.28 V at ss 0 C (moderate inversion).
*  - W*L = 64 um^2 a unit: sigma(Vt) = 3.9 mV*um / sqrt(64) = 0.49 mV, about 1.5 % of the single
*    Mf unit's current; 3 sigma of the path stays well inside the trim window.
*  - L = 8 um: subthreshold DIBL (gds/I = 0.47/V at L = 4 um) moved the copy against the diode
*    by 0.6-1.2 % for their 10-20 mV of drain difference; at L = 8 um it is 0.4-0.8 %.
*  - 31 units of 64 um^2 (about 2000 um^2 of gate) on g, behind the input cascode: at 100 MHz g
*    sees 11-12 times less ripple than the pin, which presents about 1.5 pF of its own
*    (input_z bench, typ, slow, fast).
* All gates common (node g): the division follows from the devices' sizes in every region.
* Junction areas on every device: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).
*
* Stage 1: the input diode (10 u) passes 1/N of I_in on through Mb1 = N/(N-1) u.
* Stage 2: of that, Ma2 = (N-1) u takes 9/10 to dump and Mf = u gives 1/10 to out.
* The input cascode Mcin (diode on the pin) and Mccp give the copy's drain the diode's own
* voltage (R3): both carry 10 uA on the same gate, so their sources sit at the same voltage.

* unit device of this splitter: W 8u L 8u
.subckt cb_nsplit_u d g s b
xu d g s b sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends cb_nsplit_u

* cascode unit: W 2u L 2u, run at 0.1 uA/sq like the input cascode
.subckt cb_nsplit_cu d g s b
xu d g s b sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cb_nsplit_cu

.subckt cb_nsplit in out copy dump vss

* input cascode: W/L 100 at 10 uA (0.1 uA/sq), L 2 um to keep its DIBL small; sets the pin at g + V_GS and biases the cascodes
* of every other drain, which run at the same density, so that each drain sits at g
xcin in in g vss sg13_lv_nmos w=200u l=2u ng=20 as=37.4p ad=38p ps=206.8u pd=207.6u

* input diode: 10 units, gate = drain = g
xd0 g g vss vss cb_nsplit_u
xd1 g g vss vss cb_nsplit_u
xd2 g g vss vss cb_nsplit_u
xd3 g g vss vss cb_nsplit_u
xd4 g g vss vss cb_nsplit_u
xd5 g g vss vss cb_nsplit_u
xd6 g g vss vss cb_nsplit_u
xd7 g g vss vss cb_nsplit_u
xd8 g g vss vss cb_nsplit_u
xd9 g g vss vss cb_nsplit_u

* stage 1 series device Mb1 = N/(N-1) u: W 8.89u (10/9 of a unit), same L 8u
xb1 m g vss vss sg13_lv_nmos w=8.89u l=8u ng=1 as=3.02p ad=3.02p ps=18.46u pd=18.46u

* stage 2: Ma2 = 9 units to dump, Mf = 1 unit to out; sources on m
xa0 da g m vss cb_nsplit_u
xa1 da g m vss cb_nsplit_u
xa2 da g m vss cb_nsplit_u
xa3 da g m vss cb_nsplit_u
xa4 da g m vss cb_nsplit_u
xa5 da g m vss cb_nsplit_u
xa6 da g m vss cb_nsplit_u
xa7 da g m vss cb_nsplit_u
xa8 da g m vss cb_nsplit_u
xf0 df g m vss cb_nsplit_u
* stage-2 cascodes, one cascode unit (W 2u L 2u, 0.1 uA/sq) for Mf and nine for Ma2, at the
* input cascode's density, so that da and df sit at g like the diode's drain: without them DIBL
* (gds/I = 0.47/V at L = 4 um) made Mf 17 % low at typ (notes/failures.md)
xac0 dump in da vss cb_nsplit_cu
xac1 dump in da vss cb_nsplit_cu
xac2 dump in da vss cb_nsplit_cu
xac3 dump in da vss cb_nsplit_cu
xac4 dump in da vss cb_nsplit_cu
xac5 dump in da vss cb_nsplit_cu
xac6 dump in da vss cb_nsplit_cu
xac7 dump in da vss cb_nsplit_cu
xac8 dump in da vss cb_nsplit_cu
xfc0 out in df vss cb_nsplit_cu

* copy for the reference mirror: 10 units on g (1:1 with the input diode), cascoded by Mccp,
* the twin of Mcin, so that node cx sits at the diode's drain voltage g
xc0 cx g vss vss cb_nsplit_u
xc1 cx g vss vss cb_nsplit_u
xc2 cx g vss vss cb_nsplit_u
xc3 cx g vss vss cb_nsplit_u
xc4 cx g vss vss cb_nsplit_u
xc5 cx g vss vss cb_nsplit_u
xc6 cx g vss vss cb_nsplit_u
xc7 cx g vss vss cb_nsplit_u
xc8 cx g vss vss cb_nsplit_u
xc9 cx g vss vss cb_nsplit_u
xccp copy in cx vss sg13_lv_nmos w=200u l=2u ng=20 as=37.4p ad=38p ps=206.8u pd=207.6u

.ends cb_nsplit
