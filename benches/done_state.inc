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
* the fan-out taps' group enables as after a load: tap k's code from .param ck (0 unless
* altered), the group of 2^b units of tap k on tg(3k+b), each level through 1 kOhm
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
vtg0 tg0_s 0 {vdd * (floor(c0 / 1) - 2 * floor(c0 / 2))}
rtg0 tg0_s tg0 1k
vtg1 tg1_s 0 {vdd * (floor(c0 / 2) - 2 * floor(c0 / 4))}
rtg1 tg1_s tg1 1k
vtg2 tg2_s 0 {vdd * (floor(c0 / 4) - 2 * floor(c0 / 8))}
rtg2 tg2_s tg2 1k
vtg3 tg3_s 0 {vdd * (floor(c1 / 1) - 2 * floor(c1 / 2))}
rtg3 tg3_s tg3 1k
vtg4 tg4_s 0 {vdd * (floor(c1 / 2) - 2 * floor(c1 / 4))}
rtg4 tg4_s tg4 1k
vtg5 tg5_s 0 {vdd * (floor(c1 / 4) - 2 * floor(c1 / 8))}
rtg5 tg5_s tg5 1k
vtg6 tg6_s 0 {vdd * (floor(c2 / 1) - 2 * floor(c2 / 2))}
rtg6 tg6_s tg6 1k
vtg7 tg7_s 0 {vdd * (floor(c2 / 2) - 2 * floor(c2 / 4))}
rtg7 tg7_s tg7 1k
vtg8 tg8_s 0 {vdd * (floor(c2 / 4) - 2 * floor(c2 / 8))}
rtg8 tg8_s tg8 1k
vtg9 tg9_s 0 {vdd * (floor(c3 / 1) - 2 * floor(c3 / 2))}
rtg9 tg9_s tg9 1k
vtg10 tg10_s 0 {vdd * (floor(c3 / 2) - 2 * floor(c3 / 4))}
rtg10 tg10_s tg10 1k
vtg11 tg11_s 0 {vdd * (floor(c3 / 4) - 2 * floor(c3 / 8))}
rtg11 tg11_s tg11 1k
vtg12 tg12_s 0 {vdd * (floor(c4 / 1) - 2 * floor(c4 / 2))}
rtg12 tg12_s tg12 1k
vtg13 tg13_s 0 {vdd * (floor(c4 / 2) - 2 * floor(c4 / 4))}
rtg13 tg13_s tg13 1k
vtg14 tg14_s 0 {vdd * (floor(c4 / 4) - 2 * floor(c4 / 8))}
rtg14 tg14_s tg14 1k
vtg15 tg15_s 0 {vdd * (floor(c5 / 1) - 2 * floor(c5 / 2))}
rtg15 tg15_s tg15 1k
vtg16 tg16_s 0 {vdd * (floor(c5 / 2) - 2 * floor(c5 / 4))}
rtg16 tg16_s tg16 1k
vtg17 tg17_s 0 {vdd * (floor(c5 / 4) - 2 * floor(c5 / 8))}
rtg17 tg17_s tg17 1k
vtg18 tg18_s 0 {vdd * (floor(c6 / 1) - 2 * floor(c6 / 2))}
rtg18 tg18_s tg18 1k
vtg19 tg19_s 0 {vdd * (floor(c6 / 2) - 2 * floor(c6 / 4))}
rtg19 tg19_s tg19 1k
vtg20 tg20_s 0 {vdd * (floor(c6 / 4) - 2 * floor(c6 / 8))}
rtg20 tg20_s tg20 1k
vtg21 tg21_s 0 {vdd * (floor(c7 / 1) - 2 * floor(c7 / 2))}
rtg21 tg21_s tg21 1k
vtg22 tg22_s 0 {vdd * (floor(c7 / 2) - 2 * floor(c7 / 4))}
rtg22 tg22_s tg22 1k
vtg23 tg23_s 0 {vdd * (floor(c7 / 4) - 2 * floor(c7 / 8))}
rtg23 tg23_s tg23 1k
