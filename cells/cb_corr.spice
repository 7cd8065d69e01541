* cb_corr: current correlator, I_CORR = K_CC I_A I_B / (I_A + I_B), K_CC = S_middle / S_outer.
* "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3.2, Figure 4, and
* Section 4. PMOS translinear core of one unit u: outer diodes A (pa, I_A turned round by an NMOS
* 1:1 mirror) and B (ibn, I_B sunk by cb_nsplit), 32u each; middle pairs, bottom gate on pa, top
* gate on ibn, into the common drain dc: a fixed 51u pair, a fixed half pair (two units in
* series a side), binary pairs 1, 2, 4, 8, 16u on t0..t4 and a second half pair on out_en, each
* switched pair with its own middle node and NMOS drain switch. Searching, K = (51.5 + code)/32;
* at IOUT, K = (52 + code)/32: 2.000 at code 12, a step 1.56 %. dc is the top of an NMOS diode d
* under a diode-connected cascode; the output device on d carries two cascodes, that one's
* twins, with their gates on dc, so the output's drain e sits at d: I_CORR to out or to cmp.
* A third twin on d, its drain et under its own cascode, copies I_CORR to tap while out_en or
* cal_en is high; the trim moves it as it moves IOUT, and the comparator never sees it.
* The core is PMOS because the lv NMOS at 3 nA sits below 4 U_T of V_GS at ff 70 C whatever its
* width, and NMOS outer diodes left saturation (K_CC 17 % high at fast).

* core unit: 3 nA, 0.1 uA/sq, V_SG 0.24-0.41 V; sigma(Vt) 1.3 mV, 0.7 % over 32 units
.subckt cb_corr_u d g s b
xu d g s b sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends cb_corr_u
* 2, 4, 16, 32 units, each its own instance
.subckt cb_corr_u2 d g s b
x0 d g s b cb_corr_u
x1 d g s b cb_corr_u
.ends cb_corr_u2
.subckt cb_corr_u4 d g s b
x0 d g s b cb_corr_u2
x1 d g s b cb_corr_u2
.ends cb_corr_u4
.subckt cb_corr_u16 d g s b
x0 d g s b cb_corr_u4
x1 d g s b cb_corr_u4
x2 d g s b cb_corr_u4
x3 d g s b cb_corr_u4
.ends cb_corr_u16
.subckt cb_corr_u32 d g s b
x0 d g s b cb_corr_u16
x1 d g s b cb_corr_u16
.ends cb_corr_u32
* half pair: two units in series a side
.subckt cb_corr_half d va vb vdd
xb0 n1 va vdd vdd cb_corr_u
xb1 x va n1 vdd cb_corr_u
xt0 n2 vb x vdd cb_corr_u
xt1 d vb n2 vdd cb_corr_u
.ends cb_corr_half
* drain switch: microvolts at 25 nA; L 0.4u, as the gate of an on switch tunnels into its pair
* (0.6 nA at ff 70 C with L 1u), and a shorter one leaks more when off
.subckt cb_corr_sw d g s b
xs d g s b sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cb_corr_sw
* steering pair: y to d while g is high, else to the dump dn, so an off pair keeps its current
* and its middle node; a floating drain dumped its charge into d at each trial bit
.subckt cb_corr_steer y g gb d dn vss
xon y g d vss cb_corr_sw
xoff y gb dn vss cb_corr_sw
.ends cb_corr_steer
* local inverter, minimum devices
.subckt cb_corr_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends cb_corr_inv
* NMOS long unit
.subckt cb_corr_nl d g s b
xu d g s b sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cb_corr_nl
* NMOS stack: four long units in series
.subckt cb_corr_nst d g s b
x0 n1 g s b cb_corr_nl
x1 n2 g n1 b cb_corr_nl
x2 n3 g n2 b cb_corr_nl
x3 d g n3 b cb_corr_nl
.ends cb_corr_nst

.subckt cb_corr ia ibn out cmp tap vcas out_en cmp_en cal_en t0 t1 t2 t3 t4 vdd vss
* I_A turnaround: four stacks a side, 1 uA/sq, V_GS near 0.2 V at fast; 160 um^2, 0.31 mV.
* The copy's cascode on vcas holds tx near the diode's voltage: with tx at pa it ran 4-7 % high.
xtd0 ia ia vss vss cb_corr_nst
xtd1 ia ia vss vss cb_corr_nst
xtd2 ia ia vss vss cb_corr_nst
xtd3 ia ia vss vss cb_corr_nst
xtc0 tx ia vss vss cb_corr_nst
xtc1 tx ia vss vss cb_corr_nst
xtc2 tx ia vss vss cb_corr_nst
xtc3 tx ia vss vss cb_corr_nst
xtcc pa vcas tx vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outer diodes A and B
xoa pa pa vdd vdd cb_corr_u32
xob ibn ibn vdd vdd cb_corr_u32

* fixed pair, 51u = 32 + 16 + 2 + 1
xfb0 xf pa vdd vdd cb_corr_u32
xfb1 xf pa vdd vdd cb_corr_u16
xfb2 xf pa vdd vdd cb_corr_u2
xfb3 xf pa vdd vdd cb_corr_u
xft0 dc ibn xf vdd cb_corr_u32
xft1 dc ibn xf vdd cb_corr_u16
xft2 dc ibn xf vdd cb_corr_u2
xft3 dc ibn xf vdd cb_corr_u
* fixed half pair
xh0 dc pa ibn vdd cb_corr_half
* out_en half pair: the kept code rounds to nearest
xh1 yh pa ibn vdd cb_corr_half
xsh yh out_en out_enb dc dnc vss cb_corr_steer

* binary pairs 1, 2, 4, 8, 16u
xb0b x0 pa vdd vdd cb_corr_u
xb0t y0 ibn x0 vdd cb_corr_u
xs0 y0 t0 tb0 dc dnc vss cb_corr_steer
xi0 tb0 t0 vdd vss cb_corr_inv
xb1b x1 pa vdd vdd cb_corr_u2
xb1t y1 ibn x1 vdd cb_corr_u2
xs1 y1 t1 tb1 dc dnc vss cb_corr_steer
xi1 tb1 t1 vdd vss cb_corr_inv
xb2b x2 pa vdd vdd cb_corr_u4
xb2t y2 ibn x2 vdd cb_corr_u4
xs2 y2 t2 tb2 dc dnc vss cb_corr_steer
xi2 tb2 t2 vdd vss cb_corr_inv
xb3b0 x3 pa vdd vdd cb_corr_u4
xb3b1 x3 pa vdd vdd cb_corr_u4
xb3t0 y3 ibn x3 vdd cb_corr_u4
xb3t1 y3 ibn x3 vdd cb_corr_u4
xs3 y3 t3 tb3 dc dnc vss cb_corr_steer
xi3 tb3 t3 vdd vss cb_corr_inv
xb4b x4 pa vdd vdd cb_corr_u16
xb4t y4 ibn x4 vdd cb_corr_u16
xs4 y4 t4 tb4 dc dnc vss cb_corr_steer
xi4 tb4 t4 vdd vss cb_corr_inv

* output mirror: 0.33 uA/sq. Its mismatch is inside the trim: the comparator sees this very
* output device.
xmd d d vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmo e d vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* tap copy, xmo's twin
xmt et d vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* diode cascode, the output cascodes' twin: e sits 0.2-8 mV above d (vcas held it 40-125 mV
* above); L 16u for little DIBL against out; dc 0.6 V at slow leaves the switches on
xmc dc dc d vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dump, the same stack: dnc near dc, so a pair keeps its operating point when steered
xdn dn dn vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdnc dnc dnc dn vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dump keeper, about 12 nA on pa: with no pair dumped (code 31) dnc fell toward VSS and the off
* switches leaked from dc into it (a code 30-31 step of half a step at ff 70 C)
xkp dnc pa vdd vdd sg13_lv_pmos w=0.6u l=5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* output cascodes, gates from dc; IOUT down to 0.3 V
xco out go e vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcc cmp gc e vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tap cascode, their twin
xct tap gt et vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode gate steering: dc passed, or VSS
xpo dc out_en go vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno go out_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc dc cmp_en gc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc gc cmp_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* tap: dc on out_en or cal_en, VSS on neither. Searching and after DONE alike, one pass device
* and one pull-down are off with dc across, so their leakage from dc (0.15 % of I_CORR at fast)
* is the same in both and the trim takes it out.
xpt dc out_en gt vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpl dc cal_en gt vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnt gt out_enb nt vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnl nt cal_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xion out_enb out_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiop out_enb out_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xicn cmp_enb cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xicp cmp_enb cmp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiln cal_enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xilp cal_enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends cb_corr
