* window: I_OUT at codes 0, 12 and 31 with out_en, and the pre-trim error that the trim can
* correct (R2). The core as in the IP, IOUT loaded by a kit PMOS diode read by vload.
* window_lo_pct / window_hi_pct: the pre-trim error range for which some code reaches I_OUT of
* code 12's own ideal value, i.e. 100 * (I(12)/I(31) - 1) and 100 * (I(12)/I(0) - 1).
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice

.param b0=0 b1=0 b2=1 b3=1 b4=0
vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
xn inn ibn copy vdd 0 cb_nsplit
xp inp ia vcas vdd 0 cb_psplit
xb vcas 0 cb_bias
xc ia ibn iout cmp vcas oe ce t0 t1 t2 t3 t4 vdd 0 cb_corr
xcl copy copy vdd vdd sg13_lv_pmos w=3u l=10u m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcm cmp cmp vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
voe oe_s 0 {vdd}
roe oe_s oe 1k
vce ce_s 0 0
rce ce_s ce 1k
vt0 t0_s 0 {vdd*b0}
rt0 t0_s t0 1k
vt1 t1_s 0 {vdd*b1}
rt1 t1_s t1 1k
vt2 t2_s 0 {vdd*b2}
rt2 t2_s t2 1k
vt3 t3_s 0 {vdd*b3}
rt3 t3_s t3 1k
vt4 t4_s 0 {vdd*b4}
rt4 t4_s t4 1k
xld ld ld vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vload ld iout 0


.control
set num_threads=1
op
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
* the three operating points are the plots op1 (code 12), op2 (code 0) and op3 (code 31)
let i12 = op1.vload#branch
let i0 = op2.vload#branch
let i31 = op3.vload#branch
let iout_c0_na = i0 * 1e9
let iout_c12_na = i12 * 1e9
let iout_c31_na = i31 * 1e9
let window_lo_pct = 100 * (i12 / i31 - 1)
let window_hi_pct = 100 * (i12 / i0 - 1)
print iout_c0_na iout_c12_na iout_c31_na window_lo_pct window_hi_pct
.endc
.end
