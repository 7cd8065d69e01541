* cb_cmp: integrating current comparator of cushion-bias (IHP SG13G2, sg13_lv, 1.08-1.32 V)
*
* node   high-impedance node: I_REF (100:1 mirror output) in, I_CORR (correlator cascode) out
* vg     gate of the 100:1 reference mirror; node is reset to it, so the mirror output works at
*        its diode's V_SD (R3)
* rst    high: node and the sample node vs are held at vg; falling edge starts the integration
* strobe high: the StrongARM compares node with vs; its outputs set the SR latch
* dec    high when node > vs at the strobe, i.e. I_CORR < I_REF; held until the next strobe
* cal    low: StrongARM clock gated off (no static current), both nodes held at vg, the SR latch
*        stays on vdd in a reset state and dec is driven low (R8)
*
* Integration: dV = (I_REF - I_CORR) * T_int / C_node. C_node is about 72 fF at typ (66 fF
* fast, 77 fF slow): half a trim step (0.78 nA) over 4 us gives about 43 mV, and the
* comparator's budget of 0.3 % of I_OUT (0.3 nA) is 17 mV at the input.
* vs is a sample of vg on a matched capacitor, reset by a switch equal to the node's: the charge
* injected when rst falls and the StrongARM's kickback land alike on both inputs and cancel to
* first order, where a comparison against vg itself (tens of pF, low impedance) would leave the
* whole of both on node as an offset.
* Kit standard cells at transistor level (sg13g2_stdcell.spice, port order as there) for the
* gating and the latch; the deck that uses this cell includes the kit's cell library.

.subckt cb_cmp node vg rst strobe dec cal vdd vss

* ---- control: switch drive and StrongARM clock
* sw high / swb low while rst is high or cal is low
xcalb calb cal vdd vss sg13g2_inv_1
xswb swb rst calb vdd vss sg13g2_nor2_1
xsw sw swb vdd vss sg13g2_inv_1
* StrongARM clock only while cal is high: with cal low it stays precharged and draws no current
xclk clk strobe cal vdd vss sg13g2_and2_1

* ---- reset switches: one transmission gate each for node and vs, equal devices
* 0.3/0.13 um: about 140 kOhm at slow (vg = 0.63 V), 7-18 kOhm at fast; node settles from a rail
* well within the 1 us reset. While rst is high the difference current flows through it (30 nA:
* 4 mV at slow), a start in the direction of the difference that only adds to the signal. The
* charge left when rst falls is about -0.3 mV on each side, equal on node and vs
xsn node sw vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp node swb vg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn vs sw vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp vs swb vg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- integrating capacitors (cap_cmim, 1.5 fF/um2)
* node: 6 x 6 um, 55 fF; with the input gate and switches (about 8 fF), the wire (2 fF) and
* the neighbours' drains (about 7 fF) 72 fF
xcn node vss cap_cmim w=6u l=6u
* vs: 6.5 x 6.5 um, 64 fF: the node's MIM plus the two neighbours' drains (about 7 fF, the
* 100:1 mirror's L = 10 um output and the correlator's comparator cascode), so that both inputs
* see the same capacitance for the injected charge and the kickback
xcs vs vss cap_cmim w=6.5u l=6.5u
* wire estimates, equal on both inputs
xcparasitic_node node vss cparasitic c=2f
xcparasitic_vs vs vss cparasitic c=2f

* ---- StrongARM latch, NMOS input: vg sits only 0.33-0.47 V below vdd (fast to slow), too
* little for a PMOS pair and its tail; an NMOS pair sees 0.61-0.99 V
* input pair 3 x 1 um each: sigma(dVt) = 3.9 mV*um / sqrt(3 um2) = 2.3 mV each, 3.2 mV for
* the pair; off between strobes, its gate adds only overlap and depletion charge to node
xm1 x node p vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2 y vs p vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* tail: a weak switch, 0.3/4 um, about 6 uA at every corner: the pair starts in moderate
* inversion, where its gain ahead of the cross-coupled pair is high and its channel charge (the
* kickback onto node and vs) builds only once the decision is made. A 2/0.13 um switch gave
* sigma(ios) 0.13 nA over 30 seeds (the cross-coupled pair dominating) and 0.045 nA of
* offset per fF of capacitance difference between node and vs; this one 0.06 nA, 0.008 nA/fF
xm0 p clk vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cross-coupled pair; 1.5 x 0.3 um: longer than minimum for matching, its offset is divided
* by the input pair's gain during the first phase
xm3 outn outp x vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm4 outp outn y vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm5 outn outp vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm6 outp outn vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* precharge of outputs and of the pair's drains while clk is low: no memory from the last
* decision, and no static path while clk is low
xm7 outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcparasitic_outp outp vss cparasitic c=1f
xcparasitic_outn outn vss cparasitic c=1f

* ---- SR latch: equal inverters on outp and outn (equal loads on the StrongARM), NOR latch;
* cal low forces q low (defined start, R8); outp = outn = vdd between strobes: s = r = 0, hold
xis s outn vdd vss sg13g2_inv_1
xir r outp vdd vss sg13g2_inv_1
xq q r calb qb vdd vss sg13g2_nor3_1
xqb qb s q vdd vss sg13g2_nor2_1
* output: dec = q and cal, a driven low with cal low even before the latch settles
xdec dec q cal vdd vss sg13g2_and2_1

.ends cb_cmp
