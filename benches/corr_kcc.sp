* corr_kcc: K_CC of cb_corr at code 12 with out_en, I_A = I_B = 100 nA
* ia fed from VDD and ibn drained to ground, each 100 nA with 1 GOhm across and read by a 0 V
* source; vcas from 0.9 uA into the bias diode with its MIM, as in cb_bias; out into the next
* stage's PMOS diode, cmp into a PMOS diode at a mirror-gate voltage, tap into a PMOS diode as
* the taps' P master; cal_en low, as after DONE.
* Prints kcc = I_OUT (I_A + I_B) / (I_A I_B), iout_na and copy_err_pct = 100 (I_TAP / I_OUT - 1).
.include ../cells/cb_corr.spice

vdd vdd 0 {vdd}
* I_A: 100 nA from VDD into ia
iia vdd ias 100n
ria vdd ias 1g
via ias ia 0
* I_B: 100 nA out of ibn to ground
iib ibs 0 100n
rib ibs 0 1g
vib ibn ibs 0
* vcas: 0.9 uA into a kit NMOS diode W 0.3u L 4u, 0.5 pF MIM to ground
ivc vdd vcas 0.9u
xvd vcas vcas 0 0 sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvc vcas 0 cap_cmim w=18.3u l=18.3u
* code 12 with out_en: out_en, t2, t3 high; cmp_en, cal_en, t0, t1, t4 low; each through 1 kOhm
voe oe_s 0 {vdd}
roe oe_s oe 1k
vce ce_s 0 0
rce ce_s ce 1k
vcl cl_s 0 0
rcl cl_s cl 1k
vt0 t0_s 0 0
rt0 t0_s t0 1k
vt1 t1_s 0 0
rt1 t1_s t1 1k
vt2 t2_s 0 {vdd}
rt2 t2_s t2 1k
vt3 t3_s 0 {vdd}
rt3 t3_s t3 1k
vt4 t4_s 0 0
rt4 t4_s t4 1k
xc ia ibn out cmp tap vcas oe ce cl t0 t1 t2 t3 t4 vdd 0 cb_corr
* out: the next stage's PMOS diode W 3u L 10u, read by a 0 V source
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vout ld out 0
* cmp: the comparator node, a PMOS diode W 3u L 10u
xcm cmp cmp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* tap: a PMOS diode W 3u L 10u, read by a 0 V source
xtd td td vdd vdd sg13_lv_pmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap td tap 0

.control
set num_threads=1
save i(via) i(vib) i(vout) i(vtap)
op
let i_a = i(via)
let i_b = i(vib)
let i_out = i(vout)
let kcc = i_out * (i_a + i_b) / (i_a * i_b)
let iout_na = i_out * 1e9
let copy_err_pct = 100 * (i(vtap) / i_out - 1)
print kcc iout_na copy_err_pct
.endc
.end
