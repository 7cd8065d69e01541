* cb_bias: cascode bias vcas from the P splitter's dump, and inok, a detector of both inputs.
* vcas: the P dump (0.9 uA) into a long NMOS diode; no supply current of its own.
* inok: the N dump (0.9 uA, which went to VDD) through a PMOS diode vpn; each dump mirrored
* into two current-compare nodes. np (P missing) is high when I_N/36 > I_P/18, nn (N present)
* is high when I_N/18 > I_P/36: inok = nn and not np, high while 0.5 < I_P/I_N < 2.
* Both input currents are nominally equal; a factor of 2 either way is far outside their
* tolerance and the detector's mismatch, so only a missing or not yet arrived input trips it.

.subckt cb_bias vcas ndump inok vdd vss

* vcas diode: W 0.3u L 4u at 0.9 uA (0.75 uA/sq, strong inversion); one cascode V_GS plus
* 0.18-0.2 V, so the output pair stays saturated with IOUT at 0.3 V (slow, 0 C)
xd vcas vcas vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* vcas hold: 0.5 pF MIM, 18.3 um square; filters the dump's ripple
xcdec vcas vss cap_cmim w=18.3u l=18.3u

* vpn diode: W 8u L 2u at 0.9 uA (0.23 uA/sq, weak inversion); ndump sits at VDD - 0.3..0.45 V,
* leaving cb_nsplit's stage-2 cascodes 0.3 V or more of V_DS at slow
xpd ndump ndump vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* np: pulled up by I_N/36 (25 nA), down by I_P/18 (50 nA)
xpa np ndump vdd vdd sg13_lv_pmos w=0.5u l=4.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb np vcas vss vss sg13_lv_nmos w=0.15u l=36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* nn: pulled up by I_N/18 (50 nA), down by I_P/36 (25 nA)
xpc nn ndump vdd vdd sg13_lv_pmos w=1u l=4.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd nn vcas vss vss sg13_lv_nmos w=0.15u l=72u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* both inputs absent: nn held low by leakage (0.08-0.39 V, typ to slow), so inok stays low;
* np is then left between the rails
xlp np vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln nn vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* inok = nn and not np
xinv nnb nn vdd vss sg13g2_inv_1
xnor inok np nnb vdd vss sg13g2_nor2_1
.ends cb_bias
