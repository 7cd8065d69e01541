* split_ratio: each splitter's division ratio I_in / I_out, each loaded by its next stage
* cb_nsplit into cb_corr (its outer PMOS diode B takes the N output); cb_psplit into cb_corr (the
* NMOS turnaround's diode takes the P output) and cb_bias (the P dump). Prints ratio_n, ratio_p
* and the output currents in nA.
.include ../cells/cb_nsplit.spice
.include ../cells/cb_psplit.spice
.include ../cells/cb_corr.spice
.include ../cells/cb_bias.spice

vdd vdd 0 {vdd}
iinn vdd inn 10u
rinn vdd inn 1g
cinn inn 0 1p
iinp inp 0 10u
rinp inp 0 1g
cinp inp 0 1p
xn inn ibnx copy ndump 0 cb_nsplit
xp inp iax vcas vdd 0 cb_psplit
xb vcas ndump inok vdd 0 cb_bias
xbi inokb inok vdd 0 sg13g2_buf_1
* 0 V sources read each splitter's output on its way into the correlator
vrn ibn ibnx 0
vrp iax ia 0
xc ia ibn iout cmp tap vcas oe ce 0 t0 t1 t2 t3 t4 vdd 0 cb_corr
xtd td td vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vtap td tap 0
xcl copy copy vdd vdd sg13_lv_pmos w=3u l=10u m=100 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcm cmp cmp vdd vdd sg13_lv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
voe oe_s 0 {vdd}
roe oe_s oe 1k
vce ce_s 0 0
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
let out_n_na = i(vrn) * 1e9
let out_p_na = i(vrp) * 1e9
let ratio_n = 10e-6 / i(vrn)
let ratio_p = 10e-6 / i(vrp)
print out_n_na out_p_na ratio_n ratio_p
.endc
.end
