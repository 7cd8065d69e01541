* cb_trim: the trim path as the mismatch bench simulates it, every block from its schematic:
* both splitters, cb_bias, cb_corr with its comparator output cmpc, and cb_refmirror's 100:1
* output ref, wired as in cb_analog but with the comparator node left to the bench.
.include cb_nsplit.spice
.include cb_psplit.spice
.include cb_corr.spice
.include cb_bias.spice
.include cb_refmirror.spice

.subckt cb_trim VDD VSS IIN_N IIN_P IOUT cmpc ref vg cal_en out_en cmp_en t0 t1 t2 t3 t4 inok
xn IIN_N ibn copy ndump VSS cb_nsplit
xp IIN_P ia vcas VDD VSS cb_psplit
xb vcas ndump inok VDD VSS cb_bias
xc ia ibn IOUT cmpc vcas out_en cmp_en t0 t1 t2 t3 t4 VDD VSS cb_corr
xr copy ref vg cal_en VDD VSS cb_refmirror
.ends cb_trim
