* cb_cmp: integrating current comparator. node, where I_REF enters and I_CORR leaves, and vs, a
* sample of vg on a matched MIM, are held at vg by equal switches while rst is high; released,
* node integrates I_REF - I_CORR (72 fF: half a trim step gives 43 mV in 4 us), and strobe fires
* a StrongARM latch (node against vs) into a NOR latch, dec high when I_CORR < I_REF. Comparing
* against vs, not vg itself, makes the switch charge and the kickback land alike on both inputs.
* cal low gates the StrongARM's clock off and holds dec low, the latch still on VDD. Kit
* standard cells at transistor level for the gating and the latch.

.subckt cb_cmp node vg rst strobe dec cal vdd vss

* switch drive, StrongARM clock
* sw while rst high or cal low
xcalb calb cal vdd vss sg13g2_inv_1
xswb swb rst calb vdd vss sg13g2_nor2_1
xsw sw swb vdd vss sg13g2_inv_1
* clock gated by cal
xclk clk strobe cal vdd vss sg13g2_and2_1

* reset switches, equal on node and vs: 140 kOhm at slow, -0.3 mV of charge each
xsn node sw vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp node swb vg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn vs sw vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp vs swb vg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* integrating capacitors
* node: 55 fF, 72 fF with gate, switches, wire and neighbours (cmp_offset's cnode_ff, extracted:
* 72.7 / 78.9 / 66.2 fF at typ / slow / fast)
xcn node vss cap_cmim w=6u l=6u
* vs: 64 fF, node's MIM plus its neighbours' drains
xcs vs vss cap_cmim w=6.5u l=6.5u

* StrongARM, NMOS input: vg is only 0.33-0.47 V below VDD
* input pair: 3.2 mV sigma for the pair
xm1 x node p vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2 y vs p vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* tail: a weak switch, 6 uA. The pair starts in moderate inversion, gain ahead of the latch high
* and kickback late: sigma(ios) 0.06 nA, where a minimum-length tail gave 0.13 nA
xm0 p clk vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cross-coupled pair, L 0.3u for matching
xm3 outn outp x vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm4 outp outn y vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm5 outn outp vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm6 outp outn vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* precharge, clk low
xm7 outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR latch, equal loads on outp and outn; cal low forces q low
xis s outn vdd vss sg13g2_inv_1
xir r outp vdd vss sg13g2_inv_1
xq q r calb qb vdd vss sg13g2_nor3_1
xqb qb s q vdd vss sg13g2_nor2_1
* dec = q and cal
xdec dec q cal vdd vss sg13g2_and2_1

.ends cb_cmp
