* cushion_bias: the whole IP. cb_analog (splitters, correlator, bias, reference mirror and
* comparator) under cb_logic (the trim search in SystemVerilog behind kit buffers); kit
* buffers on CLK, EN and DONE.
.include cb_analog.spice
.include cb_logic.spice

.subckt cushion_bias VDD VSS IIN_N IIN_P IOUT CLK EN DONE
xa VDD VSS IIN_N IIN_P IOUT out_en cmp_en cal_en rst strobe t0 t1 t2 t3 t4 dec inok cb_analog
xl clk_i en_i dec inok t0 t1 t2 t3 t4 out_en cmp_en cal_en rst strobe done_i VDD VSS cb_logic
* pin buffers
xbclk clk_i CLK VDD VSS sg13g2_buf_1
xben en_i EN VDD VSS sg13g2_buf_1
xbdone DONE done_i VDD VSS sg13g2_buf_2
.ends cushion_bias
