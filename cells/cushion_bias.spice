* cushion_bias: the whole IP. cb_analog (splitters, correlator, bias, reference mirror,
* comparator and the fan-out taps) under cb_logic (the trim search and the taps' serial
* interface in SystemVerilog behind kit buffers); kit buffers on CLK, EN, CFG_CLK, CFG_DATA,
* CFG_LOAD and DONE.
.include cb_analog.spice
.include cb_logic.spice

.subckt cushion_bias VDD VSS IIN_N IIN_P IOUT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ CLK EN CFG_CLK CFG_DATA CFG_LOAD DONE
xa VDD VSS IIN_N IIN_P IOUT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ out_en cmp_en cal_en rst strobe t0 t1 t2 t3 t4
+ tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17 tg18 tg19 tg20
+ tg21 tg22 tg23 dec inok cb_analog
xl clk_i en_i dec inok cfg_clk_i cfg_data_i cfg_load_i t0 t1 t2 t3 t4 out_en cmp_en cal_en rst
+ strobe done_i tg0 tg1 tg2 tg3 tg4 tg5 tg6 tg7 tg8 tg9 tg10 tg11 tg12 tg13 tg14 tg15 tg16 tg17
+ tg18 tg19 tg20 tg21 tg22 tg23 VDD VSS cb_logic
* pin buffers
xbclk clk_i CLK VDD VSS sg13g2_buf_1
xben en_i EN VDD VSS sg13g2_buf_1
xbcclk cfg_clk_i CFG_CLK VDD VSS sg13g2_buf_1
xbcdat cfg_data_i CFG_DATA VDD VSS sg13g2_buf_1
xbcld cfg_load_i CFG_LOAD VDD VSS sg13g2_buf_1
xbdone DONE done_i VDD VSS sg13g2_buf_2
.ends cushion_bias
