* cb_corr: current correlator, I_CORR = K_CC * I_A * I_B / (I_A + I_B), K_CC = S_middle / S_outer,
* with a 5-bit binary trim of the middle pair and a cascoded output steered to IOUT or to the
* comparator. Technique: "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3.2
* and Figure 4 (the current correlator), and Section 4 (N-P offset compensation).
*
* Ports: ia      I_A in, sourced by cb_psplit (100 nA), into the NMOS 1:1 turnaround's diode
*        ibn     I_B out, sunk by cb_nsplit (100 nA), straight from the outer PMOS diode B
*        out     the IOUT cascode's drain (sinks I_CORR while out_en)
*        cmp     the comparator cascode's drain (sinks I_CORR while cmp_en)
*        vcas    cascode bias from cb_bias
*        out_en cmp_en t0..t4   digital, 0 / VDD
*        vdd vss
*
* The translinear core is PMOS. In this kit the lv NMOS at a few nA sits near V_GS = 0 at fast
* 70 C whatever its width (3 nA in W 0.15-1u, L 10u: 47-63 mV), below 4 U_T, so NMOS outer diodes
* leave saturation: a first NMOS core gave K_CC 17 % high at fast (notes/failures.md). The lv PMOS
* at the same density keeps V_SG at 0.24 V there, and K_CC stays within 2.00-2.02 over the corners.
*
* One core unit u = PMOS W 0.3u L 10u. Sizing reasons:
*  - 3 nA a unit (100 nA in 32 units), 0.1 uA/sq: weak inversion, V_SG 0.24 V (fast) to 0.41 V
*    (slow); the product law held within 1.5 % with I_B 30 % below I_A.
*  - sigma(Vt) = 2.2 mV*um / sqrt(3 um^2) = 1.3 mV a unit, near 4 % of a unit's current; 0.7 %
*    over a 32-unit outer diode. Each binary pair's error is under a tenth of its weight.
*  - gate area kept small: about 120 units on each diode node, 5 pF, settles in about 2 us at
*    100 nA; these nodes move only when the inputs do, not with the code.
* Outer diodes 32u each. Middle pairs, bottom gate on V_A (pa), top gate on V_B (ibn): fixed 51u
* pair, fixed half pair (two units in series on each side), binary pairs 1, 2, 4, 8, 16u on t0..t4,
* and a second half pair on only with out_en (R1). While searching K = (51.5 + code)/32; at IOUT
* K = (52 + code)/32: code 12 gives 2.000, a step is 1/64 of K at code 12 (1.56 %) (R2).
* Each switched pair has its own middle node and an NMOS drain switch to the common drain d; d
* sits at the output mirror's V_GS (0.15-0.3 V), so an off switch (gate at VSS) has V_GS below
* -0.15 V and leaks little.
* Junction areas on every device: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

* core unit, PMOS
.subckt cb_corr_u d g s b
xu d g s b sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends cb_corr_u
* 2, 4, 16 and 32 core units in parallel, each unit its own instance (own mismatch draw)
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
* half pair: two units in series on each side (0.5u), with its own inner nodes; drain d
.subckt cb_corr_half d va vb vdd
xb0 n1 va vdd vdd cb_corr_u
xb1 x va n1 vdd cb_corr_u
xt0 n2 vb x vdd cb_corr_u
xt1 d vb n2 vdd cb_corr_u
.ends cb_corr_half
* drain switch: NMOS W 0.15u L 1u; on, V_GS = VDD - V(d) > 0.6 V drops microvolts at 25 nA
.subckt cb_corr_sw d g s b
xs d g s b sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cb_corr_sw
* NMOS long unit W 1u L 10u; four in series make an L 40u device
.subckt cb_corr_nl d g s b
xu d g s b sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cb_corr_nl
* NMOS stack: W 1u, L 40u (four long units in series, all gates common)
.subckt cb_corr_nst d g s b
x0 n1 g s b cb_corr_nl
x1 n2 g n1 b cb_corr_nl
x2 n3 g n2 b cb_corr_nl
x3 d g n3 b cb_corr_nl
.ends cb_corr_nst

.subckt cb_corr ia ibn out cmp vcas out_en cmp_en t0 t1 t2 t3 t4 vdd vss
* I_A turnaround: NMOS 1:1, four stacks (W/L 4 x 1/40 = 0.1) a side, 1 uA/sq at 100 nA, so the
* diode's V_GS stays near 0.2 V at fast (over 4 U_T); 160 um^2 a side: sigma(Vt) 0.31 mV, under
* 1 % of the current. Diode on ia, copy sinking I_A from the outer diode A (node pa) through a
* cascode on vcas, which holds the copy's drain (tx) near 0.2 V, close to the diode's 0.19-0.31 V:
* with the copy's drain at pa (0.7-1.1 V) the copy ran 4-7 % high.
xtd0 ia ia vss vss cb_corr_nst
xtd1 ia ia vss vss cb_corr_nst
xtd2 ia ia vss vss cb_corr_nst
xtd3 ia ia vss vss cb_corr_nst
xtc0 tx ia vss vss cb_corr_nst
xtc1 tx ia vss vss cb_corr_nst
xtc2 tx ia vss vss cb_corr_nst
xtc3 tx ia vss vss cb_corr_nst
xtcc pa vcas tx vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outer diodes, 32u each: V_A on pa, V_B on ibn
xoa pa pa vdd vdd cb_corr_u32
xob ibn ibn vdd vdd cb_corr_u32

* fixed middle pair, 51u = 32 + 16 + 2 + 1: bottom on V_A to node xf, top on V_B to d
xfb0 xf pa vdd vdd cb_corr_u32
xfb1 xf pa vdd vdd cb_corr_u16
xfb2 xf pa vdd vdd cb_corr_u2
xfb3 xf pa vdd vdd cb_corr_u
xft0 d ibn xf vdd cb_corr_u32
xft1 d ibn xf vdd cb_corr_u16
xft2 d ibn xf vdd cb_corr_u2
xft3 d ibn xf vdd cb_corr_u
* fixed half pair (0.5u)
xh0 d pa ibn vdd cb_corr_half
* half pair on only with out_en (R1): makes the kept code round to nearest
xh1 yh pa ibn vdd cb_corr_half
xsh yh out_en d vss cb_corr_sw

* binary pairs 1, 2, 4, 8, 16u, each with its own middle node x# and drain switch from y# to d
xb0b x0 pa vdd vdd cb_corr_u
xb0t y0 ibn x0 vdd cb_corr_u
xs0 y0 t0 d vss cb_corr_sw
xb1b x1 pa vdd vdd cb_corr_u2
xb1t y1 ibn x1 vdd cb_corr_u2
xs1 y1 t1 d vss cb_corr_sw
xb2b x2 pa vdd vdd cb_corr_u4
xb2t y2 ibn x2 vdd cb_corr_u4
xs2 y2 t2 d vss cb_corr_sw
xb3b0 x3 pa vdd vdd cb_corr_u4
xb3b1 x3 pa vdd vdd cb_corr_u4
xb3t0 y3 ibn x3 vdd cb_corr_u4
xb3t1 y3 ibn x3 vdd cb_corr_u4
xs3 y3 t3 d vss cb_corr_sw
xb4b x4 pa vdd vdd cb_corr_u16
xb4t y4 ibn x4 vdd cb_corr_u16
xs4 y4 t4 d vss cb_corr_sw

* output mirror, NMOS 1:1, one device a side, W 3u L 10u (W/L 0.3, 0.33 uA/sq at 100 nA):
* weak inversion, so that the output device is saturated with its drain e held near 0.2 V (a
* first cut at W/L 0.1 sat at the edge of saturation there: 1.6 % of I_OUT for 10 mV of e); the
* diode's V_GS stays near 0.15 V at fast (5 U_T). Gate area 60 um^2 in all: d settles in about
* 0.3 us after a trial code is set (the reset cycle is 1 us). Its mismatch (about 3 %) is inside
* the trim, since the comparator sees this very output device.
xmd d d vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmo e d vss vss sg13_lv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* output cascodes on e, W 1u L 2u: L 2 um keeps the one that is off (gate at VSS, V_GS = -V(e))
* from leaking; vcas holds e near 0.2 V so that IOUT can go down to 0.3 V (swing row)
xco out go e vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcc cmp gc e vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate steering: out_en / cmp_en pass vcas (NMOS pass; the gate draws no current), else the
* gate is pulled to VSS; local inverters make the complements (minimum devices)
xpo vcas out_en go vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno go out_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc vcas cmp_en gc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc gc cmp_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xion out_enb out_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiop out_enb out_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xicn cmp_enb cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xicp cmp_enb cmp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends cb_corr
