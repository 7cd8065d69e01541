* cb_nsplit: N-type two-stage current splitter, N = 10, all unit gates on g, I_out = I_in / 100.
* "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3.1, Figure 2a:
* (W/L)a = N-1, (W/L)b = N/(N-1), (W/L)f = 1. Input diode 10u on g; Mb1 passes 1/N on to m;
* of that Ma2 (9u) takes 9/10 to dump and Mf (1u) 1/10 to out. The copy (10u on g) feeds the
* reference mirror. Two diode-connected cascodes stacked on the input, Mcin2 on the pin and Mcin
* on cg, bias the cascodes of every drain: on cg, each drain sits at g; the copy's second
* cascode Mccp2 on the pin takes the copy's large V_DS, so Mccp sees Mcin's own V_DS and the
* copy's drain cx follows g within a millivolt at every corner.

* unit: W 8u L 8u; 64 um^2 for 0.5 mV sigma(Vt), L 8u against DIBL
.subckt cb_nsplit_u d g s b
xu d g s b sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends cb_nsplit_u

* cascode unit: W 2u L 2u, 0.1 uA/sq like Mcin
.subckt cb_nsplit_cu d g s b
xu d g s b sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cb_nsplit_cu

.subckt cb_nsplit in out copy dump vss

* input cascodes, W/L 100 at 10 uA (0.1 uA/sq)
xcin2 in in cg vss sg13_lv_nmos w=200u l=2u ng=20 as=37.4p ad=38p ps=206.8u pd=207.6u
xcin cg cg g vss sg13_lv_nmos w=200u l=2u ng=20 as=37.4p ad=38p ps=206.8u pd=207.6u

* input diode: 10u, 1 uA/sq, V_GS 0.18 V (ff 70 C) to 0.28 V (ss 0 C)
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

* Mb1: 10/9 of a unit
xb1 m g vss vss sg13_lv_nmos w=8.89u l=8u ng=1 as=3.02p ad=3.02p ps=18.46u pd=18.46u

* stage 2: Ma2 to da, Mf to df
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
* stage-2 cascodes at Mcin's density; without them DIBL made Mf 17 % low
xac0 dump cg da vss cb_nsplit_cu
xac1 dump cg da vss cb_nsplit_cu
xac2 dump cg da vss cb_nsplit_cu
xac3 dump cg da vss cb_nsplit_cu
xac4 dump cg da vss cb_nsplit_cu
xac5 dump cg da vss cb_nsplit_cu
xac6 dump cg da vss cb_nsplit_cu
xac7 dump cg da vss cb_nsplit_cu
xac8 dump cg da vss cb_nsplit_cu
xfc0 out cg df vss cb_nsplit_cu

* copy: 10u on g, twice cascoded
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
xccp c2 cg cx vss sg13_lv_nmos w=200u l=2u ng=20 as=37.4p ad=38p ps=206.8u pd=207.6u
xccp2 copy in c2 vss sg13_lv_nmos w=200u l=2u ng=20 as=37.4p ad=38p ps=206.8u pd=207.6u
.ends cb_nsplit
