* cb_analog's digital inputs as after DONE (out_en high; cal_en, cmp_en, rst and strobe low),
* each from a level through 1 kOhm, the code b4..b0 (12 unless altered); dec and inok each into
* a kit buffer
.param b0=0 b1=0 b2=1 b3=1 b4=0
voe oe_s 0 {vdd}
roe oe_s oe 1k
vce ce_s 0 0
rce ce_s ce 1k
vcal cal_s 0 0
rcal cal_s cal 1k
vrst rst_s 0 0
rrst rst_s rst 1k
vstb stb_s 0 0
rstb stb_s stb 1k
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
xbd decb dec vdd 0 sg13g2_buf_1
xbi inokb inok vdd 0 sg13g2_buf_1
