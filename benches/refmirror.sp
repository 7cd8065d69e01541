* refmirror: the reference path in DC, the comparator holding its node at vg
* cb_nsplit's cascoded copy feeds cb_refmirror (cal high); the 100:1 output drives the comparator
* node, which cb_cmp's reset switch holds at the mirror's gate (rst high), as in calibration;
* the correlator's comparator cascode sinks its current there as well (code 12, cmp_en).
* Prints dvds_copy_mv = V_DS(copy) - V_DS(input diode), dvsd_ref_mv = V_SD(100:1 output) -
* V_SG(mirror diode), and ref_ratio_err_pct = 100 * (100 * I_REF / I_IN - 1).
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice
.include ../cells/cb_refmirror.spice
.include ../cells/cb_cmp.spice

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
xn inn ibn copy ndump 0 cb_nsplit
xp inp ia vcas vdd 0 cb_psplit
xb vcas ndump inok vdd 0 cb_bias
xbi inokb inok vdd 0 sg13g2_buf_1
xc ia ibn iout cmpc tap vcas oe ce cal t0 t1 t2 t3 t4 vdd 0 cb_corr
xtd td td vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap td tap 0
xr copy refx vg cal vdd 0 cb_refmirror
* vref reads I_REF on its way into the comparator node
vref refx node 0
xk node vg rst strobe dec cal vdd 0 cb_cmp
vcc cmpc node 0
xdl decl dec vdd 0 sg13g2_buf_1
* digital levels through 1 kOhm: cal and rst high, strobe low, code 12 with cmp_en
vcal cal_s 0 {vdd}
rcal cal_s cal 1k
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
vstb stb_s 0 0
rstb stb_s strobe 1k
voe oe_s 0 0
roe oe_s oe 1k
vce ce_s 0 {vdd}
rce ce_s ce 1k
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
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vload ld iout 0

.control
set num_threads=1
op
let dvds_copy_mv = (v(xn.cx) - v(xn.g)) * 1e3
let dvsd_ref_mv = (v(vdd) - v(node) - (v(vdd) - v(vg))) * 1e3
let ref_ratio_err_pct = 100 * (100 * i(vref) / 10e-6 - 1)
let iref_na = i(vref) * 1e9
print dvds_copy_mv dvsd_ref_mv ref_ratio_err_pct iref_na
.endc
.end
