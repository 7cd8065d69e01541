* cb_trim: the trim path as the mismatch bench simulates it, every block from its schematic:
* both splitters, cb_bias, cb_corr with its comparator output cmpc, cb_refmirror's 100:1 output
* ref and the fan-out taps, wired as in cb_analog but with the comparator node left to the bench.
.include cb_nsplit.spice
.include cb_psplit.spice
.include cb_corr.spice
.include cb_bias.spice
.include cb_refmirror.spice
.include cb_taps.spice

.subckt cb_trim VDD VSS IIN_N IIN_P IOUT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 cmpc ref vg
+ cal_en out_en cmp_en
+ t0 t1 t2 t3 t4 tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17
+ tg18 tg19 tg20 tg21 tg22 tg23 inok
xn IIN_N ibn copy ndump VSS cb_nsplit
xp IIN_P ia vcas VDD VSS cb_psplit
xb vcas ndump inok VDD VSS cb_bias
xc ia ibn IOUT cmpc tap vcas out_en cmp_en cal_en t0 t1 t2 t3 t4 VDD VSS cb_corr
xr copy ref vg cal_en VDD VSS cb_refmirror
xt tap tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19
+ tg20 tg21 tg22 tg23
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 vcas VDD VSS cb_taps
.ends cb_trim
