* cb_analog: the analog part of cushion-bias, every block on kit transistors.
* N path: cb_nsplit, its dump through cb_bias's vpn diode. P path: cb_psplit, its dump makes
* vcas. cb_corr combines I_A and I_B; its output cascodes steer I_CORR to IOUT or to the
* comparator node cmpn, where cb_refmirror's 100:1 copy of the N input meets it.
.include cb_nsplit.spice
.include cb_psplit.spice
.include cb_corr.spice
.include cb_bias.spice
.include cb_refmirror.spice
.include cb_cmp.spice

.subckt cb_analog VDD VSS IIN_N IIN_P IOUT out_en cmp_en cal_en rst strobe t0 t1 t2 t3 t4 dec inok
xn IIN_N ibn copy ndump VSS cb_nsplit
xp IIN_P ia vcas VDD VSS cb_psplit
xb vcas ndump inok VDD VSS cb_bias
xc ia ibn IOUT cmpn vcas out_en cmp_en t0 t1 t2 t3 t4 VDD VSS cb_corr
xr copy cmpn vg cal_en VDD VSS cb_refmirror
xk cmpn vg rst strobe dec cal_en VDD VSS cb_cmp
.ends cb_analog
