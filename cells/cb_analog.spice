* cb_analog: the analog part of cushion-bias, every block on kit transistors.
* N path: cb_nsplit, its dump through cb_bias's vpn diode. P path: cb_psplit, its dump makes
* vcas. cb_corr combines I_A and I_B; its output cascodes steer I_CORR to IOUT or to the
* comparator node cmpn, where cb_refmirror's 100:1 copy of the N input meets it. cb_corr's tap
* copy, on its own drain tap, feeds cb_taps' masters: eight taps, tg(3k+b) the group of 2^b
* units of tap k.
.include cb_nsplit.spice
.include cb_psplit.spice
.include cb_corr.spice
.include cb_bias.spice
.include cb_refmirror.spice
.include cb_cmp.spice
.include cb_taps.spice

.subckt cb_analog VDD VSS IIN_N IIN_P IOUT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ out_en cmp_en cal_en rst strobe t0 t1 t2 t3 t4
+ tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19 tg20
+ tg21 tg22 tg23 dec inok
xn IIN_N ibn copy ndump VSS cb_nsplit
xp IIN_P ia vcas VDD VSS cb_psplit
xb vcas ndump inok VDD VSS cb_bias
xc ia ibn IOUT cmpn tap vcas out_en cmp_en cal_en t0 t1 t2 t3 t4 VDD VSS cb_corr
xr copy cmpn vg cal_en VDD VSS cb_refmirror
xk cmpn vg rst strobe dec cal_en VDD VSS cb_cmp
xt tap tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19
+ tg20 tg21 tg22 tg23
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 vcas VDD VSS cb_taps
.ends cb_analog
