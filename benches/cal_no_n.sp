* cal_no_n: the whole IP with IIN_N absent: the search must wait with DONE low and IOUT off; levels
* are read from EN on, after the power-up ramp
.param p_late=0 n_on=0 pull=0
.include ../cells/cushion_bias.spice
.include cal_rig.inc
* the taps' serial pins held low
vcfgc cfg_clk_s 0 0
vcfgd cfg_data_s 0 0
vcfgl cfg_load_s 0 0

.control
set num_threads=1
save i(vload) v(done) v(xdut.inok) v(xdut.cmp_en)
tran 50n 60u
meas tran done_max_v max v(done) from=5u to=60u
meas tran cmp_en_max_v max v(xdut.cmp_en) from=5u to=60u
meas tran inok_max_v max v(xdut.inok) from=5u to=60u
meas tran iend avg i(vload) from=50u to=60u
let iout_end_na = iend * 1e9
print done_max_v cmp_en_max_v inok_max_v iout_end_na
.endc
.end
