* cb_refmirror: 100:1 long-channel PMOS mirror of the N input's copy, the quiet reference;
* on only while cal is high. The copy enters the 100-unit diode vg through a PMOS switch; one
* unit sources I_REF into the comparator node, which the comparator resets to vg, so the output
* works at the diode's own V_SD. cal low opens the switch and pulls vg to VDD.
.subckt cb_refmirror copy ref vg cal vdd vss
* diode: 100 units of W 3u L 10u; its kit mismatch is delvto / sqrt(m W L), the spread of the
* sum of 100 independent units; its 40 pF of gate slews from VDD in about 2 us at 10 uA
xd vg vg vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* output: one unit, 0.33 uA/sq; sigma(Vt) 0.40 mV, 1.2 % of I_REF
xo ref vg vdd vdd sg13_lv_pmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* copy switch: under 30 mV at 10 uA
xsw vg calb copy vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* gate pull-up, cal low
xpu vg cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* calb
xin calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends cb_refmirror
