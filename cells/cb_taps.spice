* cb_taps: eight fan-out taps of the trimmed 100 nA, each 0 to 7 units on a 3-bit code.
* P master: wide-swing cascoded PMOS diode on tap, its unit's gate at the top of its own
* cascode; cb_corr's tap copy sinks I_CORR from tap. Four P units from tap feed the N master
* tn, four units of the same form in NMOS. Taps 4-7 source from P units on tap, taps 0-3 sink
* from N units on tn, in groups of 1, 2 and 4 units, each unit under its own cascode, a twin of
* its master's stack.
* A group is off with its cascode gate at its rail (N: VSS, P: VDD); its unit gate stays on
* the master. The N cascodes are thick oxide, so an off N group draws no channel current
* at ff 70 C. The cascode biases vcp and vcn are two 100 nA branches mirrored from the vcas
* diode, so no bias of this cell waits on the masters.

* P unit: 100 nA, 1 uA/sq, strong inversion; sigma(I) 0.84 %
.subckt cb_taps_pu d g s b
xu d g s b sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cb_taps_pu
* P cascode unit
.subckt cb_taps_pc d g s b
xu d g s b sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cb_taps_pc
* N unit: 100 nA, 3.5 uA/sq; L 35u for the master's cascode 90 mV above y at ff 70 C
* (L 25u: a code-1 tap 1.6 % high there); strong inversion cost the swing; sigma(I) 0.89 %
.subckt cb_taps_nu d g s b
xu d g s b sg13_lv_nmos w=1u l=35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cb_taps_nu
* N cascode unit: thick oxide, 2 pA off at ff 70 C. A thin-oxide cascode at V_GS 0 ran
* 0.35 nA of channel current there (L 60u: 0.25 nA), a code-1 tap 2.7 % high.
* W 4u: its V_T spread reaches the unit through y (W 1u: code-1 sigma 1.24 %, W 4u 1.17 %);
* W 8u kicked another tap 40 % at a group's turn-on; L 2u: code 1 0.3 % lower at ff 70 C
.subckt cb_taps_nc d g s b
xu d g s b sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cb_taps_nc

* unit stacks: unit under its cascode
.subckt cb_taps_ps d g c vdd
xu x g vdd vdd cb_taps_pu
xc d c x vdd cb_taps_pc
.ends cb_taps_ps
.subckt cb_taps_ns d g c vss
xu y g vss vss cb_taps_nu
xc d c y vss cb_taps_nc
.ends cb_taps_ns

* P master quad: two units in series, twice, one unit's W/L at a quarter of its sigma^2.
* Of full units the quad ran 1 % above a unit at 0.15-0.2 V of V_SD; W 0.99u evens it.
.subckt cb_taps_pq d g vdd
x0 m0 g vdd vdd sg13_lv_pmos w=0.99u l=10u ng=1 as=0.337p ad=0.337p ps=2.66u pd=2.66u
x1 d g m0 vdd sg13_lv_pmos w=0.99u l=10u ng=1 as=0.337p ad=0.337p ps=2.66u pd=2.66u
x2 m1 g vdd vdd sg13_lv_pmos w=0.99u l=10u ng=1 as=0.337p ad=0.337p ps=2.66u pd=2.66u
x3 d g m1 vdd sg13_lv_pmos w=0.99u l=10u ng=1 as=0.337p ad=0.337p ps=2.66u pd=2.66u
.ends cb_taps_pq

* local inverter, minimum devices
.subckt cb_taps_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends cb_taps_inv

* sink tap: groups 1, 2, 4 on e0..e2; cascode gates vcn passed, or VSS. vcn sits 0.78 V up at
* slow, beyond an NMOS pass at 1.08 V: each group's switch is an inverter on vcn, from eb.
* Pull-downs thick oxide: a thin one leaks nA from an on group's gate into vcn at ff 70 C.
.subckt cb_taps_ntap out e0 e1 e2 g vcn vdd vss
xs0 c0 eb0 vcn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0 c0 eb0 vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0 eb0 e0 vdd vss cb_taps_inv
xs1 c1 eb1 vcn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1 c1 eb1 vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1 eb1 e1 vdd vss cb_taps_inv
xs2 c2 eb2 vcn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2 c2 eb2 vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2 eb2 e2 vdd vss cb_taps_inv
* line keeper: gate tunnelling, 0.4 pA at slow, 45 pA at ff 70 C near VDD. An off line is
* held by fA of thick-oxide cascodes, and no operating point at slow converges without it.
xk vss out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa0 out g c0 vss cb_taps_ns
xb0 out g c1 vss cb_taps_ns
xb1 out g c1 vss cb_taps_ns
xc0 out g c2 vss cb_taps_ns
xc1 out g c2 vss cb_taps_ns
xc2 out g c2 vss cb_taps_ns
xc3 out g c2 vss cb_taps_ns
.ends cb_taps_ntap

* source tap: groups 1, 2, 4 on e0..e2; cascode gates vcp passed, or VDD; pull-ups thick oxide,
* as a thin one lifts vcp with every group on, and vcn with it
.subckt cb_taps_ptap out e0 e1 e2 g vcp vdd vss
xs0 vcp e0 c0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0 c0 e0 vdd vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1 vcp e1 c1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1 c1 e1 vdd vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 vcp e2 c2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2 c2 e2 vdd vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa0 out g c0 vdd cb_taps_ps
xb0 out g c1 vdd cb_taps_ps
xb1 out g c1 vdd cb_taps_ps
xc0 out g c2 vdd cb_taps_ps
xc1 out g c2 vdd cb_taps_ps
xc2 out g c2 vdd cb_taps_ps
xc3 out g c2 vdd cb_taps_ps
.ends cb_taps_ptap

.subckt cb_taps tap tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15
+ tg16 tg17 tg18 tg19 tg20 tg21 tg22 tg23 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vcas vdd vss

* cascode biases: vcas diode (W 0.3u L 4u, 0.9 uA) mirrored 1:9 into a long PMOS diode, vcp,
* one P cascode V_SG plus about 6.6 U_T below VDD; vcp's twin into a thick-oxide diode, vcn,
* one N cascode V_GS plus 125-155 mV over the corners: y tracks, as diode and cascodes are
* one device (vcas left the N units 3.9 U_T at ff 70 C); L 4u leaves the N master's cascode
* 120 mV at ff 70 C
xvm vcp vcas vss vss sg13_lv_nmos w=0.15u l=18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xvd vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvp vcn vcp vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvn vcn vcn vss vss sg13_hv_nmos w=0.4u l=4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* P master: quad under one cascode unit, gate at the cascode's drain
xpm xp tap vdd cb_taps_pq
xpmc tap vcp xp vdd cb_taps_pc
* P to N: four unit stacks into the N master, 400 nA: the N bus's 28 tap units settle four
* times faster after a group's turn-on kick (one unit: 26.6 us to 1 % at slow)
xpn0 tn tap vcp vdd cb_taps_ps
xpn1 tn tap vcp vdd cb_taps_ps
xpn2 tn tap vcp vdd cb_taps_ps
xpn3 tn tap vcp vdd cb_taps_ps
* N master: four unit stacks, gates at the cascodes' drains
xnm0 tn tn vcn vss cb_taps_ns
xnm1 tn tn vcn vss cb_taps_ns
xnm2 tn tn vcn vss cb_taps_ns
xnm3 tn tn vcn vss cb_taps_ns

* sink taps 0-3
xt0 tap0 tg0 tg1 tg2 tn vcn vdd vss cb_taps_ntap
xt1 tap1 tg3 tg4 tg5 tn vcn vdd vss cb_taps_ntap
xt2 tap2 tg6 tg7 tg8 tn vcn vdd vss cb_taps_ntap
xt3 tap3 tg9 tg10 tg11 tn vcn vdd vss cb_taps_ntap
* source taps 4-7
xt4 tap4 tg12 tg13 tg14 tap vcp vdd vss cb_taps_ptap
xt5 tap5 tg15 tg16 tg17 tap vcp vdd vss cb_taps_ptap
xt6 tap6 tg18 tg19 tg20 tap vcp vdd vss cb_taps_ptap
xt7 tap7 tg21 tg22 tg23 tap vcp vdd vss cb_taps_ptap

* wire estimates: gate buses across the taps' units, vcp's bus, each tap line to its pin
xcparasitic_tap tap vss cparasitic c=60f
xcparasitic_tn tn vss cparasitic c=60f
xcparasitic_vcp vcp vss cparasitic c=40f
xcparasitic_vcn vcn vss cparasitic c=40f
xcparasitic_tap0 tap0 vss cparasitic c=10f
xcparasitic_tap1 tap1 vss cparasitic c=10f
xcparasitic_tap2 tap2 vss cparasitic c=10f
xcparasitic_tap3 tap3 vss cparasitic c=10f
xcparasitic_tap4 tap4 vss cparasitic c=10f
xcparasitic_tap5 tap5 vss cparasitic c=10f
xcparasitic_tap6 tap6 vss cparasitic c=10f
xcparasitic_tap7 tap7 vss cparasitic c=10f
.ends cb_taps
